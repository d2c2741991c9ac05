#!/usr/bin/env python3
"""Holds every raw node of a cell with two outputs to the max_capacitance of its output in Liberty.

The load of a node is what it drives in the sizing bench's slice beyond its keeper inverter: the stated wire
and the Liberty capacitance of every input pin that reads it. The keeper inverter is part of the cell's
fixture and so of its tables. max_capacitance must be the sibling load that the fixture states.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import droop  # noqa: E402
import keepers  # noqa: E402
import liberty_tables  # noqa: E402
import run_study  # noqa: E402
import sizing  # noqa: E402
import views  # noqa: E402
from waveforms import MeasureError  # noqa: E402

UNITS_FF = {"ff": 1.0, "pf": 1e3}
# Loads are sums of Liberty figures, so a margin is rounded before it is judged. A load that equals its
# maximum would otherwise fail on a remainder of the float sum.
DIGITS = 6


class SiblingError(Exception):
    pass


@dataclass
class Row:
    node: str
    cell: str
    pin: str
    load: float
    maximum: float

    @property
    def margin(self):
        # adding zero turns a rounded -0.0 into 0.0, which the table prints without a sign
        return round(self.maximum - self.load, DIGITS) + 0.0


# corners

def configured(config):
    """(corner, Liberty paths) of every [[corner]] of the configuration."""
    try:
        table = tomllib.loads(Path(config).read_text())
        return [(entry["name"], [Path(path) for path in entry.get("lib", [])]) for entry in table.get("corner", [])]
    except OSError as error:
        raise SiblingError(f"{config}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SiblingError(f"{config}: no readable [[corner]] entries ({error})") from None


def specified(limits):
    try:
        return set(run_study.corners(limits))
    except run_study.RunError as error:
        raise SiblingError(str(error)) from None


def corner_libraries(config, limits, root=ROOT):
    """(corner, Liberty path) of every corner to check: each corner of the specification, and every other
    corner of the configuration once its Liberty exists."""
    required = specified(limits)
    found = []
    for corner, paths in configured(config):
        if len(paths) != 1:
            raise SiblingError(f"{config}: corner {corner} names {len(paths)} Liberty files, not one")
        path = root / paths[0]
        if path.is_file() or corner in required:
            found.append((corner, path))
    missing = required - {corner for corner, _ in found}
    if missing:
        raise SiblingError(f"{config}: no Liberty for the corner {', '.join(sorted(missing))} of {limits}")
    return found


# Liberty

def read_library(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SiblingError(f"{path}: {error.strerror}") from None
    try:
        return liberty_tables.library(text, str(path))
    except liberty_tables.LibertyError as error:
        raise SiblingError(str(error)) from None


def unit_ff(library, source):
    """Femtofarads in one capacitive load unit of the library."""
    unit = library.complex.get("capacitive_load_unit", [])
    try:
        return float(unit[0]) * UNITS_FF[unit[1].lower()]
    except (IndexError, KeyError, ValueError):
        raise SiblingError(f"{source}: capacitive_load_unit ({', '.join(unit)}) is not a number of ff or pf") from None


def pin_figure(library, source, cell, pin, attribute):
    """One attribute of a cell's pin in the library's units: a number, at least zero."""
    try:
        group = liberty_tables.cell(library, cell, source).named("pin", pin)
    except liberty_tables.LibertyError as error:
        raise SiblingError(str(error)) from None
    if group is None:
        raise SiblingError(f"{source}: cell {cell} has no pin {pin}")
    if attribute not in group.attributes:
        raise SiblingError(f"{source}: {group.where} has no {attribute}")
    text = group.attributes[attribute]
    try:
        value = float(text)
    except ValueError:
        raise SiblingError(f"{source}: {group.where}: {attribute} '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise SiblingError(f"{source}: {group.where}: {attribute} {text} is no capacitance")
    return value


# the slice

def slice_of(description):
    """The placed instances of the sizing bench's slice and the cells that they are made of."""
    try:
        cells = views.read_description(description)
        return cells, sizing.harness(cells)
    except (views.ViewsError, MeasureError) as error:
        raise SiblingError(str(error)) from None


def sibling_nodes(cells, placed):
    """(net, cell, pin) of every raw node of a cell with more than one output."""
    return [node for node in sizing.raw_nodes(placed) if len(droop.outputs(cells[node[1]])) > 1]


