import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import datasheet  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TYPICAL = "typ_1p20V_25C"
SMALL = ROOT / "tests" / "cases" / "datasheet" / "small.lib"
PAGES = ROOT / "doc" / "cells"
SLEW, LOAD = 0.0966, 0.0234

# counted by reading cells/zgs_modl_gen2_1.cdl: MP0 and MP1, MN0 to MN8, each m=1
GEN2_DEVICES = {"NMOS": 9, "PMOS": 2}

CONFIG = """include = "signoff/zgs.limits.toml"

[library]
cells = [{cells}]
layout = "{layout}"
schematic = "cells/{{cell}}.cdl"
lef = ["lef/{{cell}}.lef"]

[[cell]]
name = "zgs_domino_ao21_1"
precharge = "!CK"
fixture = \"\"\"
xkeep0 F1_N f1 VDD VSS zgs_kpinv_2
c0 F1_N 0 5f
\"\"\"

[[corner]]
name = "{corner}"
lib = ["{lib}"]
"""


def config(folder, lib, cells=("zgs_kpinv_1",), layout="build/gds/{cell}.gds"):
    path = folder / "zgs.toml"
    path.write_text(CONFIG.format(cells=", ".join(f'"{cell}"' for cell in cells), layout=layout, corner=TYPICAL,
                                  lib=lib))
    return path


def run(folder, lib, capsys, cells=("zgs_kpinv_1",)):
    status = datasheet.main(["--config", str(config(folder, lib, cells)), "--out", str(folder / "cells")])
    return status, capsys.readouterr().err


def bilinear(index_1, index_2, rows, slew, load):
    """Worked out here from the four numbers around the point, apart from the generator's own lookup."""
    i = max(position for position in range(len(index_1) - 1) if index_1[position] <= slew)
    j = max(position for position in range(len(index_2) - 1) if index_2[position] <= load)
    across = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    down = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    top = rows[i][j] + (rows[i][j + 1] - rows[i][j]) * down
    bottom = rows[i + 1][j] + (rows[i + 1][j + 1] - rows[i + 1][j]) * down
    return top + (bottom - top) * across


def floats(text):
    return [float(value) for value in text.split(",")]


# errors

def test_a_library_without_a_cell_fails_and_keeps_the_old_page(tmp_path, capsys):
    (tmp_path / "cells").mkdir()
    old = tmp_path / "cells" / "zgs_kpinv_1.md"
    old.write_text("the page before this run\n")
    status, err = run(tmp_path, SMALL, capsys, cells=("zgs_kpinv_1", "zgs_kpinv_2"))
    assert status == 1
    assert f"{SMALL.relative_to(ROOT)} has no group for cell zgs_kpinv_2" in err
    assert old.read_text() == "the page before this run\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cells", "zgs.toml"]
    assert [path.name for path in (tmp_path / "cells").iterdir()] == ["zgs_kpinv_1.md"]


def test_a_missing_liberty_file_fails(tmp_path, capsys):
    missing = tmp_path / "zgs_missing.lib"
    status, err = run(tmp_path, missing, capsys)
    assert status == 1
    assert f"{missing}: no such Liberty file, listed by corner {TYPICAL}" in err
    assert not (tmp_path / "cells").exists()


