import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import run_study  # noqa: E402
import sibling_load  # noqa: E402
import sibling_shift  # noqa: E402
from sibling_load import Row, SiblingError  # noqa: E402

# the readers of EP3_N take 1.2, 1.4, 1.6 and 1.8 fF there, so with its 10 fF of wire EP3_N drives
# exactly its max_capacitance of 16 fF
SMALL = ROOT / "tests" / "cases" / "sibling_load" / "small.lib"
LAST_READER = "capacitance : 0.0018;"
TYPICAL = "typ_1p20V_25C"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

LIMITS = """[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
"""

CONFIG = """[[corner]]
name = "typ_1p20V_25C"
lib = ["typ.lib"]

[[corner]]
name = "fast_1p32V_m40C"
lib = ["fast.lib"]
"""


def small_with(tmp_path, old, new):
    text = SMALL.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "zgs_small.lib"
    path.write_text(text.replace(old, new))
    return path


def check(paths, capsys):
    status = sibling_load.main([str(path) for path in paths])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def row_of(out, node):
    return next(line.split() for line in out.splitlines() if line.split()[:1] == [node])


# the bound

def test_load_at_max_capacitance_passes(capsys):
    status, out, err = check([SMALL], capsys)
    assert status == 0, err
    assert row_of(out, "EP3_N")[3:] == ["16.000", "16.000", "0.000"]
    assert "worst: EP3_N (zgs_modl_prop2_1 EP1_N), margin 0.000 fF" in out


def test_load_just_past_max_capacitance_fails(tmp_path, capsys):
    status, out, err = check([small_with(tmp_path, LAST_READER, "capacitance : 0.0019;")], capsys)
    assert status == 1
    assert row_of(out, "EP3_N")[3:] == ["16.100", "16.000", "-0.100"]
    assert "EP3_N (zgs_modl_prop2_1 EP1_N) drives 16.100 fF, over max_capacitance 16.000 fF" in err
    assert "1 failures" in out


def test_every_raw_node_of_a_cell_with_two_outputs_is_judged(capsys):
    _, out, _ = check([SMALL], capsys)
    judged = {(words[1], words[2]) for words in (line.split() for line in out.splitlines()[2:]) if len(words) == 6}
    assert judged == {("zgs_modl_gen2_1", "G0_N"), ("zgs_modl_gen2_1", "EG1_N"), ("zgs_modl_prop2_1", "P0_N"),
                      ("zgs_modl_prop2_1", "EP1_N"), ("zgs_modl_ao21d_1", "F1_N"), ("zgs_modl_ao21d_1", "F2_N")}
    # EG1_N: 10 fF of wire between copies, and EG1_N of both P blocks of stage 2 at 1 fF each
    assert row_of(out, "EG1_N")[3] == "12.000"
    assert row_of(out, "G0_N")[3] == "5.000"


@pytest.mark.parametrize("loads", [(15.0, 15.5), (15.5, 15.0)])
def test_worst_node_is_the_same_in_either_order(loads):
    found = [Row(node, "zgs_modl_prop2_1", "EP1_N", load, 16.0) for node, load in zip(("EP1_N", "EP3_N"), loads)]
    expected = "EP1_N" if loads[0] > loads[1] else "EP3_N"
    assert sibling_load.worst(found).node == expected
    assert sibling_load.worst(found[::-1]).node == expected


def test_equal_margins_give_the_first_node_by_name():
    found = [Row(node, "zgs_modl_gen2_1", "EG1_N", 12.0, 16.0) for node in ("EG3_N", "EG1_N")]
    assert sibling_load.worst(found).node == sibling_load.worst(found[::-1]).node == "EG1_N"


def test_max_capacitance_other_than_the_stated_load_fails(tmp_path, capsys):
    old = "pin (G0_N) {\n      direction : output;\n      max_capacitance : 0.016;"
    path = small_with(tmp_path, old, old.replace("0.016", "0.3"))
    status, _, err = check([path], capsys)
    assert status == 1
    assert "zgs_modl_gen2_1 G0_N: max_capacitance 300 fF is not the fixture's sibling load 16 fF" in err


# inputs that must fail

def test_liberty_without_the_cell_fails(tmp_path, capsys):
    status, _, err = check([small_with(tmp_path, "cell (zgs_modl_ao21d_1)", "cell (zgs_spare_1)")], capsys)
    assert status == 1
    assert "has no group for cell zgs_modl_ao21d_1" in err


