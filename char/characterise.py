#!/usr/bin/env python3
"""Characterises one cell at one corner on the netlist that `signoff extract` wrote, with the cell's signoff
fixture around it and the kit's index values and thresholds.

Two ngspice processes run per cell and corner, each with one thread and a .control loop. The first (probe)
simulates every candidate side state of every arc at the table's middle point, and each input pin's charge.
The second (tables) simulates the 49 slew and load points of each arc at its slowest side state, one
transient per point, and settles each leakage state. The figures go to a JSON file that char/views.py
writes into Liberty and Verilog.
"""

import argparse
import json
import os
import re
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import arcs as arc_table  # noqa: E402
import deck as decks  # noqa: E402
import measure  # noqa: E402
import run_study  # noqa: E402
import views  # noqa: E402
import waveforms  # noqa: E402
from measure import Edge, Thresholds  # noqa: E402
from waveforms import MeasureError  # noqa: E402

# the cell's own supply and the fixture's, which signoff's energy and leakage take together
SUPPLIES = ("v_dut", "v_fix")
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
TEMPLATE = views.DELAY_TEMPLATE

# schedule of a run, in seconds
START = 0.1e-9            # first edge
SETUP_RAMP = 50e-12       # a clock edge that only sets up the state
SETTLE = 0.5e-9           # from that edge to the arc's edge
PROBE_WINDOW = 5e-9       # the probe's answer window at the table's middle point
WINDOW_FLOOR = 0.3e-9
WINDOW_SHARE = 0.3        # least share of the middle point's window that a lighter load gets
WINDOW_MARGIN = 2.0       # table windows, as multiples of the middle point's delay plus transition
# Largest time step of a run: a tenth of the expected output transition. The input ramp needs no bound,
# since ngspice puts a time point on each of its corners and it is straight between them.
STEP_DIVISOR = 10
SHORTEST_STEP = 5e-12
LONGEST_STEP = 200e-12
ANSWER_FLOOR = 0.1
CAP_SLEW_INDEX = 1        # the kit's slew at which pin charge is taken
CAP_WINDOW = 1e-9
# A clock edge lifts a raw node above the supply, and its weak keeper takes about 6 ns per e-fold at tt
# to bring it back, so a leakage state is held for 300 ns before it is read.
LEAK_SETTLE = 300e-9
LEAK_STEP = 5e-9


class CharError(Exception):
    pass


# kit grid and corner

