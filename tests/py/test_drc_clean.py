import json
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from kit_deck import KIT, DeckError, run_deck

ROOT = Path(__file__).resolve().parents[2]
ZGS = ROOT / "build" / "cmake" / "zgs"
FOLDERS = [ROOT / "cells", ROOT / "tests" / "cases" / "stress", ROOT / "tests" / "cases" / "notch"]
TOP = "zgs_drc_all"
APART = 5000  # nm between neighbouring outlines, past every spacing rule of the deck
LAYERS = {"GatPoly": ((5, 0), "Gat_b"), "Metal1": ((8, 0), "M1_b"), "Metal2": ((10, 0), "Mn_b")}

# two squares of one layer corner to corner (dx, dy in nm), just below and just above the spacing
PROBES = {
    "probe_gatpoly_below": ("GatPoly", 100, 145, "Gat.b"),
    "probe_gatpoly_above": ("GatPoly", 100, 155, None),
    "probe_metal1_below": ("Metal1", 100, 145, "M1.b"),
    "probe_metal1_above": ("Metal1", 100, 155, None),
    "probe_metal2_below": ("Metal2", 120, 170, "M2.b"),
    "probe_metal2_above": ("Metal2", 125, 170, None),
}
PROBE_SIDE = 400


def schematic_cell(cdl):
    """The name of the one subcircuit in a CDL file."""
    names = [line.split()[1] for line in Path(cdl).read_text().splitlines()
             if line.upper().startswith(".SUBCKT") and len(line.split()) > 1]
    if len(names) != 1:
        raise ValueError(f"{cdl}: {len(names)} subcircuits, expected one")
    return names[0]


def cases():
    return {schematic_cell(cdl): cdl for folder in FOLDERS for cdl in sorted(folder.glob("*.cdl"))}


CASES = cases()


def kit_rules():
    """Rule values in um, the tech file winning over the defaults as in the deck."""
    tech = KIT / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
    default = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    rules = json.loads(default.read_text())["drc_rules"]
    rules.update(json.loads(tech.read_text())["drc_rules"])
    return rules


def spacings():
    rules = kit_rules()
    return {name: (layer, int(round(rules[key] * 1000))) for name, (layer, key) in LAYERS.items()}


def same_layer_faults(region, space):
    """Spacing and notch faults of a merged layer, as (distance in nm, box) pairs."""
    pairs = list(region.space_check(space, False, kdb.Metrics.Euclidian).each())
    pairs += list(region.notch_check(space, False, kdb.Metrics.Euclidian).each())
    return [(pair.distance(), str(pair.bbox())) for pair in pairs]


def build(cell, out):
    assert ZGS.is_file(), f"{ZGS} is not built: run make first"
    return subprocess.run([str(ZGS), str(CASES[cell]), "--cell", cell, "--out", str(out)],
                          capture_output=True, text=True)


def add_probes(layout, top, x):
    for name, (layer_name, dx, dy, _) in PROBES.items():
        (layer, datatype), _ = LAYERS[layer_name]
        cell = layout.create_cell(name)
        shapes = cell.shapes(layout.layer(layer, datatype))
        shapes.insert(kdb.Box(0, 0, PROBE_SIDE, PROBE_SIDE))
        shapes.insert(kdb.Box(PROBE_SIDE + dx, PROBE_SIDE + dy, 2 * PROBE_SIDE + dx, 2 * PROBE_SIDE + dy))
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, 0)))
        x += 2 * PROBE_SIDE + dx + APART
    return x


def side_by_side(gds_files, path):
    """One layout whose top cell holds every given cell once, in a row."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    x = 0
    for gds in gds_files:
        source = kdb.Layout()
        source.read(str(gds))
        if len(source.top_cells()) != 1:
            raise ValueError(f"{gds}: {len(source.top_cells())} top cells, expected one")
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x - cell.bbox().left, 0)))
        x += cell.bbox().width() + APART
    add_probes(layout, top, x)
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(CASES, pool.map(lambda cell: build(cell, out), CASES)))
    return {cell: (out / "gds" / f"{cell}.gds", result) for cell, result in results.items()}


@pytest.fixture(scope="module")
def deck(layouts, tmp_path_factory):
    tmp = tmp_path_factory.mktemp("deck")
    built = [gds for gds, result in layouts.values() if result.returncode == 0]
    return run_deck(side_by_side(built, tmp / "all.gds"), TOP, tmp / "run")


def test_cases_found():
    assert len(list((ROOT / "cells").glob("*.cdl"))) == 11
    for folder in FOLDERS[1:]:
        assert list(folder.glob("*.cdl")), folder
    assert len(CASES) == sum(len(list(folder.glob("*.cdl"))) for folder in FOLDERS)


@pytest.mark.parametrize("cell", sorted(CASES))
def test_no_same_layer_gaps(cell, layouts):
    gds, result = layouts[cell]
    assert result.returncode == 0, result.stderr[-2000:]
    layout = kdb.Layout()
    layout.read(str(gds))
    faults = {}
    for name, ((layer, datatype), space) in spacings().items():
        region = kdb.Region(layout.cell(cell).begin_shapes_rec(layout.layer(layer, datatype))).merged()
        found = same_layer_faults(region, space)
        if found:
            faults[name] = found
    assert not faults


@pytest.mark.parametrize("cell", sorted(CASES))
def test_kit_deck_clean(cell, layouts, deck):
    assert layouts[cell][1].returncode == 0, layouts[cell][1].stderr[-2000:]
    assert dict(deck.get(cell, {})) == {}


def test_kit_deck_sees_the_probes(deck):
    for name, (_, _, _, rule) in PROBES.items():
        assert set(deck.get(name, {})) == ({rule} if rule else set()), name


def test_nothing_reported_between_cells(deck):
    assert dict(deck.get(TOP, {})) == {}
    assert set(deck) <= set(CASES) | set(PROBES)


@pytest.mark.parametrize("name", sorted(PROBES))
def test_own_check_on_the_probes(name):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    add_probes(layout, top, 0)
    layer_name, _, _, rule = PROBES[name]
    (layer, datatype), space = spacings()[layer_name]
    region = kdb.Region(layout.cell(name).begin_shapes_rec(layout.layer(layer, datatype))).merged()
    assert bool(same_layer_faults(region, space)) == bool(rule)


# a U of one net whose inner gap is 5 nm under the Metal2 spacing, and one at it
@pytest.mark.parametrize("gap,faults", [(205, True), (210, False)])
def test_own_check_finds_a_notch(gap, faults):
    region = kdb.Region()
    region.insert(kdb.Box(0, 0, 600 + gap, 200))
    region.insert(kdb.Box(0, 0, 300, 800))
    region.insert(kdb.Box(300 + gap, 0, 600 + gap, 800))
    assert bool(same_layer_faults(region.merged(), spacings()["Metal2"][1])) == faults


def test_deck_on_a_missing_layout_fails(tmp_path):
    with pytest.raises(DeckError):
        run_deck(tmp_path / "none.gds", TOP, tmp_path / "run")


def test_deck_on_a_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(DeckError):
        run_deck(gds, TOP, tmp_path / "run")


@pytest.mark.parametrize("text", ["* no subcircuit\n", ".SUBCKT a X\n.ENDS\n.SUBCKT b Y\n.ENDS\n"])
def test_schematic_without_one_cell_fails(text, tmp_path):
    cdl = tmp_path / "case.cdl"
    cdl.write_text(text)
    with pytest.raises(ValueError):
        schematic_cell(cdl)
