from pathlib import Path

import pytest

from built import read_case

ROOT = Path(__file__).resolve().parents[2]
DRIVE = ROOT / "tests" / "cases" / "drive"
CASES = {"drive_inv16": "inv16.cdl", "drive_buf8": "buf8.cdl"}
# fingers of each gate net in each row
FINGERS = {"drive_inv16": {"A": 16}, "drive_buf8": {"A": 8, "n1": 8}}


def test_every_drive_case_is_listed():
    assert {f"drive_{path.stem}" for path in DRIVE.glob("*.cdl")} == set(CASES)


# Each case as `make cases` built it. Its drawn checks are signoff's, in the cases step of CI
# (signoff/cases.toml).
@pytest.mark.parametrize("cell", sorted(CASES))
def test_high_drive_case_routes(cell, cases_dir):
    case = read_case(cases_dir, cell)
    assert case.record["routed"] and case.record["attempts"] <= 240
    for view in (case.gds, case.lef, cases_dir / "pins" / f"{cell}.txt"):
        assert view.is_file()
    for row in ("N", "P"):
        gates = [line for line in case.output.splitlines() if line.startswith(f"zgs: {row} row:")][-1].split()[3:]
        counts = {}
        for gate in gates:
            net = gate.split("|")[1]
            counts[net] = counts.get(net, 0) + 1
        assert counts == FINGERS[cell], f"{row} row of {cell}"
