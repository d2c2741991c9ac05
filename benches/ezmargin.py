"""CK/CKB skew that the footless P blocks tolerate at their rated clock, less the skew of zgs_ckdrv_4.

Two bit pairs of stage 1 drive zgs_ezmodl_gg4_1 and zgs_ezmodl_gp4_1, each read by a stage-3 domino gate,
and ideal clocks with the driver's slowest edge run a fixed sequence with CKB shifted from the inverse of
CK. A fixed number of bisection steps in each direction finds the largest skew at which every cycle is
still right, and the margin is the smaller of the two less the driver's own skew.
"""

import concurrent.futures
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import droop  # noqa: E402
import keepers  # noqa: E402
import run_study  # noqa: E402
import skew  # noqa: E402
import views  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasureError  # noqa: E402

# rated clock of the EZMODL cells; at 2000 ps the ripple paths miss the slow corner even at zero skew
RATED_PERIOD_PS = 3000
RATED_DUTY = 0.5

DRIVER_DECK = ROOT / "benches" / "ckdrv_skew.sp"
TRAN_FILE = "ezmargin_tran.txt"
SWEEP_STEM = "ezmargin_threshold"
REPORT_FILE = "ezmargin_steps.txt"

GEN, PROP = "zgs_modl_gen2_1", "zgs_modl_prop2_1"
GG, GP = "zgs_ezmodl_gg4_1", "zgs_ezmodl_gp4_1"
READER = "zgs_domino_ao21_1"
WIRE_FF = droop.WIRE_FF

# Cycle k runs from START + k T: CK low for the first part, then high to the end. Data inputs change in
# the middle of the low phase. START leaves room for the first CKB fall at the earliest skew searched.
START_PS = 500
STOP_AFTER_PS = 200
INPUT_RAMP_PS = droop.RAMP
EDGE_TOLERANCE_PS = 1.0
STEPS = 8

LOGIC = droop.LOGIC
# levels at which an edge of the driver is sampled, as shares of the supply
EDGE_LEVELS = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)

# (A, B) of each cycle, bits 3 to 0. Pair 3:2 feeds EG3_N and EP3_N, pair 1:0 EG1_N and EP1_N.
# A pair generates (G), propagates (P) or neither (K). Each cycle in which a P output is high is
# followed by one in which it is low.
SEQUENCE = [
    (0b0000, 0b0000),  # K K
    (0b1000, 0b1000),  # G K: GG3 from EG3
    (0b1101, 0b0000),  # P K: EP3 alone
    (0b0011, 0b1101),  # P G: GG3 from EP3 EG1, EG1 by ripple
    (0b0010, 0b0010),  # K G: EG1 alone
    (0b1001, 0b0110),  # P P: GP3
    (0b1100, 0b0000),  # P K
    (0b0110, 0b1101),  # G P: GG3 from EG3 by ripple
    (0b0001, 0b0110),  # K P
    (0b0110, 0b1001),  # P P: GP3
    (0b0000, 0b0000),  # K K
    (0b1010, 0b1010),  # G G: GG3 from EG3, with EG1 high as well
    (0b0101, 0b0101),  # K K with both G0_N low
]


# the harness

# stage 1 by bit pair, with the pair's lowest bit; the P blocks and readers with their nets
STAGE_ONE = [("gen10", GEN, 0), ("prop10", PROP, 0), ("gen32", GEN, 2), ("prop32", PROP, 2)]
LATER_STAGES = [
    ("gg", GG, {"EG3_N": "gen32_EG1_N", "EP3_N": "prop32_EP1_N", "EG1_N": "gen10_EG1_N", "CKB": "CKB", "GG3": "gg_GG3"}),
    ("gp", GP, {"EP3_N": "prop32_EP1_N", "EP1_N": "prop10_EP1_N", "CKB": "CKB", "GP3": "gp_GP3"}),
    ("rgg", READER, {"A": "gg_GG3", "B": "VSS", "C": "VSS", "CK": "CK", "F1_N": "rgg_F1_N"}),
    ("rgp", READER, {"A": "gp_GP3", "B": "VSS", "C": "VSS", "CK": "CK", "F1_N": "rgp_F1_N"}),
]


