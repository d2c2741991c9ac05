import json
import os
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from kit_deck import run_deck
from shared_build import build_once

ROOT = Path(__file__).resolve().parents[2]
ZGS = ROOT / "build" / "cmake" / "zgs"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH = KIT / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
CELL = "zgs_ckdrv_4"
# wider Metal1 spacings
WIDER = [0.20, 0.25]
# a manufacturing grid of twice the kit's 5 nm, and a Metal2 spacing above 0.40 um
GRID = 0.01
WIDE_METAL2 = 0.45


def tech_copy(tmp_path, value, key="M1_b"):
    data = json.loads(TECH.read_text())
    data["drc_rules"][key] = value
    path = tmp_path / f"tech_{key}.json"
    path.write_text(json.dumps(data, indent=1))
    return path


def build(out, rules=None):
    assert ZGS.is_file(), f"{ZGS} is not built: run make first"
    command = [str(ZGS), str(ROOT / "cells" / f"{CELL}.cdl"), "--out", str(out)]
    if rules:
        command += ["--rules", str(rules)]
    return subprocess.run(command, capture_output=True, text=True)


def merged_layer(gds, layer):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    return kdb.Region(top.begin_shapes_rec(layout.layer(layer, 0))).merged()


def metal1(gds):
    return merged_layer(gds, 8)


def metal2(gds):
    return merged_layer(gds, 10)


def off_grid(gds, step):
    """Vertices and label origins of every layer that do not lie on the grid, in nm."""
    layout = kdb.Layout()
    layout.read(str(gds))
    found = []
    for index in layout.layer_indexes():
        for item in layout.cell(CELL).begin_shapes_rec(index):
            shape = item.shape()
            if shape.is_text():
                points = [shape.text.transformed(item.trans()).trans.disp]
            else:
                polygon = shape.polygon.transformed(item.trans())
                points = list(polygon.each_point_hull())
            found += [(str(layout.get_info(index)), p.x, p.y) for p in points if p.x % step or p.y % step]
    return found


def spacing_faults(region, space_um):
    return region.space_check(int(round(space_um * 1000))).count() + region.notch_check(int(round(space_um * 1000))).count()


@pytest.fixture(scope="module", params=WIDER)
def layouts(request, shared_folder, build_dir):
    return {"space": request.param,
            **kit_and_copy(shared_folder, build_dir, f"rule_change_M1_b_{request.param}", request.param, "M1_b", "wider")}


def test_wider_spacing_moves_the_wires(layouts):
    assert not (metal1(layouts["kit"]) ^ metal1(layouts["wider"])).is_empty()


def test_wider_spacing_is_kept(layouts):
    assert spacing_faults(metal1(layouts["wider"]), layouts["space"]) == 0


def test_spacing_check_finds_the_old_layout_too_tight(layouts):
    # the kit-rule layout has wires at 0.18 um, which the wider rule refuses
    assert spacing_faults(metal1(layouts["kit"]), layouts["space"]) > 0
    assert spacing_faults(metal1(layouts["kit"]), 0.18) == 0


def test_kit_deck_passes_with_the_same_copy(layouts, tmp_path):
    assert run_deck(layouts["wider"], CELL, tmp_path, layouts["rules"]) == {}


@pytest.mark.parametrize("key", ["M1_b", "Mn_b"])
def test_garbled_value_fails_naming_file_and_key(key, tmp_path):
    rules = tech_copy(tmp_path, "abc", key)
    result = build(tmp_path / "out", rules)
    assert result.returncode != 0
    assert str(rules) in result.stderr and key in result.stderr
    assert not (tmp_path / "out" / "gds" / f"{CELL}.gds").exists()


def kit_and_copy(shared_folder, build_dir, build_name, value, key, name):
    """The cell as `make` built it with the kit's rules, and built once in this run with a copy that
    sets key to value."""
    kit = build_dir / "gds" / f"{CELL}.gds"
    assert kit.is_file(), f"{kit} is not built: run make first"

    def build_copy(folder):
        rules = tech_copy(folder, value, key)
        changed = build(folder / name, rules)
        assert changed.returncode == 0, changed.stderr
        return {"rules": str(rules), name: str(folder / name / "gds" / f"{CELL}.gds")}

    return {"kit": str(kit), **build_once(shared_folder, build_name, build_copy)}


@pytest.fixture(scope="module")
def grid_layouts(shared_folder, build_dir):
    return kit_and_copy(shared_folder, build_dir, "rule_change_grid", GRID, "grid", "coarse")


def test_every_vertex_on_the_copied_grid(grid_layouts):
    assert off_grid(grid_layouts["coarse"], 10) == []


def test_grid_check_finds_the_kit_layout_between_steps(grid_layouts):
    assert off_grid(grid_layouts["kit"], 10)
    assert off_grid(grid_layouts["kit"], 5) == []


# The deck's offgrid table checks a fixed 5 nm grid and does not read grid from
# the copy, so a layout on the 10 nm grid meets it too.
def test_kit_deck_passes_with_the_grid_copy(grid_layouts, tmp_path):
    assert run_deck(grid_layouts["coarse"], CELL, tmp_path, grid_layouts["rules"]) == {}


# a 0.02 um grid cannot hold the 0.19 um Via1
@pytest.mark.parametrize("value,complaint", [(0.02, "key V1_a: 190 nm is off the manufacturing grid of 20 nm"),
                                             (0, "key grid: must be positive"),
                                             ("five", "key grid: value \"five\" is not a number")])
def test_unusable_grid_fails(value, complaint, tmp_path):
    rules = tech_copy(tmp_path, value, "grid")
    result = build(tmp_path / "out", rules)
    assert result.returncode != 0
    assert complaint in result.stderr
    assert not (tmp_path / "out" / "gds" / f"{CELL}.gds").exists()


@pytest.fixture(scope="module")
def metal2_layouts(shared_folder, build_dir):
    return kit_and_copy(shared_folder, build_dir, "rule_change_Mn_b", WIDE_METAL2, "Mn_b", "wide")


def test_wide_metal2_spacing_is_kept(metal2_layouts):
    assert spacing_faults(metal2(metal2_layouts["wide"]), WIDE_METAL2) == 0


def test_metal2_check_finds_the_kit_layout_too_tight(metal2_layouts):
    assert spacing_faults(metal2(metal2_layouts["kit"]), WIDE_METAL2) > 0
    assert spacing_faults(metal2(metal2_layouts["kit"]), 0.21) == 0