@pytest.mark.parametrize("old, new, message", [
    (LAST_READER, "capacitance : 0.00l8;", "capacitance '0.00l8' is not a number"),
    (LAST_READER, "capacitance : nan;", "capacitance nan is no capacitance"),
    (LAST_READER, "", "pin (EP3_N) has no capacitance"),
    ("max_capacitance : 0.016;\n    }\n  }\n  cell (zgs_modl_prop2_1)", "}\n  }\n  cell (zgs_modl_prop2_1)",
     "pin (EG1_N) has no max_capacitance"),
    (f"pin (EP3_N) {{\n      direction : input;\n      {LAST_READER}",
     f"pin (EP3) {{\n      direction : input;\n      {LAST_READER}", "cell zgs_ezmodl_gp4_1 has no pin EP3_N"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nf);", "capacitive_load_unit (1, nf)"),
])
def test_garbled_liberty_fails(tmp_path, capsys, old, new, message):
    status, _, err = check([small_with(tmp_path, old, new)], capsys)
    assert status == 1
    assert message in err


def test_missing_liberty_fails(tmp_path, capsys):
    status, _, err = check([tmp_path / "none.lib"], capsys)
    assert status == 1
    assert f"{tmp_path / 'none.lib'}: No such file" in err


def test_corner_beside_the_specification_waits_for_its_liberty(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "zgs.toml").write_text(CONFIG)
    (tmp_path / "typ.lib").write_text(SMALL.read_text())
    found = sibling_load.corner_libraries(tmp_path / "zgs.toml", tmp_path / "limits.toml", tmp_path)
    assert found == [(TYPICAL, tmp_path / "typ.lib")]
    (tmp_path / "fast.lib").write_text(SMALL.read_text())
    found = sibling_load.corner_libraries(tmp_path / "zgs.toml", tmp_path / "limits.toml", tmp_path)
    assert [corner for corner, _ in found] == [TYPICAL, "fast_1p32V_m40C"]


def test_corner_of_the_specification_without_liberty_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "zgs.toml").write_text(CONFIG.replace('"typ_1p20V_25C"', '"spare_corner"'))
    with pytest.raises(SiblingError, match="no Liberty for the corner typ_1p20V_25C"):
        sibling_load.corner_libraries(tmp_path / "zgs.toml", tmp_path / "limits.toml", tmp_path)


# the committed views

def test_committed_liberty_holds_every_sibling_load(capsys):
    status, out, err = check([], capsys)
    assert status == 0, out + err


# the sibling's delay shift, simulated a second time

@pytest.mark.parametrize("loaded, table, agrees", [
    (32.0, 30.0, True), (32.1, 30.0, False), (28.0, 30.0, True), (27.9, 30.0, False),
    (1049.0, 1000.0, True), (1051.0, 1000.0, False), (951.0, 1000.0, True), (949.0, 1000.0, False),
])
def test_agreement_is_five_percent_or_two_picoseconds(loaded, table, agrees):
    assert sibling_shift.agrees(sibling_shift.Shift(0.5 * table, loaded, table)) == agrees


@pytest.mark.parametrize("when, message", [
    ("B0 & A1 & !A1_N & !B1 & B1_N", "needs"),
    ("B0 & A1 & !A1_N & !B1 & B1_N & !CK", "holds CK low"),
    ("B0 & (A1 | !A1_N) & !B1 & B1_N & CK", "no conjunction"),
])
def test_side_state_that_cannot_drive_the_arc_fails(when, message):
    with pytest.raises(sibling_shift.ShiftError, match=message):
        sibling_shift.side_state(when, ["A0", "B0", "A1", "A1_N", "B1", "B1_N", "CK"])


def test_loaded_sibling_slows_the_arc_as_the_liberty_says(tmp_path, build_dir):
    corner = run_study.corners()[TYPICAL]
    paths = {"char": build_dir / "char", "lib": ROOT / "lib", "description": ROOT / "char" / "cells.toml",
             "pdk_root": PDK_ROOT,
             "netlists": {name: build_dir / "extracted" / f"{name}.spice"
                          for name in (sibling_shift.CELL, sibling_shift.KEEPER)}}
    _, shift = sibling_shift.measure_corner(corner, paths, tmp_path)
    print(f"unloaded {shift.unloaded:.1f} ps, loaded {shift.loaded:.1f} ps, Liberty {shift.table:.1f} ps")
    assert shift.ps > 0
    assert sibling_shift.agrees(shift), (shift.loaded, shift.table)
