"""The keeper inverter of every raw node of the library, chosen for its uses in zgs_carry8.

A cell has one fixture in signoff/zgs.toml, so each output pin of a cell gets one inverter, the one that its
most loaded use in the slice needs. The raw nodes of stage 1 keep zgs_kpinv_1, because the P blocks of
two copies read the raw node itself (doc/sizing.md gives the loads and the sweep that chose them).
"""

import re
import tomllib
from pathlib import Path

from waveforms import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "zgs.toml"
VARIANTS = ("zgs_kpinv_1", "zgs_kpinv_2", "zgs_kpinv_4")

KEEPERS = {
    ("zgs_modl_gen2_1", "G0_N"): "zgs_kpinv_1",
    ("zgs_modl_gen2_1", "EG1_N"): "zgs_kpinv_1",
    ("zgs_modl_prop2_1", "P0_N"): "zgs_kpinv_1",
    ("zgs_modl_prop2_1", "EP1_N"): "zgs_kpinv_1",
    ("zgs_domino_ao21_1", "F1_N"): "zgs_kpinv_2",
    ("zgs_modl_ao21d_1", "F1_N"): "zgs_kpinv_1",
    ("zgs_modl_ao21d_1", "F2_N"): "zgs_kpinv_2",
    ("zgs_dxor2_1", "S_N"): "zgs_kpinv_1",
}

# a fixture line: instance, raw node, restored net, supplies, inverter
FIXTURE_LINE = re.compile(r"\s*x\S+\s+(\S+)\s+\S+\s+VDD\s+VSS\s+(\S+)\s*", re.IGNORECASE)
# a sibling load: capacitor, raw node, ground, femtofarads
SIBLING_LINE = re.compile(r"\s*c\S+\s+(\S+)\s+0\s+([0-9.]+)f\s*", re.IGNORECASE)


def keeper(cell, pin):
    """The inverter on output pin of cell; a raw node without one is an error."""
    try:
        return KEEPERS[(cell, pin)]
    except KeyError:
        raise MeasureError(f"{cell}: no keeper inverter is chosen for raw node {pin}") from None


def in_order(found):
    """The variants among found, in the order of VARIANTS; a name that is no keeper inverter is an error."""
    found = set(found)
    unknown = sorted(found - set(VARIANTS))
    if unknown:
        raise MeasureError(f"{', '.join(unknown)} is no keeper inverter of the library")
    return [name for name in VARIANTS if name in found]


def used():
    """The variants that some raw node carries, in the order of VARIANTS."""
    return in_order(KEEPERS.values())


def fixture_keepers(config=CONFIG):
    """{(cell, raw node): inverter} from the fixtures of the configuration's [[cell]] entries."""
    return fixture_lines(config)[0]


def fixture_loads(config=CONFIG):
    """{(cell, raw node): sibling load in fF} from the capacitors of the configuration's fixtures."""
    return fixture_lines(config)[1]


def fixture_lines(config):
    """The keeper inverters and the sibling loads of every fixture of a configuration, by (cell, raw node)."""
    path = Path(config)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    keeping, loads = {}, {}
    for entry in table.get("cell", []):
        restored, stated = read_fixture(entry.get("fixture", ""), f"{path}: {entry.get('name')}")
        keeping |= {(entry["name"], node): inverter for node, (_, inverter) in restored.items()}
        loads |= {(entry["name"], node): load for node, load in stated.items()}
    return keeping, loads


def read_fixture(text, where):
    """{raw node: (restored net, inverter)} and {raw node: sibling load in fF} of one fixture's lines; any
    other line, or a second line of one kind on a node, is an error."""
    keeping, loads = {}, {}
    for line in text.splitlines():
        if not line.strip():
            continue
        inverter, load = FIXTURE_LINE.fullmatch(line), SIBLING_LINE.fullmatch(line)
        if not (inverter or load):
            raise MeasureError(f"{where}: cannot read fixture line '{line.strip()}'")
        found, words = (keeping, inverter) if inverter else (loads, load)
        if words[1] in found:
            raise MeasureError(f"{where}: raw node {words[1]} has two fixture lines of one kind")
        found[words[1]] = (line.split()[2], words[2]) if inverter else float(words[2])
    return keeping, loads