def kit_grid(path):
    """Slew and load index values (ns, pF) of the kit's 7 by 7 delay template, and its thresholds."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CharError(f"{path}: {error.strerror}") from None
    slews, loads = template_indices(path, text, TEMPLATE, ("index_1", "index_2"))
    if len(slews) != 7 or len(loads) != 7 or slews != sorted(slews) or loads != sorted(loads) or slews[0] <= 0:
        raise CharError(f"{path}: {TEMPLATE} index values are not 7 rising positive numbers each")
    return slews, loads, kit_thresholds(path, text)


def template_indices(path, text, name, keys):
    """The named index lists of one lu_table_template of a Liberty text, as numbers."""
    template = re.search(rf"lu_table_template\s*\(\s*{name}\s*\)\s*\{{(.*?)\}}", text, re.S)
    if not template:
        raise CharError(f"{path}: no lu_table_template ({name})")
    indices = dict(re.findall(r"(index_[12])\s*\(\s*\"([^\"]*)\"\s*\)", template[1]))
    try:
        return [[float(value) for value in indices[key].split(",")] for key in keys]
    except (KeyError, ValueError):
        raise CharError(f"{path}: {name} has no numeric {' and '.join(keys)}") from None


def kit_thresholds(path, text):
    found = {}
    for key in ("input_threshold_pct_rise", "output_threshold_pct_rise", "slew_lower_threshold_pct_rise",
                "slew_upper_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        match = re.search(rf"^\s*{key}\s*:\s*([0-9.]+)\s*;", text, re.M)
        if not match:
            raise CharError(f"{path}: no {key}")
        found[key] = float(match[1]) / 100
    delay = {found["input_threshold_pct_rise"], found["output_threshold_pct_rise"],
             found["input_threshold_pct_fall"], found["output_threshold_pct_fall"]}
    lower = {found["slew_lower_threshold_pct_rise"], found["slew_lower_threshold_pct_fall"]}
    upper = {found["slew_upper_threshold_pct_rise"], found["slew_upper_threshold_pct_fall"]}
    if len(delay) != 1 or len(lower) != 1 or len(upper) != 1:
        raise CharError(f"{path}: rise and fall thresholds differ, which the characteriser does not handle")
    return Thresholds(delay.pop(), lower.pop(), upper.pop())


def read_corner(limits, name, config=None):
    """A corner of the specification, or one that the configuration adds beside them."""
    try:
        table = run_study.corners(limits)
        added = run_study.corners(config) if config is not None else {}
    except run_study.RunError as error:
        raise CharError(str(error)) from None
    table = added | table
    if name not in table:
        raise CharError(f"unknown corner {name}; {limits} has {', '.join(table)}")
    corner = table[name]
    for key in ("process", "vdd", "temp"):
        if key not in corner:
            raise CharError(f"{limits}: corner {name} has no {key}")
    return corner


# schedules

def clock_levels(cell):
    """The clock's levels in evaluation and in precharge."""
    active = 1 if arc_table.kind_of(cell) == "n_stack" else 0
    return active, 1 - active


def related_pulses(arc, at, ramp, vdd, back_at=None):
    start = 0 if arc.edge == "rise" else 1
    pulses = {arc.related: decks.edge_pulse(start, at, ramp, vdd, back_at)}
    if arc.partner:
        pulses[arc.partner] = decks.edge_pulse(1 - start, at, ramp, vdd, back_at)
    return pulses


def side_pulses(cell, arc, state, vdd):
    """Pulses of every input but the related pin and its partner: levels, and the clock's set-up edge."""
    pulses = {}
    rest = 0 if arc_table.kind_of(cell) == "n_stack" else 1
    for pin, level in state.items():
        if arc.role == "data" and pin == cell["clock"]:
            pulses[pin] = decks.edge_pulse(1 - level, START, SETUP_RAMP, vdd)
        elif arc.late_sides and level != rest:
            pulses[pin] = decks.edge_pulse(rest, START, SETUP_RAMP, vdd)
        else:
            pulses[pin] = decks.level_pulse(level, vdd)
    return pulses


def schedule(cell, arc, state, ramp, windows, vdd):
    """Pulses and edges of one run: the related edge and, for clock and static arcs, the edge back."""
    pulses = side_pulses(cell, arc, state, vdd)
    back = arc_table.OPPOSITE
    if arc.role in ("clock", "static"):
        first_end = START + ramp + windows[0]
        stop = first_end + ramp + windows[1]
        pulses |= related_pulses(arc, START, ramp, vdd, back_at=first_end)
        edges = [Edge(START, ramp, arc.edge, arc.out_edge, first_end),
                 Edge(first_end, ramp, back[arc.edge], back[arc.out_edge], stop)]
        return pulses, edges
    at = START + SETUP_RAMP + SETTLE
    stop = at + ramp + windows[0]
    pulses |= related_pulses(arc, at, ramp, vdd)
    return pulses, [Edge(at, ramp, arc.edge, arc.out_edge, stop)]


def vectors(arc):
    return [f"v({arc.related.lower()})", f"v({arc.output.lower()})", *(f"i({source})" for source in SUPPLIES)]