def reader_pins(placed, reading, net):
    """(cell, pin) of every input pin that reads a net."""
    entries = {entry["prefix"]: entry for entry in placed}
    found = []
    for prefix in dict.fromkeys(prefix for prefix, _ in reading.get(net, [])):
        entry = entries[prefix]
        inputs = {pin["name"] for pin in entry["cell"]["pins"] if pin["direction"] == "input"}
        found += [(entry["cell"]["name"], pin) for pin, name in entry["nets"].items() if name == net and pin in inputs]
    return found


def node_load(library, source, placed, reading, net):
    """The stated wire of a net and the capacitance of its readers, in fF."""
    pins = sum(pin_figure(library, source, cell, pin, "capacitance") for cell, pin in reader_pins(placed, reading, net))
    return sizing.wire(net, reading) + pins * unit_ff(library, source)


# the check

def rows(library, source, cells, placed):
    reading = sizing.readers(placed)
    unit = unit_ff(library, source)
    return [Row(net, cell, pin, node_load(library, source, placed, reading, net),
                pin_figure(library, source, cell, pin, "max_capacitance") * unit)
            for net, cell, pin in sibling_nodes(cells, placed)]


def worst(found):
    """The row of least margin; between equal margins, the first node by name."""
    return min(found, key=lambda row: (row.margin, row.node))


def over(found):
    return [row for row in found if row.margin < 0]


def unstated(found, stated):
    """Failures of outputs whose max_capacitance is not the sibling load that the fixture states."""
    failures = []
    for row in {(row.cell, row.pin): row for row in found}.values():
        load = stated.get((row.cell, row.pin))
        if load is None:
            failures.append(f"{row.cell} {row.pin}: the fixture states no sibling load")
        elif round(row.maximum - load, DIGITS) != 0:
            failures.append(f"{row.cell} {row.pin}: max_capacitance {row.maximum:g} fF is not the fixture's "
                            f"sibling load {load:g} fF")
    return failures


def shown(path):
    """A path inside the repository from its root, any other as it is."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def table(corner, source, found):
    lines = [f"{corner} ({shown(source)})",
             f"{'node':<14} {'cell':<18} {'pin':<6} {'load fF':>8} {'max_capacitance fF':>19} {'margin fF':>10}"]
    lines += [f"{row.node:<14} {row.cell:<18} {row.pin:<6} {row.load:>8.3f} {row.maximum:>19.3f} {row.margin:>10.3f}"
              for row in found]
    least = worst(found)
    return lines + [f"worst: {least.node} ({least.cell} {least.pin}), margin {least.margin:.3f} fF", ""]


def check_corner(corner, path, cells, placed, stated):
    """The table of one corner and its failures."""
    library = read_library(path)
    found = rows(library, str(path), cells, placed)
    failures = [f"{corner}: {row.node} ({row.cell} {row.pin}) drives {row.load:.3f} fF, over max_capacitance "
                f"{row.maximum:.3f} fF" for row in over(found)]
    failures += [f"{corner}: {failure}" for failure in unstated(found, stated)]
    return table(corner, path, found), failures


def fixture_loads(config):
    try:
        return keepers.fixture_loads(config)
    except MeasureError as error:
        raise SiblingError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("liberty", nargs="*", type=Path,
                        help="Liberty files to check (default: the Liberty of each corner of the configuration)")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "zgs.toml")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "zgs.limits.toml")
    parser.add_argument("--description", type=Path, default=ROOT / "char" / "cells.toml")
    args = parser.parse_args(argv)
    failures = []
    try:
        cells, placed = slice_of(args.description)
        stated = fixture_loads(args.config)
        libraries = ([(path.stem, path) for path in args.liberty] if args.liberty
                     else corner_libraries(args.config, args.limits))
        for corner, path in libraries:
            lines, found = check_corner(corner, path, cells, placed, stated)
            print("\n".join(lines))
            failures += found
    except SiblingError as error:
        print(f"sibling_load.py: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"sibling_load.py: {failure}", file=sys.stderr)
    verdict = "FAIL" if failures else "PASS"
    print(f"sibling_load.py: {verdict}, {len(failures)} failures, {len(libraries)} Liberty files read")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
