import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import cell_sizes  # noqa: E402
import sizing_sweep  # noqa: E402

STACK = """.SUBCKT t_domino A CK F1_N VDD VSS
MP0 F1_N CK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN0 F1_N A foot VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 foot CK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
"""
BLOCK = """.SUBCKT t_block X_N CKB Y VDD VSS
MP0 Y X_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y CKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
"""


def device(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_stack_devices_and_foot_take_their_widths():
    text = sizing_sweep.resize(STACK, "t_domino", "CK", {"n_stack": 0.96, "foot": 2.88})
    assert "w=0.96u" in device(text, "MN0") and "ng=1" in device(text, "MN0")
    assert "w=2.88u" in device(text, "MN1") and "ng=3" in device(text, "MN1")
    assert "w=500.00n" in device(text, "MP0")


def test_foot_follows_the_stack_unless_set():
    text = sizing_sweep.resize(STACK, "t_domino", "CK", {"n_stack": 0.87})
    assert "w=0.87u" in device(text, "MN1") and "ng=1" in device(text, "MN1")


def test_width_just_past_the_strip_takes_two_fingers():
    text = sizing_sweep.resize(STACK, "t_domino", "CK", {"n_stack": 0.97})
    assert "ng=2" in device(text, "MN0")
    text = sizing_sweep.resize(STACK, "t_domino", "CK", {"n_stack": 0.96})
    assert "ng=1" in device(text, "MN0")


def test_p_block_classes():
    text = sizing_sweep.resize(BLOCK, "t_block", "CKB", {"p_block": 1.20, "predischarge": 0.40, "n_stack": 2.0})
    assert "w=1.20u" in device(text, "MP0")
    assert "w=0.40u" in device(text, "MN0")


def test_one_cell_key_beats_the_class():
    point = {"n_stack": 0.87, "n_stack:t_domino": 0.96}
    assert "w=0.96u" in device(sizing_sweep.resize(STACK, "t_domino", "CK", point), "MN0")
    assert "w=0.87u" in device(sizing_sweep.resize(STACK, "t_other", "CK", point), "MN0")


def test_device_without_fingers_fails():
    with pytest.raises(sizing_sweep.SweepError, match="no w= or ng="):
        sizing_sweep.resize(STACK.replace(" ng=1", ""), "t_domino", "CK", {"n_stack": 1.0})


def test_keeper_choice_rewrites_one_row(tmp_path):
    path = tmp_path / "keepers.py"
    path.write_text((ROOT / "benches" / "keepers.py").read_text())
    sizing_sweep.choose_keepers(path, {"keeper:zgs_modl_prop2_1:EP1_N": "zgs_kpinv_4"})
    assert '("zgs_modl_prop2_1", "EP1_N"): "zgs_kpinv_4"' in path.read_text()
    with pytest.raises(sizing_sweep.SweepError, match="no keeper for zgs_nokeeper X_N"):
        sizing_sweep.choose_keepers(path, {"keeper:zgs_nokeeper:X_N": "zgs_kpinv_2"})


def test_figures_missing_from_the_log_fail(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("path_ps = 1000.00\n")
    with pytest.raises(sizing_sweep.SweepError, match="no figure"):
        sizing_sweep.read_figures(path)
    path.write_text("".join(f"{name} = 1.00\n" for name in sizing_sweep.FIGURES) + "path_ps = fast\n")
    with pytest.raises(sizing_sweep.SweepError, match="cannot read"):
        sizing_sweep.read_figures(path)


def test_cell_sizes_count_copies(tmp_path):
    path = tmp_path / "t_domino.cdl"
    path.write_text(STACK.replace("MN0 F1_N A foot VSS sg13_lv_nmos m=1", "MN0 F1_N A foot VSS sg13_lv_nmos m=2"))
    assert cell_sizes.sizes(path) == (4, pytest.approx(0.50 + 2 * 0.74 + 0.74))


def test_cell_sizes_refuse_a_garbled_device(tmp_path):
    path = tmp_path / "t_domino.cdl"
    path.write_text(STACK.replace("w=740.00n", "w=wide", 1))
    with pytest.raises(cell_sizes.SizeError, match="w=wide"):
        cell_sizes.sizes(path)
    path.write_text(STACK.replace("sg13_lv_nmos", "nokit_nmos", 1))
    with pytest.raises(cell_sizes.SizeError, match="cannot read device line"):
        cell_sizes.sizes(path)