def stage_one_net(prefix, low, pin):
    """The slice's net of a bit-pair pin: A0 of pair 3:2 is A2, B1_N is B3_N."""
    found = re.fullmatch(r"([AB])([01])(_N)?", pin)
    if found:
        return f"{found[1]}{low + int(found[2])}{found[3] or ''}"
    return pin if pin == "CK" else f"{prefix}_{pin}"


def harness(cells, choose=keepers.keeper):
    """Each instance with its description and nets, in an order in which every input is known before it is read,
    and the keeper inverter of each raw node as choose(cell, pin) names it. The P outputs carry none."""
    placed = []
    for prefix, name, nets in STAGE_ONE + LATER_STAGES:
        if name not in cells:
            raise MeasureError(f"no description of {name}")
        cell = cells[name]
        if isinstance(nets, int):
            nets = {pin["name"]: stage_one_net(prefix, nets, pin["name"]) for pin in cell["pins"]}
        missing = [pin["name"] for pin in cell["pins"] if pin["name"] not in nets]
        if missing:
            raise MeasureError(f"{prefix}: {name} has pins {', '.join(missing)} that the harness does not connect")
        raw = {} if name in (GG, GP) else {pin["name"]: choose(name, pin["name"]) for pin in droop.outputs(cell)}
        placed.append({"prefix": prefix, "cell": cell, "nets": nets, "keepers": raw})
    return placed


def node_keepers(placed):
    """{raw node: keeper inverter}, by the node's net in the harness."""
    return {entry["nets"][pin]: variant for entry in placed for pin, variant in entry["keepers"].items()}


def variants(placed):
    """The keeper inverters of the harness, in the order of keepers.VARIANTS."""
    return keepers.in_order(node_keepers(placed).values())


def outputs_of(placed, names):
    return [entry["nets"][pin["name"]] for entry in placed if entry["cell"]["name"] in names
            for pin in droop.outputs(entry["cell"])]


def input_nets():
    return [f"{rail}{bit}{suffix}" for bit in range(4) for rail in "AB" for suffix in ("", "_N")]


def dual_rail(a, b, bits):
    """The level of every rail of words A and B over their lowest bits: A0, A0_N, B0, B0_N and so on."""
    levels = {}
    for bit in range(bits):
        for rail, word in (("A", a), ("B", b)):
            levels[f"{rail}{bit}"] = (word >> bit) & 1
            levels[f"{rail}{bit}_N"] = 1 - ((word >> bit) & 1)
    return levels


def input_levels(cycle):
    return dual_rail(*SEQUENCE[cycle], 4)


def evaluations(placed, inputs, restored=lambda entry, node: None):
    """Value of every net at the end of each evaluation, from the cells' functions, for the input levels
    of each cycle in turn. restored(entry, node) names the keeper inverter's output on an output node, if
    the harness reads it."""
    found = []
    for levels in inputs:
        values = levels | {"CK": 1, "CKB": 0, "VSS": 0}
        for entry in placed:
            pins = {pin: values[net] for pin, net in entry["nets"].items() if net in values}
            for pin in droop.outputs(entry["cell"]):
                node = entry["nets"][pin["name"]]
                values[node] = views.evaluate(pin["tree"], pins)
                out = restored(entry, node)
                if out is not None:
                    values[out] = 1 - values[node]
        found.append(values)
    return found


def expected(placed):
    """Value of every output net at the end of each cycle's evaluation, from the cells' functions."""
    return evaluations(placed, [input_levels(cycle) for cycle in range(len(SEQUENCE))])


def probes(placed):
    nets = ["CK", "CKB"] + input_nets() + [entry["nets"][pin["name"]] for entry in placed for pin in droop.outputs(entry["cell"])]
    return [droop.probe(net) for net in nets]


# timing

