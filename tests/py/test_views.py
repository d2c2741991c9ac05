import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

CELLS = ["zgs_kpinv_1", "zgs_ckdrv_4"]

SITE_WIDTH = 480
CELL_HEIGHT = 3780

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL1_TEXT = (8, 25)
OUTLINE = (189, 4)

# zgs has no nSD layer, so 7/0 never appears
ALLOWED_LAYERS = {
    (1, 0), (5, 0), (6, 0), (8, 0), (8, 2), (8, 25), (10, 0), (10, 2), (19, 0), (14, 0), (31, 0), (189, 4),
}


def nm(text):
    return round(float(text) * 1000)


@dataclass
class LefPin:
    direction: str
    use: str
    abutment: bool
    rects: list                                   # Metal1
    metal2: list = field(default_factory=list)    # the net's own Metal2


@dataclass
class ReportPin:
    direction: str
    use: str
    rects: list = field(default_factory=list)
    access: list = field(default_factory=list)
    metal2: list = field(default_factory=list)


@dataclass
class Views:
    cell: str
    gds: db.Layout
    top: db.Cell
    lef_text: str
    width: int
    height: int
    pins: dict
    lef_layout: db.Layout
    report: dict


def parse_lef(text):
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    assert size, "LEF has no SIZE"

    pins = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        body = match.group(2)
        direction = re.search(r"DIRECTION\s+(\w+)\s*;", body)
        use = re.search(r"USE\s+(\w+)\s*;", body)
        by_layer = {}
        for layer, shapes in re.findall(r"LAYER\s+(\S+)\s*;(.*?)(?=LAYER|END)", body, re.S):
            by_layer.setdefault(layer, []).extend(
                db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
                for x0, y0, x1, y1 in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", shapes))
        assert set(by_layer) <= {"Metal1", "Metal2"}, f"pin {match.group(1)} on {sorted(by_layer)}"
        pins[match.group(1)] = LefPin(
            direction.group(1) if direction else None,
            use.group(1) if use else None,
            re.search(r"SHAPE\s+ABUTMENT\s*;", body) is not None,
            by_layer.get("Metal1", []),
            by_layer.get("Metal2", []),
        )
    return nm(size.group(1)), nm(size.group(2)), pins


def parse_report(text):
    pins = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "PIN":
            current = pins[fields[1]] = ReportPin(fields[2], fields[3])
        elif fields[0] == "Metal1":
            current.rects.append(db.Box(*(nm(v) for v in fields[1:5])))
        elif fields[0] == "Metal2":
            current.metal2.append(db.Box(*(nm(v) for v in fields[1:5])))
        elif fields[0] == "access":
            current.access.append(db.Point(nm(fields[1]), nm(fields[2])))
        else:
            raise AssertionError(f"unexpected pin report line: {line}")
    return pins


def read_lef_layout(path):
    config = db.LEFDEFReaderConfiguration()
    config.pin_property_name = "pin"
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(path), options)
    return layout


@functools.lru_cache(maxsize=None)
def load(build_dir, cell):
    paths = {kind: Path(build_dir) / kind / f"{cell}.{ext}" for kind, ext in
             (("gds", "gds"), ("lef", "lef"), ("pins", "txt"))}
    for path in paths.values():
        if not path.is_file():
            pytest.fail(f"{path} does not exist: run `make` first", pytrace=False)

    gds = db.Layout()
    gds.read(str(paths["gds"]))
    tops = gds.top_cells()
    assert len(tops) == 1, f"{cell}: expected one top cell, found {[c.name for c in tops]}"

    lef_text = paths["lef"].read_text()
    width, height, pins = parse_lef(lef_text)
    return Views(cell, gds, tops[0], lef_text, width, height, pins,
                 read_lef_layout(paths["lef"]), parse_report(paths["pins"].read_text()))


@pytest.fixture(params=CELLS)
def views(request, build_dir):
    return functools.partial(load, build_dir, request.param)


def boxes(rects):
    found = db.Region()
    for r in rects:
        found.insert(r)
    return found.merged()


def region(layout, cell, key):
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, key):
    index = layout.find_layer(*key)
    if index is None:
        return []
    return [s.text for s in cell.shapes(index).each() if s.is_text()]


def lef_region(layout, name, pin=None):
    # pin shapes carry the pin name as a property
    found = db.Region()
    index = next((i for i in layout.layer_indexes() if layout.get_info(i).name == name), None)
    if index is None:
        return found
    for cell in layout.each_cell():
        for shape in cell.shapes(index).each():
            if pin is None or shape.property("pin") == pin:
                found.insert(shape.polygon)
    return found.merged()


def test_missing_build_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match=r"run `make` first"):
        load(tmp_path, CELLS[0])


def test_top_cell_name(views):
    v = views()
    assert v.top.name == v.cell
    assert re.search(rf"^MACRO {v.cell}$", v.lef_text, re.M)
    assert re.search(rf"^\s*FOREIGN {v.cell} 0 0 ;$", v.lef_text, re.M)