def test_a_garbled_table_fails_with_file_and_group(tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    text = SMALL.read_text()
    assert text.count('"0.14, 0.28"') == 1
    garbled.write_text(text.replace('"0.14, 0.28"', '"0.14, 0.2x8"'))
    status, err = run(tmp_path, garbled, capsys)
    assert status == 1
    assert str(garbled) in err
    assert "cell (zgs_kpinv_1) > pin (Y) > timing () of related pin X > cell_rise (DELAY_2x2)" in err
    assert "0.2x8" in err


def test_a_missing_layout_fails_before_any_page(tmp_path):
    path = config(tmp_path, SMALL, layout=str(tmp_path / "gds" / "{cell}.gds"))
    with pytest.raises(datasheet.DatasheetError, match=re.escape(f"{tmp_path / 'gds' / 'zgs_kpinv_1.gds'}: no layout")):
        datasheet.generate(tmp_path / "cells", path, pictures=tmp_path / "pictures")
    assert not (tmp_path / "cells").exists() and not (tmp_path / "pictures").exists()


# figures of the small library

def test_small_library_tables_are_read_at_the_point(tmp_path, capsys):
    status, _ = run(tmp_path, SMALL, capsys)
    assert status == 0
    text = (tmp_path / "cells" / "zgs_kpinv_1.md").read_text()
    rise = bilinear([0.05, 0.15], [0.01, 0.04], [[0.10, 0.20], [0.14, 0.28]], SLEW, LOAD) * 1000
    transition = bilinear([0.05, 0.15], [0.01, 0.04], [[0.05, 0.15], [0.07, 0.17]], SLEW, LOAD) * 1000
    energy = bilinear([0.05, 0.15], [0.01, 0.04], [[0.004, 0.006], [0.005, 0.007]], SLEW, LOAD) * 1000
    assert f"| Y | X |  | rise | {rise:.1f} | {transition:.1f} |" in text
    assert f"| Y | X |  | {energy:.2f} |" in text
    assert "| `!X` | 30.0 |" in text and "| X | input |  | Metal1 | 4.40 | 300.00 |" not in text
    assert "| X | input |  | Metal1 | 4.40 |  |" in text and "| Y | output | `!X` | Metal1, Metal2 |  | 300.00 |" in text
    assert "No input window is characterised in the Liberty for this cell." in text


def test_input_window_and_stated_fixture_capacitance(tmp_path, capsys):
    status, _ = run(tmp_path, SMALL, capsys, cells=("zgs_domino_ao21_1",))
    assert status == 0
    text = (tmp_path / "cells" / "zgs_domino_ao21_1.md").read_text()
    hold = bilinear([0.05, 0.15], [0.05, 0.15], [[0.02, 0.04], [0.06, 0.08]], SLEW, SLEW) * 1000
    assert "| A | CK | setup | A rise, CK rise | 50.0 |" in text
    assert f"| A | CK | hold | A rise, CK rise | {hold:.1f} |" in text
    assert "| F1_N | `zgs_kpinv_2` | 5.00 |" in text
    assert "zero load means the keeper inverter and the stated capacitance" in text


# figures of the committed inputs

def test_transistor_count_matches_the_schematic():
    counts = datasheet.transistors(ROOT / "cells" / "zgs_modl_gen2_1.cdl", "zgs_modl_gen2_1", ROOT)
    assert counts == GEN2_DEVICES
    assert "It has 11 transistors, 9 NMOS and 2 PMOS" in (PAGES / "zgs_modl_gen2_1.md").read_text()


def test_area_is_the_lef_size_product():
    text = (ROOT / "lef" / "zgs_modl_prop2_1.lef").read_text()
    width, height = map(float, re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text).groups())
    lef = datasheet.lef_view(ROOT / "lef" / "zgs_modl_prop2_1.lef", "zgs_modl_prop2_1", ROOT)
    assert datasheet.area(lef) == pytest.approx(width * height, rel=1e-12)
    assert f"an area of {datasheet.number(width * height)} um2" in (PAGES / "zgs_modl_prop2_1.md").read_text()


def test_kit_figure_matches_a_hand_calculation():
    # sg13g2_inv_4 has one arc, and its load index (1 fF, 93.6 fF, ...) puts 23.4 fF between two points
    text = KIT_LIB.read_text()
    body = text[text.index("cell (sg13g2_inv_4)"):]
    table = re.search(r'cell_fall \(\w+\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \( \\\s*'
                      r'"([^"]*)", \\\s*"([^"]*)"', body)
    index_1, index_2 = floats(table[1]), floats(table[2])
    assert index_1[1] == SLEW and index_2[0] < LOAD < index_2[1]
    rows = [floats(table[3])[:2], floats(table[4])[:2]]
    by_hand = bilinear(index_1[:2], index_2[:2], rows, SLEW, LOAD) * 1000
    figures = datasheet.kit_delays("sg13g2_inv_4", TYPICAL, PDK_ROOT, {})
    assert figures["fall"] == pytest.approx(by_hand, rel=1e-9)
    page = (PAGES / "zgs_kpinv_4.md").read_text()
    assert re.search(rf"\| Y \| X \|  \| fall \| \S+ \| \S+ \| {by_hand:.1f} \|", page)


def test_committed_pages_are_current(tmp_path, capsys):
    assert datasheet.main(["--out", str(tmp_path)]) == 0
    assert len(capsys.readouterr().err.splitlines()) == len(list(tmp_path.glob("zgs_*.md")))
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in PAGES.iterdir())
    for name in written:
        assert (PAGES / name).read_text() == (tmp_path / name).read_text(), f"doc/cells/{name} is stale"


def test_a_picture_is_rendered(tmp_path):
    layout = ROOT / "build" / "gds" / "zgs_kpinv_1.gds"
    assert layout.is_file(), f"{layout} is missing; make cells builds it"
    pictures = tmp_path / "pictures"
    datasheet.generate(tmp_path / "cells", config(tmp_path, SMALL), pictures=pictures)
    picture = (pictures / "zgs_kpinv_1.png").read_bytes()
    assert picture.startswith(b"\x89PNG") and len(picture) > 5000