def clock_edges(skew_ps=0.0):
    """50% times in ps of each cycle's CK rise, CK fall, CKB fall and CKB rise."""
    low = (1 - RATED_DUTY) * RATED_PERIOD_PS
    edges = []
    for cycle in range(len(SEQUENCE)):
        rise, fall = START_PS + cycle * RATED_PERIOD_PS + low, START_PS + (cycle + 1) * RATED_PERIOD_PS
        edges.append((rise, fall, rise + skew_ps, fall + skew_ps))
    return edges


def input_change(cycle):
    return START_PS + cycle * RATED_PERIOD_PS + (1 - RATED_DUTY) * RATED_PERIOD_PS / 2


def stop_time():
    return START_PS + len(SEQUENCE) * RATED_PERIOD_PS + RATED_PERIOD_PS / 2 + STOP_AFTER_PS


def edge_points(time, values, vdd, direction, start, stop, name):
    """(ps from the 50% point, share of the supply) of one edge at EDGE_LEVELS; a fall is read as a rise of its mirror."""
    wave = np.asarray(values) if direction == "rise" else vdd - np.asarray(values)
    middle = waveforms.crossing(time, wave, 0.5 * vdd, "rise", start, stop, name)
    points = []
    for level in EDGE_LEVELS:
        if level < 0.5:
            moment = waveforms.crossing(time, wave, level * vdd, "rise", start, middle, f"{name} ({direction})", last=True)
        elif level > 0.5:
            moment = waveforms.crossing(time, wave, level * vdd, "rise", middle, stop, f"{name} ({direction})")
        else:
            moment = middle
        points.append(((moment - middle) * 1e12, level))
    return points


def slew(points):
    table = {level: offset for offset, level in points}
    return table[0.8] - table[0.2]


def slowest_edge(waves, vdd):
    """Name, 20-80% time in ps and shape of the slowest of the driver's four output edges."""
    time = waves["time"]
    half, begin, end = 0.5 * vdd, time[0], time[-1]
    clk_rise = waveforms.crossing(time, waves["v(clk)"], half, "rise", begin, end, "CLK")
    clk_fall = waveforms.crossing(time, waves["v(clk)"], half, "fall", clk_rise, end, "CLK")
    edges = {
        "CK rise": edge_points(time, waves["v(ck)"], vdd, "rise", begin, clk_fall, "CK"),
        "CKB fall": edge_points(time, waves["v(ckb)"], vdd, "fall", begin, clk_fall, "CKB"),
        "CK fall": edge_points(time, waves["v(ck)"], vdd, "fall", clk_rise, end, "CK"),
        "CKB rise": edge_points(time, waves["v(ckb)"], vdd, "rise", clk_rise, end, "CKB"),
    }
    name = max(edges, key=lambda key: slew(edges[key]))
    return name, slew(edges[name]), extend(edges[name])


def extend(points):
    """The edge carried on straight from its outer samples to 0 and to the full supply."""
    (t0, f0), (t1, f1) = points[0], points[1]
    (s0, g0), (s1, g1) = points[-2], points[-1]
    return [(t0 - (t1 - t0) * f0 / (f1 - f0), 0.0), *points, (s1 + (s1 - s0) * (1 - g1) / (g1 - g0), 1.0)]


# the deck

def level_text(share):
    if share <= 0:
        return "0"
    if share >= 1:
        return "{vdd}"
    return f"{{{share:.4f}*vdd}}"


