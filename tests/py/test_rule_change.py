import json
import os
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[2]
ZGS = ROOT / "build" / "cmake" / "zgs"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH = KIT / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
RUN_DRC = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
CELL = "zgs_ckdrv_4"
# wider Metal1 spacings; at 0.25 um the router misses CLK of zgs_ckdrv_4 today, a listed miss
WIDER = [0.20, pytest.param(0.25, marks=pytest.mark.xfail(reason="listed miss: CLK unrouted at M1_b = 0.25 um", strict=False))]


def tech_copy(tmp_path, value):
    data = json.loads(TECH.read_text())
    data["drc_rules"]["M1_b"] = value
    path = tmp_path / "tech.json"
    path.write_text(json.dumps(data, indent=1))
    return path


def build(out, rules=None):
    assert ZGS.is_file(), f"{ZGS} is not built: run make first"
    command = [str(ZGS), str(ROOT / "cells" / f"{CELL}.cdl"), "--out", str(out)]
    if rules:
        command += ["--rules", str(rules)]
    return subprocess.run(command, capture_output=True, text=True)


def metal1(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    return kdb.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()


def spacing_faults(region, space_um):
    return region.space_check(int(round(space_um * 1000))).count() + region.notch_check(int(round(space_um * 1000))).count()


@pytest.fixture(scope="module", params=WIDER)
def layouts(request, tmp_path_factory):
    tmp = tmp_path_factory.mktemp("rules")
    rules = tech_copy(tmp, request.param)
    kit, wider = build(tmp / "kit"), build(tmp / "wider", rules)
    assert kit.returncode == 0, kit.stderr
    assert wider.returncode == 0, wider.stderr
    return {"space": request.param, "rules": rules, "kit": tmp / "kit" / "gds" / f"{CELL}.gds",
            "wider": tmp / "wider" / "gds" / f"{CELL}.gds"}


def test_wider_spacing_moves_the_wires(layouts):
    assert not (metal1(layouts["kit"]) ^ metal1(layouts["wider"])).is_empty()


def test_wider_spacing_is_kept(layouts):
    assert spacing_faults(metal1(layouts["wider"]), layouts["space"]) == 0


def test_spacing_check_finds_the_old_layout_too_tight(layouts):
    # the kit-rule layout has wires at 0.18 um, which the wider rule refuses
    assert spacing_faults(metal1(layouts["kit"]), layouts["space"]) > 0
    assert spacing_faults(metal1(layouts["kit"]), 0.18) == 0


def test_kit_deck_passes_with_the_same_copy(layouts, tmp_path):
    result = subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(RUN_DRC), f"--path={layouts['wider']}",
                             f"--topcell={CELL}", f"--run_dir={tmp_path}", "--mp=2", "--no_density",
                             f"--drc_json={layouts['rules']}"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert "No DRC violations" in log, log[-2000:]


def test_garbled_value_fails_naming_file_and_key(tmp_path):
    rules = tech_copy(tmp_path, "abc")
    result = build(tmp_path / "out", rules)
    assert result.returncode != 0
    assert str(rules) in result.stderr and "M1_b" in result.stderr
    assert not (tmp_path / "out" / "gds" / f"{CELL}.gds").exists()
