import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1].parent
STRESS = ROOT / "tests" / "cases" / "stress"
ZGS = ROOT / "build" / "cmake" / "zgs"
CASES = {"stress_nand4": "nand4.cdl", "stress_aoi222": "aoi222.cdl", "stress_chain16": "chain16.cdl"}


def listed_misses():
    lines = (STRESS / "misses.txt").read_text().splitlines()
    return {line.strip() for line in lines if line.strip() and not line.startswith("#")}


def test_misses_name_known_cases():
    assert listed_misses() <= set(CASES)


@pytest.mark.parametrize("cell", sorted(CASES))
def test_stress_case_routes(cell, tmp_path, request):
    if cell in listed_misses():
        request.applymarker(pytest.mark.xfail(reason="listed miss in tests/cases/stress/misses.txt", strict=False))
    assert ZGS.is_file(), f"{ZGS} is not built: run make first"
    report = tmp_path / "report.txt"
    result = subprocess.run([str(ZGS), str(STRESS / CASES[cell]), "--cell", cell, "--out", str(tmp_path),
                             "--report", str(report)], capture_output=True, text=True)
    assert result.returncode in (0, 1), result.stderr
    record = dict(line.split(" = ", 1) for line in report.read_text().splitlines() if " = " in line)
    assert record["routed"] == "1", f"{cell} missed, unrouted nets: {record.get('unrouted', '')}"
    assert (tmp_path / "gds" / f"{cell}.gds").is_file()