def pwl(points):
    words = [f"{moment:.3f}p {level}" for moment, level in points]
    rows = [" ".join(words[i:i + 8]) for i in range(0, len(words), 8)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def clock_pwl(centres, shape, first_high):
    """An ideal clock that starts high or low and takes the given shape at each 50% time in the list."""
    points, high = [(0.0, level_text(1 if first_high else 0))], first_high
    for centre in centres:
        for offset, share in shape:
            points.append((centre + offset, level_text(1 - share if high else share)))
        high = not high
    return pwl(points)


def input_pwl(net):
    points, level = [(0.0, level_text(input_levels(0)[net]))], input_levels(0)[net]
    for cycle in range(1, len(SEQUENCE)):
        new = input_levels(cycle)[net]
        if new != level:
            at = input_change(cycle)
            points += [(at, level_text(level)), (at + INPUT_RAMP_PS, level_text(new))]
            level = new
    return pwl(points)


def deck_text(placed, shape, skew_ps):
    edges = clock_edges(skew_ps)
    ck = [moment for rise, fall, _, _ in edges for moment in (rise, fall)]
    ckb = [moment for _, _, ckb_fall, ckb_rise in edges for moment in (ckb_fall, ckb_rise)]
    lines = [
        f"zgs ezmargin: footless P blocks with CKB shifted by {skew_ps:+.5f} ps",
        f"* CKB is CK inverted and shifted by {skew_ps:+.5f} ps (positive: CKB late)",
        "",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        "",
        "* ideal clocks with the driver's slowest edge",
        f"Vck CK 0 {clock_pwl(ck, shape, False)}",
        f"Vckb CKB 0 {clock_pwl(ckb, shape, True)}",
    ]
    for entry in placed:
        cell, prefix, nets = entry["cell"], entry["prefix"], entry["nets"]
        lines += ["", f"* {prefix}: {cell['name']}",
                  f"X{prefix} {' '.join(nets[pin['name']] for pin in cell['pins'])} VDD VSS {cell['name']}"]
        for pin in droop.outputs(cell):
            node = nets[pin["name"]]
            if cell["name"] in (GG, GP):
                lines.append(f"C{node}_wire {node} 0 {WIRE_FF}f")
                continue
            lines.append(f"X{node}_keeper {node} {node}_out VDD VSS {entry['keepers'][pin['name']]}")
            if cell["name"] != READER:
                lines.append(f"C{node}_wire {node} 0 {WIRE_FF}f")

    lines += ["", "* data inputs, dual rail, changing while CK is low"]
    lines += [f"V{net} {net} 0 {input_pwl(net)}" for net in input_nets()]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop_time():.0f}p 0 10p",
              f"wrdata {TRAN_FILE} {' '.join(probes(placed))}",
              ".endc", ""]
    return "\n".join(lines)


def threshold_text(used):
    return "\n".join([
        f"zgs ezmargin: switching threshold of {' and '.join(used)}",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        *droop.threshold_lines(used),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        *droop.sweep_lines(used, SWEEP_STEM),
        ".endc", ""])


def driver_text():
    return "zgs ezmargin: " + DRIVER_DECK.read_text()


class Simulator:
    """Runs one deck in its own folder with signoff's header and extracted cells."""

    def __init__(self, header, netlist, pdk_root):
        self.header, self.netlist, self.pdk_root = Path(header).resolve(), Path(netlist).resolve(), Path(pdk_root)

    def run(self, folder, text):
        run_study.run_deck(text, folder, self.header, self.netlist, self.pdk_root)


# the judgement

def level_at(time, values, moment):
    return droop.level_at(time, values, moment * 1e-12)


