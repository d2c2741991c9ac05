#!/usr/bin/env python3
"""How far the A0 to EG1_N delay of zgs_modl_gen2_1 moves between an unloaded and a loaded sibling G0_N.

A deck written here, apart from the characteriser's, runs the arc at the table's middle point twice per
corner, with no extra load on G0_N and with the sibling load of the cell's fixture. The loaded delay is
held to the Liberty table's middle value by signoff's bar, 5% or 2 ps, whichever is larger.
"""

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import keepers  # noqa: E402
import liberty_tables  # noqa: E402
import run_study  # noqa: E402
import views  # noqa: E402
from waveforms import MeasureError  # noqa: E402

CELL = "zgs_modl_gen2_1"
RELATED, OUTPUT, SIBLING = "A0", "EG1_N", "G0_N"
KEEPER = "zgs_kpinv_1"
RESTORED = {"G0_N": "g0", "EG1_N": "eg1"}
POINT = 3
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

# thresholds of the kit's Liberty, as shares of the supply
DELAY, LOWER, UPPER = 0.5, 0.2, 0.8

# schedule in ps: CK rises from precharge, and A0 rises once the side inputs have settled
CLOCK_AT, CLOCK_RAMP = 100, 50
EDGE_AT = 650
WINDOW = 6000
STEP = 1

# signoff's bar
SHARE, FLOOR_PS = 0.05, 2.0

DELAY_LINE = re.compile(r"^delay\s*=\s*(\S+)", re.M)


class ShiftError(Exception):
    pass


@dataclass
class Arc:
    """The arc's side state, its middle point (slew in ps from 20% to 80%, load in fF) and the fixture's stated
    loads on the output and the sibling (fF), from the figures."""
    state: dict
    slew: float
    load: float
    stated: float
    sibling: float


@dataclass
class Shift:
    unloaded: float
    loaded: float
    table: float

    @property
    def ps(self):
        return self.loaded - self.unloaded

    @property
    def percent(self):
        return 100 * self.ps / self.unloaded

    @property
    def difference(self):
        return self.loaded - self.table


# the figures

