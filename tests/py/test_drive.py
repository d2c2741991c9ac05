import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
ZGS = ROOT / "build" / "cmake" / "zgs"
DRIVE = ROOT / "tests" / "cases" / "drive"
CASES = {"drive_inv16": "inv16.cdl", "drive_buf8": "buf8.cdl"}
# fingers of each gate net in each row
FINGERS = {"drive_inv16": {"A": 16}, "drive_buf8": {"A": 8, "n1": 8}}


# The drawn checks of these cells are signoff's, in the cases step of CI (signoff/cases.toml).
@pytest.mark.parametrize("cell", sorted(CASES))
def test_high_drive_case_routes(cell, tmp_path):
    assert ZGS.is_file(), f"{ZGS} is not built: run make first"
    report = tmp_path / "record.txt"
    result = subprocess.run([str(ZGS), str(DRIVE / CASES[cell]), "--cell", cell, "--out", str(tmp_path),
                             "--report", str(report), "--verbose"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    record = dict(line.split(" = ", 1) for line in report.read_text().splitlines() if " = " in line)
    assert record["routed"] == "1" and int(record["attempts"]) <= 240
    for view in (f"gds/{cell}.gds", f"lef/{cell}.lef", f"pins/{cell}.txt"):
        assert (tmp_path / view).is_file()
    for row in ("N", "P"):
        gates = [line for line in result.stderr.splitlines() if line.startswith(f"zgs: {row} row:")][-1].split()[3:]
        counts = {}
        for gate in gates:
            net = gate.split("|")[1]
            counts[net] = counts.get(net, 0) + 1
        assert counts == FINGERS[cell], f"{row} row of {cell}"