def check_run(waves, placed, skew_ps, vdd):
    """The clocks have their edges where the bench puts them, and the inputs are the sequence's."""
    time, ck = waves["time"], waves["v(ck)"]
    edges = clock_edges(skew_ps)
    for signal, direction, column, name in (("v(ck)", "rise", 0, "CK"), ("v(ck)", "fall", 1, "CK"),
                                            ("v(ckb)", "fall", 2, "CKB"), ("v(ckb)", "rise", 3, "CKB")):
        found = waveforms.crossings(time, waves[signal], 0.5 * vdd, direction) * 1e12
        planned = np.array([row[column] for row in edges])
        if len(found) != len(planned):
            raise MeasureError(f"{name} {direction}s through half the supply {len(found)} times, "
                               f"where the bench has {len(planned)} such edges")
        for cycle in np.nonzero(np.abs(found - planned) > EDGE_TOLERANCE_PS)[0][:1]:
            raise MeasureError(f"cycle {cycle}: {name} {direction}s through half the supply at {found[cycle]:.1f} ps, "
                               f"where the bench puts it at {planned[cycle]:.1f} ps")

    for cycle, (rise, fall, ckb_fall, ckb_rise) in enumerate(edges):
        middle = (rise + fall) / 2
        for signal, name, want, moment in (("v(ck)", "CK", 1, middle), ("v(ckb)", "CKB", 0, (ckb_fall + ckb_rise) / 2)):
            if droop.logic(level_at(time, waves[signal], moment), vdd, name, moment * 1e-12) != want:
                raise MeasureError(f"cycle {cycle}: {name} is not {want} at {moment:.1f} ps")
        levels = input_levels(cycle)
        for net in input_nets():
            signal = droop.probe(net)
            read = droop.logic(level_at(time, waves[signal], middle), vdd, signal, middle * 1e-12)
            if read != levels[net]:
                raise MeasureError(f"cycle {cycle}: {net} reads {read}, where the sequence has {levels[net]}")

    for net in input_nets():
        signal = droop.probe(net)
        for direction in ("rise", "fall"):
            for moment in waveforms.crossings(time, waves[signal], 0.5 * vdd, direction):
                if droop.level_at(time, ck, moment) > LOGIC * vdd:
                    raise MeasureError(f"{net} {direction}s at {moment * 1e12:.1f} ps, while CK is not low")


def start_of_edge(time, values, vdd, direction, centre, name):
    """Where an edge whose 50% point is at centre (ps) leaves its level, in ps."""
    # A P output is sampled here and not at CKB's 50% point, where the pre-discharge device already
    # conducts and pulls a floating high output down.
    level = LOGIC * vdd if direction == "rise" else (1 - LOGIC) * vdd
    window = (centre - RATED_PERIOD_PS / 4) * 1e-12, (centre + EDGE_TOLERANCE_PS) * 1e-12
    return waveforms.crossing(time, values, level, direction, *window, name, last=True) * 1e12


def judge(waves, placed, skew_ps, vdd, thresholds):
    """The first wrong value of the run, cycle by cycle, or None when every cycle is right. thresholds gives
    the switching threshold in V of each keeper inverter.

    A stage-1 raw node that must stay high may not fall below the threshold of its own keeper inverter while
    CK is high. A P output is sampled as CKB starts to rise and must be above 90% or below 10% of the
    supply. A reader's raw node must be below 10% as CK starts to fall where its P input was high, and
    otherwise stays above the threshold of its keeper inverter while CK is high.
    """
    time, ck, ckb = waves["time"], waves["v(ck)"], waves["v(ckb)"]
    values = expected(placed)
    keeper = node_keepers(placed)
    missing = sorted(set(keeper.values()) - set(thresholds))
    if missing:
        raise MeasureError(f"no threshold of {', '.join(missing)}")
    for cycle, (rise, fall, _, ckb_rise) in enumerate(clock_edges(skew_ps)):
        span = (time >= rise * 1e-12) & (time <= fall * 1e-12)
        end = start_of_edge(time, ck, vdd, "fall", fall, "CK")
        sample = start_of_edge(time, ckb, vdd, "rise", ckb_rise, "CKB")
        for net in outputs_of(placed, (GEN, PROP)):
            failure = stays_high(waves, net, span, keeper[net], thresholds[keeper[net]]) if values[cycle][net] else None
            if failure:
                return f"cycle {cycle}: {failure}"
        for net in outputs_of(placed, (GG, GP)):
            level = level_at(time, waves[droop.probe(net)], sample)
            if values[cycle][net] and level < (1 - LOGIC) * vdd:
                return f"cycle {cycle}: {net} is at {level:.3f} V as CKB starts to rise, where it must be high"
            if not values[cycle][net] and level > LOGIC * vdd:
                return f"cycle {cycle}: {net} is at {level:.3f} V as CKB starts to rise, where it must be low"
        for net in outputs_of(placed, (READER,)):
            if values[cycle][net]:
                failure = stays_high(waves, net, span, keeper[net], thresholds[keeper[net]])
                if failure:
                    return f"cycle {cycle}: {failure}"
                continue
            level = level_at(time, waves[droop.probe(net)], end)
            if level > LOGIC * vdd:
                return f"cycle {cycle}: {net} is at {level:.3f} V as CK starts to fall, where it must be discharged"
    return None


