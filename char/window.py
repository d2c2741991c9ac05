#!/usr/bin/env python3
"""Input window of the dynamic cells: how late a data input may leave its evaluating level around the edge that
starts evaluation, and how soon after the edge that ends it the next value may arrive.

For each data input, its edge is set at a distance (lag) from a clock edge, and a search of bounded length
finds where the cell stops working: where a raw node that must keep its level is falsely discharged (a setup,
or a hold to the end of evaluation), or where one that must fall is left short of its level (a hold to the
start). One ngspice process per cell and corner holds the deck in pipe mode while the search steers it.
"""

import argparse
import json
import math
import os
import subprocess
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import arcs as arc_table  # noqa: E402
import characterise  # noqa: E402
import deck as decks  # noqa: E402
import keepers  # noqa: E402
import run_study  # noqa: E402
import views  # noqa: E402
import waveforms  # noqa: E402
import window_views  # noqa: E402
from waveforms import MeasureError  # noqa: E402

# A node works when it ends within this share of the swing of its level, and a restored output that must
# keep its level never leaves it by more than this share.
MARGIN = 0.1
# A P block's output has no restorer and rises by charge sharing in normal use (about 0.1 V at tt), and its
# stage-3 reader turns on near 0.4 V, so it may rise to a quarter of the swing, about 100 mV short of that.
P_MARGIN = 0.25

# search over the lag, data edge's delay point less the clock edge's, in seconds: a bracket that grows with
# the ramps, narrowed by false position until it is TOLERANCE wide, in at most MAX_TRIALS runs
SPAN_FLOOR = 0.3e-9
SPAN_PER_RAMP = 0.75
TOLERANCE = 1e-12
MAX_TRIALS = 24
WIDENINGS = 3
MAX_STEP = 20e-12
# ngspice's step control ignores a charge error below chgtol, 10 fC by default, which is of the order of a raw
# node's whole charge, so MAX_STEP alone would set the step through the discharge that a knee depends on. With
# these tolerances the step follows the discharge, and halving MAX_STEP moves a knee at the first point by
# 0.5 ps at most in the constraints tried, and a hold to the end of evaluation of 1.7 ns by 2 ps.
CHARGE_TOLERANCE = 1e-17
TRUNCATION_TOLERANCE = 1
LEAD_IN = 0.3e-9          # from the start of a run to the earliest edge
SETTLE = 0.6e-9           # from the last edge to the end of a run
SETUP_RAMP = 50e-12       # the clock edge that only starts evaluation before a hold to its end
EVALUATE = 1.5e-9         # from that edge to the earliest data edge; the slowest raw node falls in about 1 ns at ss
# A constraint is written this much on the safe side of the working lag that the search found, and rounded
# outward to ROUNDING, so that a run at the written value works.
GUARD = 1e-12
ROUNDING = 0.1e-12

# data slews (constrained pin) and clock slews (related pin) in ns: a 2 by 2 table on the kit's
# constraint index
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
INDEX_POINTS = (0, 1)

# answer lines that ngspice may print per command before its marker; a longer answer is a fault
MAX_LINES = 20000


class WindowError(Exception):
    pass


class EndFails(WindowError):
    """The cell fails at the good end of the searched lags, or works at the other."""


class WorksThroughout(EndFails):
    """The cell works even at the bad end of the searched lags."""


@dataclass(eq=False)
class Window:
    """One constraint of a data input against the clock, and the side states that it is judged under."""
    pin: str
    partner: str | None
    clock: str
    timing_type: str          # setup_rising, hold_rising, setup_falling or hold_falling
    edge: str                 # the data pin's edge: rise or fall
    clock_edge: str
    outcome: str              # keeps: sensitive outputs keep their precharge level; evaluates: they evaluate;
                              # stays: they evaluate and keep that level until the clock ends evaluation
    later_is_better: bool
    states: list = field(default_factory=list)    # (side state, sensitive outputs)

    @property
    def name(self):
        return f"{self.timing_type}/{self.clock}-{self.pin}/{self.edge}"


# the constraints of a cell

def evaluating_edges(cell_arcs):
    """The data arcs of a cell by related pin: its edge during evaluation, its partner and its side states."""
    found = {}
    for cell_arc in cell_arcs:
        if cell_arc.role != "data":
            continue
        entry = found.setdefault(cell_arc.related, {"edge": cell_arc.edge, "partner": cell_arc.partner,
                                                     "states": []})
        if entry["edge"] != cell_arc.edge:
            raise WindowError(f"{cell_arc.related} evaluates on both edges")
        for state in cell_arc.states:
            if state not in entry["states"]:
                entry["states"].append(state)
    return found