def read_figures(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise ShiftError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ShiftError(f"{path}: not JSON ({error})") from None


def side_state(when, inputs):
    """Levels of every input but the related one from a conjunction such as 'B0 & !A1_N & CK'."""
    state = {}
    for term in when.split("&"):
        term = term.strip()
        name = term.lstrip("!")
        if not re.fullmatch(r"\w+", name) or term.count("!") > 1:
            raise ShiftError(f"'{when}' is no conjunction of pins")
        state[name] = 0 if term.startswith("!") else 1
    wanted = set(inputs) - {RELATED}
    if set(state) != wanted:
        raise ShiftError(f"'{when}' sets {' '.join(sorted(state))}, where the arc needs {' '.join(sorted(wanted))}")
    if state["CK"] != 1:
        raise ShiftError(f"'{when}' holds CK low, so A0 cannot evaluate")
    return state


def stated_loads(fixture, source):
    """{raw node: sibling load in fF} of the fixture's capacitors."""
    try:
        return keepers.read_fixture(fixture, source)[1]
    except MeasureError as error:
        raise ShiftError(str(error)) from None


def check_keepers(fixture, source):
    """The figures were taken with the keeper inverter of this deck on both raw nodes."""
    try:
        found = {node: inverter for node, (_, inverter) in keepers.read_fixture(fixture, source)[0].items()}
    except MeasureError as error:
        raise ShiftError(str(error)) from None
    for node in RESTORED:
        if found.get(node) != KEEPER:
            raise ShiftError(f"{source}: the fixture keeps {node} with {found.get(node)}, where this deck has {KEEPER}")


def arc_of(figures, source, inputs):
    """The A0 to EG1_N arc of the figures with its side state, middle point and stated loads."""
    found = [arc for arc in figures.get("arcs", []) if arc.get("related") == RELATED and arc.get("output") == OUTPUT]
    if len(found) != 1:
        raise ShiftError(f"{source}: {len(found)} arcs from {RELATED} to {OUTPUT}, not one")
    loads = stated_loads(figures.get("fixture", ""), source)
    if SIBLING not in loads or OUTPUT not in loads:
        raise ShiftError(f"{source}: the fixture states no sibling load on {SIBLING} and {OUTPUT}")
    try:
        slew, load = figures["index_1"][POINT] * 1e3, figures["index_2"][POINT] * 1e3
    except (KeyError, IndexError, TypeError):
        raise ShiftError(f"{source}: no index_1 and index_2 of {POINT + 1} points") from None
    return Arc(side_state(found[0].get("when", ""), inputs), slew, load, loads[OUTPUT], loads[SIBLING])


def input_pins(description):
    try:
        cell = views.read_description(description)[CELL]
    except views.ViewsError as error:
        raise ShiftError(str(error)) from None
    except KeyError:
        raise ShiftError(f"{description} describes no cell {CELL}") from None
    return [pin["name"] for pin in cell["pins"] if pin["direction"] == "input"]


# Liberty

def fall_table(path):
    """The library and its one cell_fall table from A0 at EG1_N of the cell."""
    try:
        library = liberty_tables.library(Path(path).read_text(), str(path))
        pin = liberty_tables.cell(library, CELL, str(path)).named("pin", OUTPUT)
    except OSError as error:
        raise ShiftError(f"{path}: {error.strerror}") from None
    except liberty_tables.LibertyError as error:
        raise ShiftError(str(error)) from None
    timing = [group for group in (pin.all("timing") if pin else []) if group.attributes.get("related_pin") == RELATED]
    tables = [table for group in timing for table in group.all("cell_fall")]
    if len(tables) != 1:
        raise ShiftError(f"{path}: {CELL} has {len(tables)} cell_fall tables from {RELATED} at {OUTPUT}, not one")
    return library, tables[0]


def table_value(path, slew, load):
    """The middle value of the table in ps; its index must hold the arc's point."""
    library, group = fall_table(path)
    try:
        index_1, index_2, values = liberty_tables.table(group, str(path))
        if not index_2:
            index_1, index_2 = index_of(library, group)
        point = (index_1[POINT] * 1e3, index_2[POINT] * 1e3)
    except liberty_tables.LibertyError as error:
        raise ShiftError(str(error)) from None
    except IndexError:
        raise ShiftError(f"{path}: {group.where} has fewer than {POINT + 1} points") from None
    if abs(point[0] - slew) > 1e-6 or abs(point[1] - load) > 1e-6:
        raise ShiftError(f"{path}: {group.where} has its middle point at {point[0]:g} ps and {point[1]:g} fF, "
                         f"where the figures have {slew:g} ps and {load:g} fF")
    return values[POINT][POINT] * 1e3


def index_of(library, group):
    """The indices of a table that takes them from its template."""
    template = liberty_tables.templates_of(library).get(group.name)
    if template is None or "index_1" not in template.complex or "index_2" not in template.complex:
        raise liberty_tables.LibertyError(f"{group.where}: neither the table nor its template has both indices")
    return [[float(value) for value in template.complex[key][0].split(",")] for key in ("index_1", "index_2")]


# the deck

def subckt_ports(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ShiftError(f"{path}: {error.strerror}") from None
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not found:
        raise ShiftError(f"{path}: no .subckt {name}")
    return found[1].split()


def ramp_ps(slew):
    """A straight ramp whose 20% to 80% takes the slew."""
    return slew / (UPPER - LOWER)


def stop_ps(arc):
    return EDGE_AT + ramp_ps(arc.slew) + WINDOW


def source_lines(arc, vdd):
    lines = [f"V{pin} {pin} 0 {vdd * level:g}" for pin, level in arc.state.items() if pin != "CK"]
    lines.append(f"VCK CK 0 PWL(0 0 {CLOCK_AT}p 0 {CLOCK_AT + CLOCK_RAMP}p {vdd:g})")
    lines.append(f"V{RELATED} {RELATED} 0 PWL(0 0 {EDGE_AT}p 0 {EDGE_AT + ramp_ps(arc.slew):.6g}p {vdd:g})")
    return lines


def load_lines(arc, sibling):
    lines = [f"Xkeep_{node.lower()} {node} {restored} VDD VSS {KEEPER}" for node, restored in RESTORED.items()]
    lines += [f"Cstated {OUTPUT} 0 {arc.stated:g}f", f"Cload {OUTPUT} 0 {arc.load:g}f"]
    if sibling > 0:
        lines.append(f"Csibling {SIBLING} 0 {sibling:g}f")
    return lines


def deck(arc, corner, sibling, netlists, pdk_root):
    """The whole deck of one run; netlists maps each cell to the path of its extracted netlist."""
    vdd = float(corner["vdd"])
    ports = subckt_ports(netlists[CELL], CELL)
    lines = [f"* zgs sibling shift: {RELATED} to {OUTPUT} of {CELL} at {corner['name']}, {sibling:g} fF on {SIBLING}",
             f".lib {pdk_root}/{KIT_MODELS} mos_{corner['process']}",
             *(f'.include "{Path(netlists[name]).resolve()}"' for name in (CELL, KEEPER)),
             f".temp {corner['temp']}", "",
             f"Vdd VDD 0 {vdd:g}", "Vss VSS 0 0", "",
             "* side inputs at the arc's state, CK rising out of precharge before the edge",
             *source_lines(arc, vdd), "",
             f"X{CELL} {' '.join(ports)} {CELL}", "",
             "* the fixture's keeper inverters and stated load, the table's load and the sibling's",
             *load_lines(arc, sibling), "",
             ".control",
             f"tran {STEP}p {stop_ps(arc):.0f}p 0 {STEP}p",
             f"meas tran delay trig v({RELATED.lower()}) val={DELAY * vdd:g} rise=1 "
             f"targ v({OUTPUT.lower()}) val={DELAY * vdd:g} fall=1 td={EDGE_AT}p",
             ".endc", ".end", ""]
    return "\n".join(lines)


# runs

def run_delay(text, folder, pdk_root):
    """The measured delay of one deck in ps."""
    try:
        run_study.prepare(folder, pdk_root)
        (Path(folder) / "run.sp").write_text(text)
        log = run_study.simulate(folder, pdk_root)
    except (run_study.RunError, OSError) as error:
        raise ShiftError(str(error)) from None
    found = DELAY_LINE.search(log)
    if not found:
        raise ShiftError(f"{folder}: ngspice printed no delay; see run.log there")
    try:
        return float(found[1]) * 1e12
    except ValueError:
        raise ShiftError(f"{folder}: ngspice printed delay '{found[1]}'") from None


def measure_corner(corner, paths, out):
    """The delays of one corner with the sibling unloaded and loaded, and the table's value."""
    figures_path = paths["char"] / corner["name"] / f"{CELL}.json"
    figures = read_figures(figures_path)
    check_keepers(figures.get("fixture", ""), figures_path)
    arc = arc_of(figures, figures_path, input_pins(paths["description"]))
    table = table_value(paths["lib"] / f"zgs_{corner['name']}.lib", arc.slew, arc.load)
    delays = [run_delay(deck(arc, corner, sibling, paths["netlists"], paths["pdk_root"]),
                        out / corner["name"] / f"sibling_{sibling:g}fF", paths["pdk_root"])
              for sibling in (0.0, arc.sibling)]
    return arc, Shift(*delays, table)


def agrees(shift):
    return abs(shift.difference) <= max(SHARE * shift.table, FLOOR_PS)


def report(corner, arc, shift):
    state = " & ".join(("" if level else "!") + pin for pin, level in arc.state.items())
    verdict = "within" if agrees(shift) else "OUTSIDE"
    return [f"{corner['name']}: {RELATED} rise to {OUTPUT} fall of {CELL} at slew {arc.slew:g} ps and load "
            f"{arc.load:g} fF, {OUTPUT} with its stated {arc.stated:g} fF, side state {state}",
            f"  {SIBLING} with 0 fF: {shift.unloaded:.1f} ps",
            f"  {SIBLING} with {arc.sibling:g} fF: {shift.loaded:.1f} ps",
            f"  shift: {shift.ps:+.1f} ps ({shift.percent:+.1f}%)",
            f"  Liberty cell_fall [{POINT}][{POINT}]: {shift.table:.1f} ps, the loaded delay differs by "
            f"{shift.difference:+.1f} ps ({100 * shift.difference / shift.table:+.1f}%), {verdict} 5% or 2 ps"]


def corner_table(limits, names):
    try:
        table = run_study.corners(limits)
    except run_study.RunError as error:
        raise ShiftError(str(error)) from None
    unknown = [name for name in names if name not in table]
    if unknown:
        raise ShiftError(f"unknown corner {', '.join(unknown)}; {limits} has {', '.join(table)}")
    return [table[name] for name in names or table]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", default=[],
                        help="a corner of the specification (default: each of them)")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "zgs.limits.toml")
    parser.add_argument("--char-dir", type=Path, default=ROOT / "build" / "char")
    parser.add_argument("--lib-dir", type=Path, default=ROOT / "lib", help="folder of zgs_CORNER.lib")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--description", type=Path, default=ROOT / "char" / "cells.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sibling_shift")
    args = parser.parse_args(argv)
    paths = {"char": args.char_dir, "lib": args.lib_dir, "description": args.description,
             "pdk_root": Path(os.environ.get("PDK_ROOT", "/opt/pdk")),
             "netlists": {name: args.extracted / f"{name}.spice" for name in (CELL, KEEPER)}}
    failures = []
    try:
        for corner in corner_table(args.limits, args.corner):
            arc, shift = measure_corner(corner, paths, args.out.resolve())
            print("\n".join(report(corner, arc, shift)))
            if not agrees(shift):
                failures.append(f"{corner['name']}: the loaded delay {shift.loaded:.1f} ps lies "
                                f"{shift.difference:+.1f} ps from the Liberty table's {shift.table:.1f} ps")
    except ShiftError as error:
        print(f"sibling_shift.py: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"sibling_shift.py: {failure}", file=sys.stderr)
    print(f"sibling_shift.py: {'FAIL' if failures else 'PASS'}, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
