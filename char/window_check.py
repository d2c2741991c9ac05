#!/usr/bin/env python3
"""Stands in for signoff on the input-window constraints that its arcs check does not simulate: at the first
point of each such table, the cell must work with the data edge at the constraint, under every side state,
and fail under at least one of them 30% short of it.

signoff's arcs check (1.6c on this machine) simulates a setup or hold only where the order of the two edges
changes the final state. A hold to CK's fall leaves the raw node precharged either way, so it notes the hold
of the next value as not simulated and refuses the hold of an input that must keep its level until then,
taking CK's rise as the edge that stores. It simulates no constraint of a cell whose outputs are functions,
or of a P block, which is judged on vectors.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import arcs as arc_table  # noqa: E402
import characterise  # noqa: E402
import liberty_tables  # noqa: E402
import views  # noqa: E402
import window  # noqa: E402
import window_views  # noqa: E402
from waveforms import MeasureError  # noqa: E402

# 30% short of the value, and at least SHORT_FLOOR, since 30% of a value near zero lies inside the search's
# tolerance and the edge's own ramp
SHORT = 0.3
SHORT_FLOOR = 5e-3
GROUPS = {"rise_constraint": "rise", "fall_constraint": "fall"}


class CheckError(Exception):
    pass


def library_constraints(path, cell_name):
    """(pin, related pin, timing type, data edge, first slews in ns, first value in ns) of a cell's Liberty."""
    text = Path(path).read_text()
    group = liberty_tables.cell(liberty_tables.library(text, str(path)), cell_name, str(path))
    found = []
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            timing_type = timing.attributes.get("timing_type", "")
            if not timing_type.startswith(("setup_", "hold_")):
                continue
            for kind, edge in GROUPS.items():
                for table_group in timing.all(kind):
                    data_slews, clock_slews, values = liberty_tables.table(table_group, str(path))
                    if not data_slews or not clock_slews:
                        raise CheckError(f"{path}: {table_group.where}: a constraint table needs both indices")
                    found.append((pin.name, timing.attributes.get("related_pin"), timing_type, edge,
                                  (data_slews[0], clock_slews[0]), values[0][0]))
    return found


def short_of(value):
    """The value in ns moved 30% towards the failing side, by SHORT_FLOOR at least."""
    return value - max(SHORT * abs(value), SHORT_FLOOR)


def lag_of(timing_type, value):
    """The lag (data edge less clock edge) at which the data edge sits at a constraint value."""
    return -value if timing_type.startswith("setup") else value


def judge(session, cell, found_window, slews, value, context):
    """The worst excess at the constraint and the largest 30% short of it, each over every side state."""
    levels = context["levels"]
    ramps = (levels.ramp(slews[0] * 1e-9), levels.ramp(slews[1] * 1e-9))
    at, short = [], []
    for state, outputs in found_window.states:
        for target, moved in ((at, value), (short, short_of(value))):
            lag = lag_of(found_window.timing_type, moved) * 1e-9
            target.append(window.trial_excess(session, cell, found_window, state, outputs, lag, ramps, context,
                                              name="check"))
    return max(at), max(short)


def unsimulated(cell, timing_type):
    """Whether signoff's arcs check leaves a constraint of this type unsimulated on this cell."""
    if arc_table.kind_of(cell) == "p_block" or not window_views.holds_state(cell):
        return True
    return timing_type == "hold_falling"


def unsimulated_windows(cell, signoff):
    windows = window.cell_windows(cell, arc_table.cell_arcs(cell, signoff.get("legal")))
    return {(entry.pin, entry.timing_type, entry.edge): entry for entry in windows
            if unsimulated(cell, entry.timing_type)}


def check_cell(cell, corner, paths, lib, folder, report):
    """Failures of one cell: constraints that do not hold or that hold 30% short of themselves."""
    signoff = arc_table.read_signoff_cells(paths["config"]).get(cell["name"], {})
    listed = {(pin, timing_type, edge): (slews, value)
              for pin, _, timing_type, edge, slews, value in library_constraints(lib, cell["name"])}
    expected = unsimulated_windows(cell, signoff)
    if not expected:
        return []
    failures = [f"{cell['name']}: {pin} {timing_type} {edge}: no such constraint in {lib}"
                for pin, timing_type, edge in expected if (pin, timing_type, edge) not in listed]
    context = characterise.context_for(cell, corner, paths, folder)
    session = window.Session(Path(folder) / "check", context["deck"](None), paths["pdk_root"])
    try:
        for key, found_window in expected.items():
            if key not in listed:
                continue
            slews, value = listed[key]
            at, short = judge(session, cell, found_window, slews, value, context)
            verdict = "works" if at <= 0 else "FAILS"
            disturbed = "disturbed" if short > 0 else "NOT DISTURBED"
            report(f"{corner['name']} {cell['name']} {found_window.name}: {value * 1e3:.1f} ps {verdict} "
                   f"(excess {at:+.3f}), {short_of(value) * 1e3:.1f} ps {disturbed} (excess {short:+.3f})")
            if at > 0:
                failures.append(f"{cell['name']}: {found_window.name} fails at its constraint {value * 1e3:.1f} ps")
            if short <= 0:
                failures.append(f"{cell['name']}: {found_window.name} still works 30% short of {value * 1e3:.1f} ps")
    finally:
        session.close()
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--cell", action="append", help="only these cells (default: every cell)")
    parser.add_argument("--lib-dir", type=Path, default=ROOT / "lib", help="folder of zgs_CORNER.lib")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "window_check")
    characterise.add_input_options(parser)
    args = parser.parse_args(argv)
    paths = characterise.input_paths(args)
    failures = []
    try:
        cells = views.read_description(args.description)
        for name in args.cell or []:
            if name not in cells:
                raise CheckError(f"{args.description} describes no cell {name}")
        for corner_name in args.corner:
            corner = characterise.read_corner(args.limits, corner_name, args.config)
            lib = args.lib_dir / f"zgs_{corner_name}.lib"
            for name in args.cell or list(cells):
                failures += check_cell(cells[name], corner, paths, lib, (args.work / corner_name / name).resolve(),
                                       print)
    except (CheckError, window.WindowError, characterise.CharError, arc_table.ArcError, MeasureError,
            liberty_tables.LibertyError, views.ViewsError, OSError) as error:
        print(f"window_check.py: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"window_check.py: {failure}", file=sys.stderr)
    print(f"window_check.py: {'FAIL' if failures else 'PASS'}, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