def sensitive_outputs(cell, pin, partner, edge, state):
    """Outputs that the pin's evaluating edge moves from their precharge level in this side state."""
    before, after = dict(state), dict(state)
    before[pin], after[pin] = (0, 1) if edge == "rise" else (1, 0)
    if partner:
        before[partner], after[partner] = 1 - before[pin], 1 - after[pin]
    return [output["name"] for output in arc_table.outputs(cell)
            if views.evaluate(output["tree"], before) != views.evaluate(output["tree"], after)]


def keeping_outputs(cell, window, state):
    """Outputs that stay at their precharge level while the pin is at its evaluating level in this state."""
    values = dict(state)
    values[window.pin] = 1 if window.edge == "fall" else 0
    if window.partner:
        values[window.partner] = 1 - values[window.pin]
    return [output["name"] for output in arc_table.outputs(cell) if views.evaluate(output["tree"], values) == 1]


def cell_windows(cell, cell_arcs):
    """The constraints of each data input of an N stack or a headed P block; none for other cells. An input that
    the description holds to the end of evaluation gets a hold to CK's fall on the edge that leaves its
    evaluating level, in place of a hold to CK's rise."""
    if not window_views.has_window(cell):
        return []
    kind = arc_table.kind_of(cell)
    windows = []
    for pin, entry in evaluating_edges(cell_arcs).items():
        back = arc_table.OPPOSITE[entry["edge"]]
        states = [(state, sensitive_outputs(cell, pin, entry["partner"], entry["edge"], state))
                  for state in entry["states"]]
        if kind == "n_stack" and pin in cell.get("hold_to_end", []):
            plan = [("setup_rising", back, "rise", "keeps", False), ("hold_falling", back, "fall", "stays", True),
                    ("hold_falling", entry["edge"], "fall", "keeps", True)]
        elif kind == "n_stack":
            plan = [("setup_rising", back, "rise", "keeps", False), ("hold_rising", back, "rise", "evaluates", True),
                    ("hold_falling", entry["edge"], "fall", "keeps", True)]
        else:
            plan = [("setup_falling", back, "fall", "keeps", False), ("hold_falling", back, "fall", "evaluates", True)]
        for timing_type, edge, clock_edge, outcome, later in plan:
            windows.append(Window(pin, entry["partner"], cell["clock"], timing_type, edge, clock_edge, outcome,
                                  later, states))
    return windows


# one trial

@dataclass
class Schedule:
    pulses: dict
    clock_middle: float
    first_edge: float
    stop: float


def span(ramps):
    return SPAN_FLOOR + SPAN_PER_RAMP * sum(ramps)


def trial_schedule(cell, window, state, lag, ramps, vdd, width=None):
    """Sources of one trial: the side levels, the clock edge at the middle of the run and the data edge at lag
    from it, which may reach width either side. A hold to the end of evaluation starts evaluation with a short
    clock edge at least EVALUATE before the earliest data edge, so that every raw node has settled by then
    whatever the width."""
    data_ramp, clock_ramp = ramps
    to_the_end = window.timing_type == "hold_falling" and arc_table.kind_of(cell) == "n_stack"
    reach = max(width or span(ramps), abs(lag))
    middle = LEAD_IN + (EVALUATE if to_the_end else 0) + reach + data_ramp + clock_ramp
    clock_at = middle - clock_ramp / 2
    data_at = middle + lag - data_ramp / 2
    pulses = {name: decks.level_pulse(level, vdd) for name, level in state.items()
              if name not in (window.clock, window.pin, window.partner)}
    if to_the_end:
        pulses[window.clock] = decks.edge_pulse(0, LEAD_IN / 4, SETUP_RAMP, vdd, back_at=clock_at,
                                                back_ramp=clock_ramp)
    else:
        pulses[window.clock] = decks.edge_pulse(0 if window.clock_edge == "rise" else 1, clock_at, clock_ramp, vdd)
    start = 0 if window.edge == "rise" else 1
    pulses[window.pin] = decks.edge_pulse(start, data_at, data_ramp, vdd)
    if window.partner:
        pulses[window.partner] = decks.edge_pulse(1 - start, data_at, data_ramp, vdd)
    stop = max(clock_at + clock_ramp, data_at + data_ramp) + SETTLE
    return Schedule(pulses, middle, min(clock_at, data_at), stop)


