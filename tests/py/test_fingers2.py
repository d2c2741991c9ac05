from pathlib import Path

import pytest

import built
from built import read_case

ROOT = Path(__file__).resolve().parents[1].parent
FINGERS = ROOT / "tests" / "cases" / "fingers2"
CASES = {f"fingers2_{name}": f"{name}.cdl" for name in ("gen2", "prop2", "ao21", "ao21d", "dxor2", "nor3")}


def listed_misses():
    return built.listed_misses(FINGERS)


def test_misses_name_known_cases():
    assert listed_misses() <= set(CASES)


def test_every_finger_case_is_listed():
    assert {f"fingers2_{path.stem}" for path in FINGERS.glob("*.cdl")} == set(CASES)


# each case as `make cases` built it, once per CI run; signoff does not judge these cases
@pytest.mark.parametrize("cell", sorted(CASES))
def test_finger_case_routes(cell, cases_dir, request):
    if cell in listed_misses():
        request.applymarker(pytest.mark.xfail(reason="listed miss in tests/cases/fingers2/misses.txt", strict=False))
    case = read_case(cases_dir, cell)
    assert case.record["routed"], f"{cell} missed, unrouted nets: {' '.join(case.record['unrouted'])}"
    assert case.gds.is_file()