def stays_high(waves, net, span, keeper, threshold):
    lowest = float(np.min(waves[droop.probe(net)][span]))
    if lowest < threshold:
        return f"{net} falls to {lowest:.3f} V while CK is high, below the {threshold:.3f} V threshold of {keeper}"
    return None


def phase_times(waves, placed, vdd):
    """At zero skew, the longest time in ps from CK's rise until a high P output passes 90% of the supply,
    and from CK's fall until it is pre-discharged below 10%."""
    time, values = waves["time"], expected(placed)
    evaluate, precharge = [], []
    for cycle, (rise, fall, _, _) in enumerate(clock_edges(0.0)):
        for net in outputs_of(placed, (GG, GP)):
            if values[cycle][net]:
                wave = waves[droop.probe(net)]
                up = waveforms.crossing(time, wave, (1 - LOGIC) * vdd, "rise", rise * 1e-12, fall * 1e-12, net)
                down = waveforms.crossing(time, wave, LOGIC * vdd, "fall", fall * 1e-12, (fall + RATED_PERIOD_PS) * 1e-12, net)
                evaluate.append(up * 1e12 - rise)
                precharge.append(down * 1e12 - fall)
    if not precharge:
        raise MeasureError("no P output is high in any cycle of the sequence")
    return max(evaluate), max(precharge)


# the search

def bisect(judge_at, far, steps=STEPS):
    """Largest skew magnitude that passes, between 0 (which must pass) and far, and the trail of (skew, failure).

    The far end is tried first and is the bound if it passes. Otherwise each of the fixed number of steps
    halves the bracket between the last pass and the first failure.
    """
    failure = judge_at(far)
    trail = [(far, failure)]
    if failure is None:
        return abs(far), abs(far), trail
    low, high = 0.0, far
    for _ in range(steps):
        middle = (low + high) / 2
        failure = judge_at(middle)
        trail.append((middle, failure))
        if failure is None:
            low = middle
        else:
            high = middle
    return abs(low), abs(high), trail


def figures_of(driver, slowest, thresholds, times, late, early):
    """Printed figures, in ps where not stated. thresholds is in V by keeper inverter, and late and early are
    (bound, first failing, trail)."""
    tolerated = min(late[0], early[0])
    return {
        "rated_period_ps": RATED_PERIOD_PS,
        "rated_duty_pct": RATED_DUTY * 100,
        "driver_skew_ps": driver["worst_skew_ps"],
        "clock_slew_ps": slowest[1],
        **{f"threshold_{droop.tag(variant)}_mv": level * 1e3 for variant, level in thresholds.items()},
        "evaluate_ps": times[0],
        "precharge_ps": times[1],
        "late_tolerated_ps": late[0],
        "early_tolerated_ps": early[0],
        "tolerated_ps": tolerated,
        "margin_ps": tolerated - abs(driver["worst_skew_ps"]),
    }