def arc_run(cell, arc, state, name, slew, load, windows, corner, levels, answer=None):
    """One point's run; answer, the output's expected transition in seconds, sets the largest time step."""
    ramp = levels.ramp(slew * 1e-9)
    pulses, edges = schedule(cell, arc, state, ramp, windows, corner["vdd"])
    loads = {pin["name"]: 0.0 for pin in arc_table.outputs(cell)} | {arc.output: load * 1e-12}
    step = min(max((answer or ramp) / STEP_DIVISOR, SHORTEST_STEP), LONGEST_STEP)
    return decks.Run(name, pulses, loads, edges[-1].end, vectors(arc), step), edges


# pin charge

def idle_state(cell, pin, legal, pairs):
    """Levels of the other inputs while a pin's charge is taken: the clock low (precharge for an N stack,
    evaluation for a P block, whose precharge would fight a footless network) and the first allowed data
    state. For an N stack's pins and any clock pin, that state must also leave every output still."""
    clock_pin = cell.get("clock") if cell.get("precharge") else None
    names = [name for name in arc_table.inputs(cell) if name not in (pin, pairs.get(pin), clock_pin)]
    fixed = {clock_pin: 0} if clock_pin and pin != clock_pin else {}
    still = pin == clock_pin or arc_table.kind_of(cell) == "n_stack"
    for side in arc_table.side_states(names, ones_first=arc_table.kind_of(cell) == "p_block"):
        state = side | fixed
        low, high = state | both_levels(pin, pairs, 0), state | both_levels(pin, pairs, 1)
        if not (arc_table.allowed(low, legal, pairs) and arc_table.allowed(high, legal, pairs)):
            continue
        if not still or all(views.evaluate(output["tree"], low) == views.evaluate(output["tree"], high)
                            for output in arc_table.outputs(cell)):
            return state
    raise CharError(f"{cell['name']}: no allowed state in which the edges of {pin} move no output")


def both_levels(pin, pairs, level):
    levels = {pin: level}
    if pin in pairs:
        levels[pairs[pin]] = 1 - level
    return levels


def charge_run(cell, pin, state, pairs, slew, corner, levels):
    vdd, ramp = corner["vdd"], levels.ramp(slew * 1e-9)
    back_at = START + ramp + CAP_WINDOW
    pulses = {name: decks.level_pulse(level, vdd) for name, level in state.items()}
    pulses[pin] = decks.edge_pulse(0, START, ramp, vdd, back_at)
    if pin in pairs:
        pulses[pairs[pin]] = decks.edge_pulse(1, START, ramp, vdd, back_at)
    loads = {output["name"]: 0.0 for output in arc_table.outputs(cell)}
    stop = back_at + ramp + CAP_WINDOW
    return decks.Run(f"charge_{pin}", pulses, loads, stop, [f"v({pin.lower()})", f"i(v_{pin.lower()})"]), back_at


def pin_capacitance(waves, pin, back_at, stop, vdd):
    """Rise and fall capacitance in pF: the charge that the pin's source gives over each edge, over the swing."""
    rise = measure.charge(waves, [f"v_{pin}"], START, back_at)
    fall = -measure.charge(waves, [f"v_{pin}"], back_at, stop)
    if rise <= 0 or fall <= 0:
        raise MeasureError(f"{pin} takes no charge on one of its edges ({rise:.3g} C, {fall:.3g} C)")
    return {"rise": rise / vdd * 1e12, "fall": fall / vdd * 1e12}


# leakage

def leakage_states(cell, chosen, legal, pairs):
    """Three full input states (two for a one-input static cell): resting, evaluating with nothing to do, and
    evaluated."""
    names = arc_table.inputs(cell)
    if arc_table.kind_of(cell) == "static":
        return [state for state in arc_table.side_states(names) if arc_table.allowed(state, legal, pairs)][:3]
    clock_pin = cell["clock"]
    active, resting = clock_levels(cell)
    idle = idle_state(cell, clock_pin, legal, pairs)
    first = next(arc for arc in chosen if arc.role in ("clock", "data"))
    evaluated = dict(first.chosen)
    evaluated[first.related] = 1 if first.edge == "rise" else 0
    if first.partner:
        evaluated[first.partner] = 1 - evaluated[first.related]
    evaluated[clock_pin] = active
    states = [idle | {clock_pin: resting}, idle | {clock_pin: active}, evaluated]
    return [{name: state[name] for name in names} for state in states]