def test_lef_header(views):
    v = views()
    first = v.lef_text.splitlines()[0]
    assert first == f"# Generated by zgs from cells/{v.cell}.cdl; do not edit."
    for line in ("VERSION 5.7 ;", "CLASS CORE ;", "ORIGIN 0 0 ;", "SYMMETRY X Y ;", "SITE CoreSite ;"):
        assert re.search(rf"^\s*{re.escape(line)}$", v.lef_text, re.M), line
    assert v.lef_text.rstrip().endswith("END LIBRARY")

    # the site is the kit's
    assert not re.search(r"^\s*SITE\s+\S+\s*$", v.lef_text, re.M)


def test_outline_matches_lef_size(views):
    v = views()
    assert v.width > 0 and v.width % SITE_WIDTH == 0
    assert v.height == CELL_HEIGHT

    outline = region(v.gds, v.top, OUTLINE)
    assert outline.count() == 1
    assert outline.bbox() == db.Box(0, 0, v.width, v.height)
    assert outline.is_box()


def test_layers_allowed(views):
    v = views()
    used = {(v.gds.get_info(i).layer, v.gds.get_info(i).datatype)
            for i in v.gds.layer_indexes() if not v.top.bbox_per_layer(i).empty()}
    assert used <= ALLOWED_LAYERS, f"unexpected layers {sorted(used - ALLOWED_LAYERS)}"
    assert {METAL1, METAL1_TEXT, OUTLINE} <= used


def test_pins_on_metal1(views):
    v = views()
    metal1 = region(v.gds, v.top, METAL1)
    assert v.pins, "LEF has no pins"
    for name, pin in v.pins.items():
        assert pin.rects, f"pin {name} has no RECT"
        outside = boxes(pin.rects) - metal1
        assert outside.is_empty(), f"pin {name} off Metal1: {outside}"


def test_pin_labels(views):
    v = views()
    labels = texts(v.gds, v.top, METAL1_TEXT)
    for name, pin in v.pins.items():
        points = [db.Point(t.x, t.y) for t in labels if t.string == name]
        assert points, f"no 8/25 label for pin {name}"
        for point in points:
            assert any(r.contains(point) for r in pin.rects), f"label {name} at {point} is off its pin"


def test_rails_span_cell(views):
    v = views()
    rails = {name: pin for name, pin in v.pins.items() if pin.abutment}
    assert {"VDD", "VSS"} <= set(rails), f"rails with SHAPE ABUTMENT: {sorted(rails)}"
    assert v.pins["VDD"].use == "POWER"
    assert v.pins["VSS"].use == "GROUND"

    for name, pin in rails.items():
        edge = v.height if pin.use == "POWER" else 0
        spanning = [p.bbox() for p in boxes(pin.rects).merged().each()
                    if p.bbox().left <= 0 and p.bbox().right >= v.width]
        assert spanning, f"rail {name} does not reach x=0 and x={v.width}"
        assert any(b.bottom <= edge <= b.top for b in spanning), f"rail {name} misses y={edge}"

    signals = [name for name, pin in v.pins.items() if pin.abutment and pin.use not in ("POWER", "GROUND")]
    assert not signals, f"SHAPE ABUTMENT on signal pins {signals}"


def test_lef_geometry_matches_gds(views):
    v = views()
    metal1 = region(v.gds, v.top, METAL1)
    metal2 = region(v.gds, v.top, METAL2)
    layout = v.lef_layout

    # KLayout's own LEF reader against the GDS
    pins = lef_region(layout, "Metal1.PIN")
    obs1 = lef_region(layout, "Metal1.OBS")
    obs2 = lef_region(layout, "Metal2.OBS")
    pins2 = lef_region(layout, "Metal2.PIN")
    assert (pins - metal1).is_empty(), f"LEF pins off GDS Metal1: {pins - metal1}"
    assert (obs1 - metal1).is_empty(), f"LEF Metal1 OBS off GDS Metal1: {obs1 - metal1}"
    assert ((pins + obs1) ^ metal1).is_empty(), "LEF pins and OBS do not cover GDS Metal1 exactly"
    assert ((pins2 + obs2) ^ metal2).is_empty(), "LEF Metal2 pins and OBS differ from GDS Metal2"
    assert (pins2 & obs2).is_empty(), "a pin's Metal2 is also written as obstruction"

    for name, pin in v.pins.items():
        read_back = lef_region(layout, "Metal1.PIN", name)
        assert (read_back ^ boxes(pin.rects)).is_empty(), f"pin {name} reads back differently"

    outline = lef_region(layout, "OUTLINE")
    assert outline.bbox() == db.Box(0, 0, v.width, v.height)


def test_pin_report_matches_lef(views):
    v = views()
    assert list(v.report) == list(v.pins)
    for name, pin in v.pins.items():
        entry = v.report[name]
        assert (entry.direction, entry.use) == (pin.direction, pin.use), name
        assert sorted(entry.rects, key=str) == sorted(pin.rects, key=str), name
        assert sorted(entry.metal2, key=str) == sorted(pin.metal2, key=str), name
        for point in entry.access:
            assert any(r.contains(point) for r in pin.rects), f"access {point} of {name} is off the pin"
