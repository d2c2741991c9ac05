import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

import landing
from built import read_case

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = Path(landing.__file__)
CASES = ROOT / "tests" / "cases" / "landing"
# the folders of the router cases that `make cases` builds
CASE_FOLDERS = [ROOT / "tests" / "cases" / name for name in ("stress", "notch", "compact", "drive")]
BEFORE = CASES / "zgs_ezmodl_gp4_1_before.lef"
ONE = CASES / "one_crossing.lef"
CROSSING = (480, 420)  # nm, the one crossing of pin A in ONE


def schematic_cell(cdl):
    names = [line.split()[1] for line in Path(cdl).read_text().splitlines()
             if line.upper().startswith(".SUBCKT") and len(line.split()) > 1]
    assert len(names) == 1, f"{cdl}: {len(names)} subcircuits, expected one"
    return names[0]


CORE_CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.cdl"))
BUILT_CASES = sorted(schematic_cell(cdl) for folder in CASE_FOLDERS for cdl in folder.glob("*.cdl"))


@pytest.fixture(scope="module")
def kit():
    return landing.load_kit()


@pytest.fixture(scope="module")
def grid():
    return landing.read_rules(["grid"])["grid"]


def run_script(*lefs):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, lefs)], capture_output=True, text=True)


def assert_every_signal_pin_lands(lef, cell, kit):
    assert lef.is_file(), f"{lef} is missing"
    macros = landing.read_lef(lef, kit.layers)
    assert cell in macros, f"{lef} has no MACRO {cell}"
    found, missing = landing.landings(macros[cell], kit)
    assert found, f"{cell} has no signal pin"
    assert not missing, f"{cell}: no landing for {', '.join(missing)}"


# every cell we build

@pytest.mark.parametrize("cell", CORE_CELLS)
def test_core_cell_pins_land(cell, build_dir, kit):
    assert_every_signal_pin_lands(build_dir / "lef" / f"{cell}.lef", cell, kit)


@pytest.mark.parametrize("cell", BUILT_CASES)
def test_case_pins_land(cell, cases_dir, kit):
    case = read_case(cases_dir, cell)
    assert case.record["routed"], case.output[-2000:]
    assert_every_signal_pin_lands(case.lef, cell, kit)


# the LEF of commit c316fda

def test_before_lef_leaves_ckb_without_landing(kit):
    macro = landing.read_lef(BEFORE, kit.layers)["zgs_ezmodl_gp4_1"]
    found, missing = landing.landings(macro, kit)
    assert "CKB" in missing
    assert found["CKB"] == []

    # CKB's one cut lies under GP3's Metal2 obstruction
    assert (365, 1115, 565, 2705) in macro.obstructions["Metal2"]
    without_metal2 = dataclasses.replace(macro, obstructions={"Metal1": macro.obstructions["Metal1"]})
    found, _ = landing.landings(without_metal2, kit)
    assert found["CKB"] == [(0.48, 1.68)]


def test_script_fails_on_before_lef():
    result = run_script(BEFORE)
    assert result.returncode == 1, result.stderr
    assert "zgs_ezmodl_gp4_1 CKB 0" in result.stdout.splitlines()


# hand-written cases

def rect_line(rect, indent):
    return " " * indent + "RECT " + " ".join(f"{value / 1000:g}" for value in rect) + " ;"


def edited_case(tmp_path, old, new):
    text = ONE.read_text()
    assert old in text
    path = tmp_path / "case.lef"
    path.write_text(text.replace(old, new))
    return path


def with_lines(tmp_path, lines):
    """The one-crossing case with lines added just before the end of its macro."""
    return edited_case(tmp_path, "END landing_one", "\n".join(lines) + "\nEND landing_one")


def with_pin_shapes(tmp_path, rects):
    """The one-crossing case with other Metal1 rectangles for pin A."""
    return edited_case(tmp_path, rect_line((375, 315, 585, 525), 8),
                       "\n".join(rect_line(rect, 8) for rect in rects))


def obstruction(layer, rects):
    return ["  OBS", f"    LAYER {layer} ;", *(rect_line(rect, 6) for rect in rects), "  END"]


def other_pin(rect):
    return ["  PIN B", "    USE SIGNAL ;", "    PORT", "      LAYER Metal1 ;", rect_line(rect, 8), "    END",
            "  END B"]


def lands(path, kit):
    found, _ = landing.landings(landing.read_lef(path, kit.layers)["landing_one"], kit)
    return bool(found["A"])


def test_one_crossing_lands(kit):
    found, missing = landing.landings(landing.read_lef(ONE, kit.layers)["landing_one"], kit)
    assert found == {"A": [(CROSSING[0] / 1000, CROSSING[1] / 1000)]}
    assert missing == []


def beside(kit, side, gap):
    """A 0.2 um wide bar gap nm from one side of the cut, running past the via."""
    x, y = CROSSING
    near = kit.rules["V1_a"] // 2 + gap
    if side == "right":
        return (x + near, y - 250, x + near + 200, y + 250)
    return (x - 250, y + near, x + 250, y + near + 200)