def leakage_run(cell, index, state, vdd):
    """A transient in one state, whose leakage is read at its end. An N stack settles into the state from
    precharge, since an operating point of a raw node held by its keeper can land between the keeper loop's
    two stable points. Other cells start from the state's operating point, as a floating node of a P block
    then sits at its leakage balance. Gear integration, because the trapezoidal rule rings in the source
    currents once the steps grow long."""
    pulses = {pin: decks.level_pulse(level, vdd) for pin, level in state.items()}
    if arc_table.kind_of(cell) == "n_stack":
        clock_pin, resting = cell["clock"], clock_levels(cell)[1]
        if state[clock_pin] != resting:
            pulses[clock_pin] = decks.edge_pulse(resting, START, SETUP_RAMP, vdd)
    currents = [f"i({source})" for source in (*SUPPLIES, *(f"v_{pin.lower()}" for pin in state))]
    return decks.Run(f"leak_{index}", pulses, {}, LEAK_SETTLE, currents, LEAK_STEP, "gear")


def settled_currents(waves):
    """Each source's current at the end of a leakage run, by source name."""
    return {name[2:-1]: float(values[-1]) for name, values in waves.items() if name.startswith("i(")}


def leakage_power(currents, state, vdd):
    """Watts that every source gives: both supplies, and each input held at the supply."""
    sources = [*SUPPLIES, *(f"v_{pin.lower()}" for pin, level in state.items() if level)]
    missing = [source for source in sources if source not in currents]
    if missing:
        raise MeasureError(f"no current of {', '.join(missing)}")
    return -vdd * sum(currents[source] for source in sources)


# probe and tables

