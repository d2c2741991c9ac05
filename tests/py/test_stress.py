from pathlib import Path

import pytest

import built
from built import read_case

ROOT = Path(__file__).resolve().parents[1].parent
STRESS = ROOT / "tests" / "cases" / "stress"
CASES = {"stress_nand4": "nand4.cdl", "stress_aoi222": "aoi222.cdl", "stress_chain16": "chain16.cdl"}


def listed_misses():
    return built.listed_misses(STRESS)


def test_misses_name_known_cases():
    assert listed_misses() <= set(CASES)


def test_every_stress_case_is_listed():
    assert {f"stress_{path.stem}" for path in STRESS.glob("*.cdl")} == set(CASES)


# each case as `make cases` built it, once per CI run, for this test and signoff's cases step
@pytest.mark.parametrize("cell", sorted(CASES))
def test_stress_case_routes(cell, cases_dir, request):
    if cell in listed_misses():
        request.applymarker(pytest.mark.xfail(reason="listed miss in tests/cases/stress/misses.txt", strict=False))
    case = read_case(cases_dir, cell)
    assert case.record["routed"], f"{cell} missed, unrouted nets: {' '.join(case.record['unrouted'])}"
    assert case.gds.is_file()
