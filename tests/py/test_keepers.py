import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))

import keepers  # noqa: E402
import views  # noqa: E402
from waveforms import MeasureError  # noqa: E402

CONFIG = ROOT / "signoff" / "zgs.toml"


def n_stacks():
    """The [[cell]] entries of the configuration that precharge on CK."""
    table = tomllib.loads(CONFIG.read_text())
    return [entry for entry in table["cell"] if entry.get("precharge") == "!CK"]


def config_with(tmp_path, fixture):
    path = tmp_path / "zgs.toml"
    path.write_text(f'[[cell]]\nname = "zgs_modl_gen2_1"\nprecharge = "!CK"\nfixture = """\n{fixture}\n"""\n')
    return path


# the configuration against the table

def test_fixtures_equal_the_table():
    assert keepers.fixture_keepers() == keepers.KEEPERS


def test_every_raw_node_has_exactly_one_fixture_line():
    cells = views.read_description(ROOT / "char" / "cells.toml")
    stacks = n_stacks()
    assert {entry["name"] for entry in stacks} == {cell for cell, _ in keepers.KEEPERS}
    for entry in stacks:
        raw = sorted(pin["name"] for pin in cells[entry["name"]]["pins"] if pin["direction"] == "output")
        lines = [line for line in entry["fixture"].splitlines() if line.strip() and not keepers.SIBLING_LINE.fullmatch(line)]
        nodes = sorted(line.split()[1] for line in lines)
        assert nodes == raw, entry["name"]
        for line in lines:
            words = line.split()
            assert words[-1] == keepers.keeper(entry["name"], words[1]), line


def test_every_raw_node_of_a_cell_with_two_outputs_carries_one_sibling_load():
    cells = views.read_description(ROOT / "char" / "cells.toml")
    loads = keepers.fixture_loads()
    for entry in n_stacks():
        raw = [pin["name"] for pin in cells[entry["name"]]["pins"] if pin["direction"] == "output"]
        carried = sorted(node for cell, node in loads if cell == entry["name"])
        assert carried == (sorted(raw) if len(raw) > 1 else []), entry["name"]


def test_sibling_load_line_is_read_in_femtofarads(tmp_path):
    loads = keepers.fixture_loads(config_with(tmp_path, "xkeep0 G0_N g0 VDD VSS zgs_kpinv_1\ncsibling0 G0_N 0 16f"))
    assert loads == {("zgs_modl_gen2_1", "G0_N"): 16.0}


def test_two_sibling_loads_on_one_node_fail(tmp_path):
    with pytest.raises(MeasureError, match="two fixture lines"):
        keepers.fixture_loads(config_with(tmp_path, "csibling0 G0_N 0 16f\ncsibling1 G0_N 0 8f"))


def test_every_variant_of_the_table_is_a_library_cell():
    library = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    assert set(keepers.KEEPERS.values()) <= set(keepers.VARIANTS) <= set(library)
    assert keepers.used() == [name for name in keepers.VARIANTS if name in keepers.KEEPERS.values()]


# lookups and readers that must fail

@pytest.mark.parametrize("cell, pin", [("zgs_modl_gen2_1", "P0_N"), ("zgs_zmodl_gg4_1", "GG3"), ("zgs_dxor2_1", "s_n")])
def test_unknown_raw_node_fails(cell, pin):
    with pytest.raises(MeasureError, match=f"{cell}: no keeper inverter is chosen for raw node {pin}"):
        keepers.keeper(cell, pin)


@pytest.mark.parametrize("line", [
    "xkeep0 G0_N g0 VDD zgs_kpinv_1",
    "xkeep0 G0_N g0 VSS VDD zgs_kpinv_1",
    "Mkeep0 G0_N g0 VDD VSS zgs_kpinv_1",
    "xkeep0 G0_N g0 VDD VSS zgs_kpinv_1 extra",
])
def test_garbled_fixture_line_fails(tmp_path, line):
    with pytest.raises(MeasureError, match="cannot read fixture line"):
        keepers.fixture_keepers(config_with(tmp_path, line))


def test_raw_node_with_two_fixture_lines_fails(tmp_path):
    path = config_with(tmp_path, "xkeep0 G0_N g0 VDD VSS zgs_kpinv_1\nxkeep1 G0_N g0b VDD VSS zgs_kpinv_2")
    with pytest.raises(MeasureError, match="raw node G0_N has two fixture lines"):
        keepers.fixture_keepers(path)


def test_readable_fixture_of_a_copy(tmp_path):
    path = config_with(tmp_path, "xkeep0 G0_N g0 VDD VSS zgs_kpinv_4")
    assert keepers.fixture_keepers(path) == {("zgs_modl_gen2_1", "G0_N"): "zgs_kpinv_4"}


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(MeasureError, match=re.escape(str(tmp_path / "none.toml"))):
        keepers.fixture_keepers(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[cell]\nname = "zgs_modl_gen2_1"\n')
    with pytest.raises(MeasureError, match="garbled.toml"):
        keepers.fixture_keepers(garbled)


def test_variants_come_in_library_order_and_unknown_ones_fail():
    assert keepers.in_order(iter(["zgs_kpinv_4", "zgs_kpinv_1", "zgs_kpinv_4"])) == ["zgs_kpinv_1", "zgs_kpinv_4"]
    with pytest.raises(MeasureError, match="nokit_inv is no keeper inverter"):
        keepers.in_order(["zgs_kpinv_1", "nokit_inv"])