def judged_nodes(cell, fixture, outputs):
    """Each sensitive output and the net that restores it, or None for a P block's output."""
    restored = {node: nets[0] for node, nets in keepers.read_fixture(fixture, cell["name"])[0].items()}
    nodes = []
    for output in outputs:
        if arc_table.kind_of(cell) == "n_stack" and output not in restored:
            raise WindowError(f"{cell['name']}: the fixture restores no {output}")
        nodes.append((output, restored.get(output)))
    return nodes


def column(waves, name):
    if name not in waves:
        raise WindowError(f"no waveform {name}")
    return waves[name]


def stays_excess(waves, nodes, keeping, schedule, vdd):
    """For a hold to the end of evaluation of an input that left its level: each evaluated output's restorer,
    once within the margin of VDD, stays there until the clock's edge, and no other raw node's restorer
    leaves ground by more than the margin before it."""
    time = column(waves, "time")
    before = (time >= schedule.first_edge) & (time <= schedule.clock_middle)
    found = []
    for _, restorer in nodes:
        level = column(waves, f"v({restorer.lower()})") / vdd
        reached = np.nonzero(before & (level >= 1.0 - MARGIN))[0]
        if len(reached) == 0:
            found.append(1.0)
            continue
        held = before & (time >= time[reached[0]])
        found.append(float((1.0 - level[held]).max()) - MARGIN)
    for _, restorer in keeping:
        found.append(float(column(waves, f"v({restorer.lower()})")[before].max() / vdd) - MARGIN)
    return max(found)


def excess(waves, nodes, outcome, kind, first_edge, vdd):
    """How far, as a share of the swing, the worst sensitive output goes beyond its margin in the failing
    direction: above zero it fails, at or below zero it works. It is continuous in the lag, which the search
    needs, and one-sided, since a node that the data edge's coupling pushes past its rail has not failed. A raw
    node that must evaluate has to come within the margin of ground, and its restored output to end high."""
    after = column(waves, "time") >= first_edge
    stack = kind == "n_stack"                # a raw node's restorer rests low, and so does a P block's output
    found = []
    for output, restorer in nodes:
        raw = column(waves, f"v({output.lower()})") / vdd
        if outcome == "keeps" and restorer:
            found.append(float(column(waves, f"v({restorer.lower()})")[after].max() / vdd))
        elif outcome == "keeps":
            found.append(float(raw[after].max()))
        elif stack:
            # reached its level once: a later bump from a partner's inner node is charge sharing, which the
            # droop bench judges
            found.append(float(raw[after].min()))
            found.append(float(1.0 - column(waves, f"v({restorer.lower()})")[-1] / vdd))
        else:
            found.append(float(1.0 - raw[-1]))
    if not found:
        raise WindowError("no output is sensitive to the edge")
    return max(found) - (P_MARGIN if outcome == "keeps" and not stack else MARGIN)


# the ngspice session