def report(trail, bounds, figures, slowest):
    """Every run of the search by direction, each direction's bracket and the figures, as far as they got."""
    lines = [f"# rated period {RATED_PERIOD_PS} ps, CK high {RATED_DUTY:.0%}, clock edges shaped as the driver's {slowest}",
             "# direction skew_ps result"]
    for name in DIRECTIONS:
        lines += [f"{direction} {skew_ps:+.5f} {'pass' if failure is None else failure}"
                  for direction, skew_ps, failure in trail if direction == name]
    for name, (bound, failing) in bounds.items():
        lines.append(f"# {name}: passes at {bound:.5f} ps" + (f", fails at {failing:.5f} ps" if failing != bound else ""))
    lines += [f"# {name} {value:.2f}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


DIRECTIONS = ("zero", "late", "early")


def folder_name(skew_ps):
    return f"skew_{skew_ps:+.5f}ps"


class Bench:
    """One corner: the clock shape, the thresholds and the harness, and a run at any skew."""

    def __init__(self, folder, simulator, vdd, cells=None):
        self.folder, self.simulator, self.vdd = Path(folder), simulator, vdd
        table = views.read_description(ROOT / "char" / "cells.toml") if cells is None else cells
        self.placed = harness(table)
        self.stop = threading.Event()
        self.lock = threading.Lock()
        self.trail = []

    def calibrate(self):
        """Driver skew and slowest edge, then the threshold of each keeper inverter, each from its own run."""
        folder = self.folder / "driver"
        self.simulator.run(folder, driver_text())
        waves = waveforms.read_waveforms(folder / skew.WAVE_FILE, skew.SIGNALS)
        self.driver = skew.measure(waves, self.vdd)
        self.slowest = slowest_edge(waves, self.vdd)
        folder = self.folder / "threshold"
        used = variants(self.placed)
        self.simulator.run(folder, threshold_text(used))
        self.thresholds = droop.thresholds(droop.read_sweeps(folder, used, SWEEP_STEM), used)

    def run(self, skew_ps, direction):
        """The first failure at this skew, or None, with the waveforms; a run that cannot be judged raises MeasureError."""
        if self.stop.is_set():
            raise MeasureError("stopped after a failure in the other direction")
        folder = self.folder / folder_name(skew_ps)
        self.simulator.run(folder, deck_text(self.placed, self.slowest[2], skew_ps))
        waves = waveforms.read_waveforms(folder / TRAN_FILE, probes(self.placed))
        check_run(waves, self.placed, skew_ps, self.vdd)
        failure = judge(waves, self.placed, skew_ps, self.vdd, self.thresholds)
        with self.lock:
            self.trail.append((direction, skew_ps, failure))
        print(f"ezmargin.py: {direction} skew {skew_ps:+.3f} ps, {'pass' if failure is None else failure}", file=sys.stderr)
        return failure, waves

    def search(self, far=None, steps=STEPS):
        far = RATED_PERIOD_PS / 2 if far is None else far
        bounds, figures = {}, {}

        def direction(name, sign):
            try:
                return bisect(lambda skew_ps: self.run(skew_ps, name)[0], sign * far, steps)
            except BaseException:
                self.stop.set()
                raise

        try:
            zero, waves = self.run(0.0, "zero")
            if zero is not None:
                raise MeasureError(f"the bench fails at zero skew: {zero}")
            times = phase_times(waves, self.placed, self.vdd)
            with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
                late, early = pool.submit(direction, "late", 1), pool.submit(direction, "early", -1)
                late, early = late.result(), early.result()
            bounds = {"late": late[:2], "early": early[:2]}
            figures = figures_of(self.driver, self.slowest, self.thresholds, times, late, early)
            return figures
        finally:
            (self.folder / REPORT_FILE).write_text(report(self.trail, bounds, figures, self.slowest[0]))


def command_environment(environ):
    """The supply of a command bench's run, once signoff's variables are set and name files that exist."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environ.get(name):
            raise MeasureError(f"{name} is not set")
    vdd = waveforms.supply(environ)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environ[name]).is_file():
            raise MeasureError(f"{name} names {environ[name]}, which is no file")
    return vdd


def main(environ=None, simulator=None):
    environ = os.environ if environ is None else environ
    try:
        vdd = command_environment(environ)
        if simulator is None:
            simulator = Simulator(environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], environ.get("PDK_ROOT", "/opt/pdk"))
        bench = Bench(Path(environ["SIGNOFF_DIR"]), simulator, vdd)
        bench.calibrate()
        figures = bench.search()
    except (MeasureError, run_study.RunError, views.ViewsError, OSError) as error:
        print(f"ezmargin.py: {error}", file=sys.stderr)
        return 1
    waveforms.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