def simulate(folder, text):
    folder = Path(folder)
    run_study.prepare(folder, Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    (folder / "run.sp").write_text(text)
    try:
        run_study.simulate(folder, Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    except run_study.RunError as error:
        raise CharError(str(error)) from None


def read_run(folder, run):
    return waveforms.read_waveforms(Path(folder) / f"{run.name}.txt", [name.lower() for name in run.vectors])


def measure_edges(waves, cell_arc, edges, load, vdd, levels):
    figures = []
    for edge in edges:
        delay, transition = measure.delay_and_transition(waves, cell_arc.related, cell_arc.output, edge, vdd, levels)
        spent = measure.energy(waves, SUPPLIES, edge, vdd, load * 1e-12 if edge.out_direction == "rise" else 0.0)
        figures.append({"out": edge.out_direction, "delay": delay * 1e9, "transition": transition * 1e9,
                        "energy": spent * 1e12})
    return figures


def probe(cell, cell_arcs, context):
    """Every candidate side state at the middle point, and each input's charge."""
    grid, corner, levels = context["grid"], context["corner"], context["levels"]
    slew, load = grid[0][3], grid[1][3]
    runs, plan = [], []
    for number, cell_arc in enumerate(cell_arcs):
        for index, state in enumerate(cell_arc.states):
            run, edges = arc_run(cell, cell_arc, state, f"probe_{number}_{index}", slew, load,
                                 (PROBE_WINDOW, PROBE_WINDOW), corner, levels)
            runs.append(run)
            plan.append((cell_arc, state, run, edges))
    charges = []
    for pin in arc_table.inputs(cell):
        state = idle_state(cell, pin, context["legal"], context["pairs"])
        run, back_at = charge_run(cell, pin, state, context["pairs"], grid[0][CAP_SLEW_INDEX], corner, levels)
        runs.append(run)
        charges.append((pin, run, back_at))
    folder = Path(context["folder"]) / "probe"
    simulate(folder, context["deck"](runs))
    return plan, charges, folder


def slowest(measured):
    """Of (state, figures) pairs, the one whose first edge has the longest delay; the first on a tie."""
    if not measured:
        raise CharError("no side state was measured")
    best = measured[0]
    for entry in measured[1:]:
        if entry[1][0]["delay"] > best[1][0]["delay"]:
            best = entry
    return best


def choose(plan, folder, context):
    """The slowest side state of each arc by the delay of its first edge at the middle point."""
    corner, levels, load = context["corner"], context["levels"], context["grid"][1][3]
    measured = {}
    for cell_arc, state, run, edges in plan:
        try:
            figures = measure_edges(read_run(folder, run), cell_arc, edges, load, corner["vdd"], levels)
        except MeasureError as error:
            raise CharError(f"{cell_arc.name} under {arc_table.when(state)}, probe: {error}") from None
        measured.setdefault(cell_arc, []).append((state, figures))
    for cell_arc, entries in measured.items():
        cell_arc.chosen, cell_arc.middle = slowest(entries)
    return list(measured)


def windows(cell_arc, load, middle_load):
    """Answer windows of a point's edges, scaled from the middle point's figures with a margin."""
    scale = max(WINDOW_SHARE, load / middle_load)
    return tuple(WINDOW_FLOOR + WINDOW_MARGIN * (edge["delay"] + edge["transition"]) * 1e-9 * scale
                 for edge in cell_arc.middle)


def answer(cell_arc, load, middle_load):
    """The output's expected transition in seconds, from the middle point's, for the run's time step."""
    fastest = min(edge["transition"] for edge in cell_arc.middle) * 1e-9
    return fastest * max(load / middle_load, ANSWER_FLOOR)


def tables(cell, chosen, context):
    """The 49 points of every arc at its chosen side state, then the leakage states."""
    (slews, loads), corner, levels = context["grid"][:2], context["corner"], context["levels"]
    runs, plan = [], []
    for number, cell_arc in enumerate(chosen):
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                run, edges = arc_run(cell, cell_arc, cell_arc.chosen, f"table_{number}_{i}_{j}", slew, load,
                                     windows(cell_arc, load, loads[3]), corner, levels,
                                     answer(cell_arc, load, loads[3]))
                runs.append(run)
                plan.append((cell_arc, i, j, run, edges))
    states = leakage_states(cell, chosen, context["legal"], context["pairs"])
    leaks = [leakage_run(cell, index, state, corner["vdd"]) for index, state in enumerate(states)]
    folder = Path(context["folder"]) / "tables"
    simulate(folder, context["deck"](runs + leaks))
    return plan, states, leaks, folder


def collect(plan, folder, context):
    """Tables per arc and output edge: delay, transition and energy, 7 by 7."""
    corner, levels, loads = context["corner"], context["levels"], context["grid"][1]
    found = {}
    for cell_arc, i, j, run, edges in plan:
        try:
            figures = measure_edges(read_run(folder, run), cell_arc, edges, loads[j], corner["vdd"], levels)
        except MeasureError as error:
            raise CharError(f"{cell_arc.name} at slew {i}, load {j}: {error}") from None
        entry = found.setdefault(id(cell_arc), {"arc": cell_arc, "edges": {}})
        for figure in figures:
            table = entry["edges"].setdefault(figure["out"], {key: [[None] * 7 for _ in range(7)]
                                                              for key in ("delay", "transition", "energy")})
            for key in ("delay", "transition", "energy"):
                table[key][i][j] = round(figure[key], 7)
    return list(found.values())


# the whole cell

def describe(entry):
    cell_arc = entry["arc"]
    return {"output": cell_arc.output, "related": cell_arc.related, "partner": cell_arc.partner,
            "edge": cell_arc.edge, "role": cell_arc.role, "sense": cell_arc.sense,
            "when": arc_table.when(cell_arc.chosen), "candidates": len(cell_arc.states),
            "tables": entry["edges"]}


def context_for(cell, corner, paths, folder):
    signoff = arc_table.read_signoff_cells(paths["config"]).get(cell["name"], {})
    legal_text, fixture = signoff.get("legal"), signoff.get("fixture", "")
    grid = kit_grid(Path(paths["pdk_root"]) / KIT_LIB.format(corner=corner["name"]))
    netlists = decks.read_netlists(paths["extracted"], [cell["name"], *decks.fixture_cells(fixture)])
    inputs, outputs = arc_table.inputs(cell), [pin["name"] for pin in arc_table.outputs(cell)]

    def deck(runs):
        return decks.deck(cell["name"], corner, netlists, fixture, inputs, outputs, runs, paths["pdk_root"])

    return {"grid": grid[:2], "levels": grid[2], "corner": corner, "legal": arc_table.legal_tree(legal_text),
            "legal_text": legal_text, "pairs": arc_table.partners(cell), "fixture": fixture, "deck": deck,
            "folder": folder}


def characterise(cell, corner, paths, folder, report=print):
    """Figures of one cell at one corner, as a dictionary ready for JSON."""
    context = context_for(cell, corner, paths, folder)
    cell_arcs = arc_table.cell_arcs(cell, context["legal_text"])
    started = clock.monotonic()
    plan, charges, probe_folder = probe(cell, cell_arcs, context)
    chosen = choose(plan, probe_folder, context)
    capacitance = {pin: pin_capacitance(read_run(probe_folder, run), pin, back_at, run.stop, corner["vdd"])
                   for pin, run, back_at in charges}
    report(f"{cell['name']} {corner['name']}: probe of {len(plan)} side states in "
           f"{clock.monotonic() - started:.1f} s")
    table_plan, states, leaks, table_folder = tables(cell, chosen, context)
    collected = collect(table_plan, table_folder, context)
    leakage = [{"when": arc_table.when(state), "power": 1e12 * leakage_power(
        settled_currents(read_run(table_folder, run)), state, corner["vdd"])} for state, run in zip(states, leaks)]
    report(f"{cell['name']} {corner['name']}: {len(chosen)} arcs, {len(table_plan)} points in "
           f"{clock.monotonic() - started:.1f} s")
    levels = context["levels"]
    return {"cell": cell["name"], "corner": corner["name"], "generator": "char/characterise.py",
            "thresholds": {"delay": levels.delay, "lower": levels.lower, "upper": levels.upper},
            "index_1": context["grid"][0], "index_2": context["grid"][1],
            "fixture": context["fixture"].strip(), "arcs": [describe(entry) for entry in collected],
            "capacitance": capacitance, "leakage": leakage}


def add_input_options(parser):
    """The description, configuration, limits and extracted netlists that every simulation of a cell reads."""
    parser.add_argument("--description", type=Path, default=ROOT / "char" / "cells.toml")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "zgs.toml")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "zgs.limits.toml")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")


def input_paths(args):
    return {"config": args.config, "extracted": args.extracted, "pdk_root": os.environ.get("PDK_ROOT", "/opt/pdk")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "char", help="writes OUT/CORNER/CELL.json")
    parser.add_argument("--work", type=Path, help="run folder (default: OUT/CORNER/CELL)")
    add_input_options(parser)
    args = parser.parse_args(argv)
    paths = input_paths(args)
    try:
        cells = views.read_description(args.description)
        if args.cell not in cells:
            raise CharError(f"{args.description} describes no cell {args.cell}")
        corner = read_corner(args.limits, args.corner, args.config)
        folder = (args.work or args.out / args.corner / args.cell).resolve()
        figures = characterise(cells[args.cell], corner, paths, folder,
                               report=lambda line: print(line, file=sys.stderr))
    except (CharError, arc_table.ArcError, decks.DeckError, MeasureError, views.ViewsError) as error:
        print(f"characterise.py: {args.cell} {args.corner}: {error}", file=sys.stderr)
        return 1
    target = args.out / args.corner / f"{args.cell}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(figures, indent=1) + "\n")
    print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