class Session:
    """ngspice in pipe mode on one deck: commands go in, and each answer is read up to a marker line."""

    def __init__(self, folder, text, pdk_root):
        self.folder, self.count = Path(folder), 0
        run_study.prepare(self.folder, pdk_root)
        (self.folder / "run.sp").write_text(text)
        environment = os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": str(pdk_root), "OMP_NUM_THREADS": "1"}
        self.log = (self.folder / "run.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        # time with 15 digits, because the steps just after a breakpoint are finer than the default 9 resolve
        self.send(["set wr_singlescale", "set wr_vecnames", "set numdgt=15", "option method=gear",
                   f"option chgtol={CHARGE_TOLERANCE:g}", f"option trtol={TRUNCATION_TOLERANCE:g}"])

    def send(self, commands):
        self.count += 1
        marker = f"zgs-window-{self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise WindowError(f"ngspice in {self.folder} has stopped") from None
        answer = []
        for _ in range(MAX_LINES):
            line = self.process.stdout.readline()
            if not line:
                raise WindowError(f"ngspice in {self.folder} stopped before answering: {''.join(answer[-3:])}")
            if line.strip() == marker:
                break
            answer.append(line)
        else:
            raise WindowError(f"ngspice in {self.folder} wrote more than {MAX_LINES} lines for one command")
        self.log.write("".join(answer))
        failures = [line.strip() for line in answer if run_study.FAILURE.search(line)]
        if failures:
            raise WindowError(f"ngspice in {self.folder}: {failures[0]}")

    def close(self):
        if self.process.poll() is None:
            self.process.communicate("quit\n")
        self.log.close()


def simulate(session, schedule, outputs, restorers, name, step):
    vectors = [f"v({net.lower()})" for net in [*outputs, *restorers]]
    run = decks.Run(name, schedule.pulses, {}, schedule.stop, vectors, step)
    path = session.folder / f"{name}.txt"
    path.unlink(missing_ok=True)
    session.send(decks.run_commands(run))
    return waveforms.read_waveforms(path, vectors)


# the search

def knee(trial, later_is_better, width, tolerance=TOLERANCE, limit=MAX_TRIALS):
    """The working lag nearest the failing side, within tolerance. trial(lag) gives the excess (above zero,
    the cell fails), which must be at or below zero at the good end of [-width, width] and above it at the
    other. False position with the Illinois halving, and a plain halving where it would creep along one end."""
    good, bad = (width, -width) if later_is_better else (-width, width)
    good_excess, bad_excess = trial(good), trial(bad)
    if good_excess > 0:
        raise EndFails(f"the cell fails even at a lag of {good * 1e12:+.0f} ps")
    if bad_excess <= 0:
        raise WorksThroughout(f"the cell still works at a lag of {bad * 1e12:+.0f} ps, so there is no knee within it")
    side = None
    for _ in range(limit - 2):
        if abs(good - bad) <= tolerance:
            return good
        lag = good + (bad - good) * (-good_excess) / (bad_excess - good_excess)
        if not 0.1 <= (lag - good) / (bad - good) <= 0.9:
            lag = (good + bad) / 2
        value = trial(lag)
        if value > 0:
            bad, bad_excess = lag, value
            good_excess = good_excess / 2 if side == "bad" else good_excess
            side = "bad"
        else:
            good, good_excess = lag, value
            bad_excess = bad_excess / 2 if side == "good" else bad_excess
            side = "good"
    if abs(good - bad) <= tolerance:
        return good
    raise WindowError(f"no knee within {tolerance * 1e12:.1f} ps after {limit} runs")


def widening_knee(trial, later_is_better, width, widenings=WIDENINGS):
    """The knee within width, or within twice as much where an end does not bracket it, a fixed number of
    times; the schedule's lead-in grows with it."""
    for attempt in range(widenings + 1):
        try:
            return knee(lambda lag: trial(lag, width), later_is_better, width)
        except EndFails:
            if attempt == widenings:
                raise
            width *= 2
    raise WindowError("no width was tried")


def constraint_value(window, lag):
    """Liberty's value in seconds, GUARD on the safe side and rounded outward: a setup counts before the clock
    edge, a hold after it, so a larger value is safer for both."""
    value = (-lag if window.timing_type.startswith("setup") else lag) + GUARD
    return math.ceil(round(value / ROUNDING, 6)) * ROUNDING


def worst(values):
    """The largest constraint of (value, state) pairs: the first on a tie."""
    if not values:
        raise WindowError("no side state binds the constraint")
    best = values[0]
    for entry in values[1:]:
        if entry[0] > best[0]:
            best = entry
    return best


def trial_excess(session, cell, window, state, outputs, lag, ramps, context, width=None, name="trial",
                 step=MAX_STEP):
    """One run with the data edge at lag and a largest time step of step, judged as the window asks."""
    vdd, kind = context["corner"]["vdd"], arc_table.kind_of(cell)
    nodes = judged_nodes(cell, context["fixture"], outputs)
    keeping = judged_nodes(cell, context["fixture"], keeping_outputs(cell, window, state)) \
        if window.outcome == "stays" else []
    restorers = [restorer for _, restorer in nodes + keeping if restorer]
    schedule = trial_schedule(cell, window, state, lag, ramps, vdd, width)
    waves = simulate(session, schedule, [*outputs, *(output for output, _ in keeping)], restorers, name, step)
    if window.outcome == "stays":
        return stays_excess(waves, nodes, keeping, schedule, vdd)
    return excess(waves, nodes, window.outcome, kind, schedule.first_edge, vdd)


def measure_window(session, cell, window, states, ramps, context, step=MAX_STEP):
    """The window's constraint at one pair of slews, worst over the given side states."""
    found = []
    for state, outputs in states:
        def trial(lag, width, state=state, outputs=outputs):
            return trial_excess(session, cell, window, state, outputs, lag, ramps, context, width, step=step)

        try:
            lag = widening_knee(trial, window.later_is_better, span(ramps))
        except WorksThroughout as error:
            # a hold to the end of evaluation binds only in the states where leaving early does harm
            if window.outcome == "stays":
                continue
            raise WorksThroughout(f"{window.name} under {arc_table.when(state)}: {error}") from None
        except (WindowError, MeasureError) as error:
            kind = EndFails if isinstance(error, EndFails) else WindowError
            raise kind(f"{window.name} under {arc_table.when(state)}: {error}") from None
        found.append((constraint_value(window, lag), (state, outputs)))
    return worst(found)


def window_table(session, cell, window, index, context):
    """The table over data slew (rows) and clock slew (columns). Every side state is searched at the first
    point, and the worst of them at the others, which keeps the run short. A hold to the end of evaluation
    searches every state at every point, since a state that binds at one point may not bind at another."""
    levels, values, chosen = context["levels"], [], None
    for data_slew in index:
        row = []
        for clock_slew in index:
            ramps = (levels.ramp(data_slew * 1e-9), levels.ramp(clock_slew * 1e-9))
            states = [chosen] if chosen and window.outcome != "stays" else window.states
            value, chosen = measure_window(session, cell, window, states, ramps, context)
            row.append(round(value * 1e9, 5))
        values.append(row)
    return values, chosen[0]


# the whole cell

def constraint_index(path):
    """The kit's constraint index values in ns, at the chosen points."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise WindowError(f"{path}: {error.strerror}") from None
    values = characterise.template_indices(path, text, CONSTRAINT_TEMPLATE, ("index_1",))[0]
    return [values[point] for point in INDEX_POINTS]


def characterise_windows(cell, corner, paths, folder, report=print):
    context = characterise.context_for(cell, corner, paths, folder)
    signoff = arc_table.read_signoff_cells(paths["config"]).get(cell["name"], {})
    windows = cell_windows(cell, arc_table.cell_arcs(cell, signoff.get("legal")))
    index = constraint_index(Path(paths["pdk_root"]) / characterise.KIT_LIB.format(corner=corner["name"]))
    started, entries = clock.monotonic(), []
    session = Session(Path(folder) / "window", context["deck"](None), paths["pdk_root"]) if windows else None
    try:
        for window in windows:
            values, state = window_table(session, cell, window, index, context)
            entries.append({"pin": window.pin, "partner": window.partner, "related": window.clock,
                            "timing_type": window.timing_type, "edge": window.edge, "outcome": window.outcome,
                            "values": values, "when": arc_table.when(state), "states": len(window.states)})
            report(f"{cell['name']} {corner['name']}: {window.name} {values} ({clock.monotonic() - started:.1f} s)")
    finally:
        if session:
            session.close()
    return {"cell": cell["name"], "corner": corner["name"], "generator": "char/window.py",
            "margin": MARGIN, "template": CONSTRAINT_TEMPLATE, "index_1": index, "index_2": index,
            "windows": entries}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "char",
                        help="writes OUT/CORNER/CELL.window.json")
    parser.add_argument("--work", type=Path, help="run folder (default: OUT/CORNER/CELL)")
    characterise.add_input_options(parser)
    args = parser.parse_args(argv)
    paths = characterise.input_paths(args)
    try:
        cells = views.read_description(args.description)
        if args.cell not in cells:
            raise WindowError(f"{args.description} describes no cell {args.cell}")
        corner = characterise.read_corner(args.limits, args.corner, args.config)
        folder = (args.work or args.out / args.corner / args.cell).resolve()
        figures = characterise_windows(cells[args.cell], corner, paths, folder,
                                       report=lambda line: print(line, file=sys.stderr))
    except (WindowError, characterise.CharError, arc_table.ArcError, decks.DeckError, MeasureError,
            views.ViewsError, OSError) as error:
        print(f"window.py: {args.cell} {args.corner}: {error}", file=sys.stderr)
        return 1
    target = args.out / args.corner / f"{args.cell}.window.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(figures, indent=1) + "\n")
    print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