@pytest.mark.parametrize("shape, expected", [("cut", True), ("halves", True), ("short", False), ("apart", False)])
def test_cut_within_own_metal1(shape, expected, tmp_path, kit, grid):
    x, y = CROSSING
    half = kit.rules["V1_a"] // 2
    left, bottom, right, top = x - half, y - half, x + half, y + half
    rects = {"cut": [(left, bottom, right, top)],
             "halves": [(left, bottom, x, top), (x, bottom, right, top)],
             "short": [(left, bottom, right - grid, top)],
             "apart": [(left, bottom, x - grid, top), (x, bottom, right, top)]}[shape]
    assert lands(with_pin_shapes(tmp_path, rects), kit) == expected


@pytest.mark.parametrize("edge", ["left", "right"])
def test_crossing_on_outline_is_no_landing(edge, tmp_path, kit):
    _, y = CROSSING
    at = 0 if edge == "left" else landing.read_lef(ONE, kit.layers)["landing_one"].width
    side = kit.rules["V1_a"] // 2 + kit.rules["V1_c1"]
    assert not lands(with_pin_shapes(tmp_path, [(at - side, y - side, at + side, y + side)]), kit)


# the least enclosure of either orientation faces the bar
@pytest.mark.parametrize("inside, expected", [(True, False), (False, True)])
@pytest.mark.parametrize("side", ["right", "top"])
def test_metal2_obstruction_at_spacing(side, inside, expected, tmp_path, kit, grid):
    rules = kit.rules
    gap = min(rules["Mn_c"], rules["Vn_c1"]) + rules["Mn_b"] - (grid if inside else 0)
    bar = beside(kit, side, gap)
    assert lands(with_lines(tmp_path, obstruction("Metal2", [bar])), kit) == expected


@pytest.mark.parametrize("inside, expected", [(True, False), (False, True)])
@pytest.mark.parametrize("form", ["pin", "obs"])
def test_other_metal1_at_spacing(form, inside, expected, tmp_path, kit, grid):
    rules = kit.rules
    gap = min(rules["V1_c"], rules["V1_c1"]) + rules["M1_b"] - (grid if inside else 0)
    bar = beside(kit, "right", gap)
    lines = other_pin(bar) if form == "pin" else obstruction("Metal1", [bar])
    assert lands(with_lines(tmp_path, lines), kit) == expected


# each bar alone leaves one orientation free, both together leave none
@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_bars_on_two_sides_block_both_orientations(layer, tmp_path, kit):
    rules = kit.rules
    if layer == "Metal1":
        gap = min(rules["V1_c"], rules["V1_c1"]) + rules["M1_b"]
    else:
        gap = min(rules["Mn_c"], rules["Vn_c1"]) + rules["Mn_b"]
    bars = [beside(kit, side, gap) for side in ("right", "top")]
    assert not lands(with_lines(tmp_path, obstruction(layer, bars)), kit)


def test_unequal_landing_counts(kit):
    macros = landing.read_lef(CASES / "two_pins.lef", kit.layers)
    found, missing = landing.landings(macros["landing_two"], kit)
    assert {name: len(places) for name, places in found.items()} == {"A": 2, "B": 1}
    assert missing == []

    result = run_script(CASES / "two_pins.lef")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["landing_two A 2", "landing_two B 1"]


# cases the check cannot read

def test_garbled_line_fails(kit):
    path = CASES / "garbled.lef"
    number = next(index for index, line in enumerate(path.read_text().splitlines(), 1)
                  if line.split() == ["RECT", "0.375", "0.315", "0.585", ";"])
    with pytest.raises(landing.LandingError, match=f"garbled.lef:{number}: cannot read"):
        landing.read_lef(path, kit.layers)

    result = run_script(path)
    assert result.returncode == 2
    assert f"garbled.lef:{number}" in result.stderr


def test_missing_file_fails(tmp_path, kit):
    path = tmp_path / "absent.lef"
    with pytest.raises(landing.LandingError, match="absent.lef: cannot read"):
        landing.read_lef(path, kit.layers)

    result = run_script(ONE, path)
    assert result.returncode == 2
    assert "absent.lef" in result.stderr


def test_unknown_layer_fails(tmp_path, kit):
    path = with_lines(tmp_path, obstruction("Metal9", [(100, 100, 300, 300)]))
    with pytest.raises(landing.LandingError, match="layer Metal9 is not a layer"):
        landing.read_lef(path, kit.layers)


def test_unchecked_layer_fails(tmp_path, kit):
    path = with_lines(tmp_path, obstruction("Via1", [(100, 100, 290, 290)]))
    with pytest.raises(landing.LandingError, match="OBS on Via1"):
        landing.landings(landing.read_lef(path, kit.layers)["landing_one"], kit)


# a pin's own Metal2 beside the via is the same net; another pin's Metal2 there is not
@pytest.mark.parametrize("owner, expected", [("own", True), ("other", False)])
def test_pin_metal2_beside_the_via(owner, expected, tmp_path, kit, grid):
    rules = kit.rules
    bar = beside(kit, "right", min(rules["Mn_c"], rules["Vn_c1"]) + rules["Mn_b"] - grid)
    if owner == "own":
        path = edited_case(tmp_path, "    END\n  END A", f"      LAYER Metal2 ;\n{rect_line(bar, 8)}\n    END\n  END A")
    else:
        lines = ["  PIN B", "    USE SIGNAL ;", "    PORT", "      LAYER Metal1 ;",
                 rect_line((0, 900, 200, 1100), 8), "      LAYER Metal2 ;", rect_line(bar, 8), "    END", "  END B"]
        path = with_lines(tmp_path, lines)
    assert lands(path, kit) == expected
