"""Evaluation path of the 8-bit slice from CK to C8, on extracted cells, for sizing the core cells.

Stage 1 and the MODL, ZMODL and EZMODL copies of stages 2 and 3 are built from single extracted cells, each
raw node with the keeper inverter of benches/keepers.py, each net with a stated wire capacitance and each
output of the slice with a port load, and the extracted zgs_ckdrv_4 clocks them. One transient runs a fixed
sequence of vectors that exercises the longest stack of every stage. The bench reports the delay from CK to
every stage's output, the path to C8 of each copy, the precharge time of every node and the lowest level of
every raw node that must hold, against the threshold of its own inverter.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import droop  # noqa: E402
import ezmargin  # noqa: E402
import keepers  # noqa: E402
import run_study  # noqa: E402
import skew  # noqa: E402
import views  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasureError  # noqa: E402

TRAN_FILE = "sizing_tran.txt"
SWEEP_STEM = "sizing_threshold"
REPORT_FILE = "sizing_nodes.txt"

GEN, PROP = "zgs_modl_gen2_1", "zgs_modl_prop2_1"
AO21, AO21D = "zgs_domino_ao21_1", "zgs_modl_ao21d_1"
P_BLOCKS = {"zmodl": ("zgs_zmodl_gg4_1", "zgs_zmodl_gp4_1"), "ezmodl": ("zgs_ezmodl_gg4_1", "zgs_ezmodl_gp4_1")}
COPIES = ("modl", "zmodl", "ezmodl")
DRIVER = "zgs_ckdrv_4"

# wire in fF: a net inside one copy, a net that reaches more than one copy, and the clocks
LOCAL_WIRE_FF = 5
SHARED_WIRE_FF = 10
CLOCK_WIRE_FF = {"CK": 20, "CKB": 10}
# each output of a copy drives a port of the block
PORT_FF = 6
PORTS = ("GG3", "GP3", "EGG7", "EGP7", "C8")

# One cycle in ps: CK low for the first half, then high. The inputs change in the middle of the low phase.
# The evaluation phase is long enough for the slowest path at the slow corner, so that every delay is
# measured in full and not cut short by the clock.
PERIOD = 6000
START = 200
INPUT_RAMP = droop.RAMP
CLOCK_RAMP = droop.RAMP
# the run ends in the last precharge, after CK's last fall at any clock load
STOP_AFTER = 1000

LOGIC = droop.LOGIC
HALF = 0.5
SETTLED = 0.9

# (name, A, B, C0) of each cycle. Every test vector is followed by the kill vector, in which every raw node
# must hold, so each node that falls is precharged and then judged holding.
KILL = ("kill", 0x00, 0x00, 0)
SEQUENCE = [
    KILL,
    # bit 0 generates and every other bit propagates: EG1 through the five-device ripple stack, GG3 through
    # EP3 and EG1, X5 through EP5 and GG3, EGG7 through EP7 and X5, C8 through EGG7
    ("ripple", 0xFF, 0x01, 0),
    KILL,
    # every bit propagates: EP1 to EP7 through their five-device stacks, GP3, EGP7 through the four-device
    # stack of the AO21D, C8 through EGP7 and C0
    ("propagate", 0xFF, 0x00, 1),
    KILL,
    # in every pair the lower bit generates and the upper one propagates: every EG by ripple, GG3 through EG3,
    # X5 through EG5, EGG7 through EG7
    ("pair ripple", 0xFF, 0x55, 0),
    KILL,
    # the upper bit of every pair generates: every EG through its A1 B1 branch
    ("generate", 0xAA, 0xAA, 0),
    KILL,
]


# the slice

def restored(raw):
    """The net of a keeper inverter's output: the raw node's name without _N."""
    if not raw.endswith("_N"):
        raise MeasureError(f"raw node {raw} has no name ending in _N")
    return raw[:-2]


def stage_one(cells):
    """The gen and prop cell of each bit pair, with the slice's nets."""
    placed = []
    for pair in range(4):
        low = 2 * pair
        for prefix, name in ((f"gen{low + 1}{low}", GEN), (f"prop{low + 1}{low}", PROP)):
            nets = {}
            for pin in cells[name]["pins"]:
                pin = pin["name"]
                if pin == "CK":
                    nets[pin] = "CK"
                elif pin[0] in "AB" and pin[1] in "01":
                    nets[pin] = f"{pin[0]}{low + int(pin[1])}{pin[2:]}"
                else:
                    kind, bit = pin[:-3], int(pin[-3])
                    nets[pin] = f"{kind}{low + bit}_N"
            placed.append({"prefix": prefix, "cell": cells[name], "copy": None, "nets": nets})
    return placed


def stage_two(cells, copy):
    """GG3 and GP3 of one copy: N stacks on the restored nets in MODL, P blocks on the raw nodes otherwise."""
    if copy == "modl":
        return [
            {"prefix": "modl_gg", "cell": cells[AO21], "copy": copy,
             "nets": {"A": "EG3", "B": "EP3", "C": "EG1", "CK": "CK", "F1_N": "modl_GG3_N"}},
            {"prefix": "modl_gp", "cell": cells[AO21], "copy": copy,
             "nets": {"A": "VSS", "B": "EP3", "C": "EP1", "CK": "CK", "F1_N": "modl_GP3_N"}},
        ]
    gg, gp = P_BLOCKS[copy]
    return [
        {"prefix": f"{copy}_gg", "cell": cells[gg], "copy": copy,
         "nets": {"EG3_N": "EG3_N", "EP3_N": "EP3_N", "EG1_N": "EG1_N", "CKB": "CKB", "GG3": f"{copy}_GG3"}},
        {"prefix": f"{copy}_gp", "cell": cells[gp], "copy": copy,
         "nets": {"EP3_N": "EP3_N", "EP1_N": "EP1_N", "CKB": "CKB", "GP3": f"{copy}_GP3"}},
    ]


def stage_three(cells, copy):
    """X5 = EG5 + EP5 GG3, EGG7 = EG7 + EP7 X5, EGP7 = EP7 EP5 GP3 and C8 = EGG7 + EGP7 C0 of one copy."""
    return [
        {"prefix": f"{copy}_x5", "cell": cells[AO21], "copy": copy,
         "nets": {"A": "EG5", "B": "EP5", "C": f"{copy}_GG3", "CK": "CK", "F1_N": f"{copy}_X5_N"}},
        {"prefix": f"{copy}_egg7", "cell": cells[AO21], "copy": copy,
         "nets": {"A": "EG7", "B": "EP7", "C": f"{copy}_X5", "CK": "CK", "F1_N": f"{copy}_EGG7_N"}},
        {"prefix": f"{copy}_egp7", "cell": cells[AO21D], "copy": copy,
         "nets": {"A": "VSS", "B": "EP5", "C": f"{copy}_GP3", "D": "EP7", "CK": "CK",
                  "F1_N": f"{copy}_PP5_N", "F2_N": f"{copy}_EGP7_N"}},
        {"prefix": f"{copy}_c8", "cell": cells[AO21], "copy": copy,
         "nets": {"A": f"{copy}_EGG7", "B": f"{copy}_EGP7", "C": "C0", "CK": "CK", "F1_N": f"{copy}_C8_N"}},
    ]


def harness(cells):
    """Every instance of the slice, in an order in which each input is known before it is read."""
    for name in (GEN, PROP, AO21, AO21D, *sum(P_BLOCKS.values(), ())):
        if name not in cells:
            raise MeasureError(f"no description of {name}")
    placed = stage_one(cells)
    for copy in COPIES:
        placed += stage_two(cells, copy) + stage_three(cells, copy)
    for entry in placed:
        pins = [pin["name"] for pin in entry["cell"]["pins"]]
        if sorted(pins) != sorted(entry["nets"]):
            raise MeasureError(f"{entry['prefix']}: {entry['cell']['name']} has pins {' '.join(pins)}, "
                               f"where the harness connects {' '.join(entry['nets'])}")
    return placed


def is_p_block(cell):
    return cell["clock"] == "CKB"


def raw_nodes(placed):
    """(net, cell name, pin) of every raw node of an N stack."""
    return [(entry["nets"][pin["name"]], entry["cell"]["name"], pin["name"]) for entry in placed
            if not is_p_block(entry["cell"]) for pin in droop.outputs(entry["cell"])]


def p_outputs(placed):
    return [entry["nets"][pin["name"]] for entry in placed if is_p_block(entry["cell"])
            for pin in droop.outputs(entry["cell"])]


def readers(placed):
    """{net: [(instance, copy)]} of every net that an input pin reads."""
    found = {}
    for entry in placed:
        for pin in entry["cell"]["pins"]:
            if pin["direction"] == "input":
                found.setdefault(entry["nets"][pin["name"]], []).append((entry["prefix"], entry["copy"]))
    return found


def wire(net, reading):
    """Stated wire of a net in fF, by whether its readers lie in one copy or in several."""
    if net in CLOCK_WIRE_FF:
        return CLOCK_WIRE_FF[net]
    copies = {copy for _, copy in reading.get(net, [])}
    return SHARED_WIRE_FF if len(copies) > 1 else LOCAL_WIRE_FF


def port_nets():
    names = []
    for copy in COPIES:
        names += [f"{copy}_{port}" for port in PORTS]
    return names


def input_nets():
    names = [f"{rail}{bit}{suffix}" for bit in range(8) for rail in "AB" for suffix in ("", "_N")]
    return names + ["C0"]


# values

def input_levels(cycle):
    _, a, b, c0 = SEQUENCE[cycle]
    return ezmargin.dual_rail(a, b, 8) | {"C0": c0}


def expected(placed):
    """Every net's value at the end of each cycle's evaluation, from the cells' functions, the restored nets
    of the N stacks with them."""
    inputs = [input_levels(cycle) for cycle in range(len(SEQUENCE))]
    return ezmargin.evaluations(placed, inputs, lambda entry, node: None if is_p_block(entry["cell"]) else restored(node))


# the deck

def clock_lines():
    """CLK rises in the middle of every cycle; the extracted driver gives CK and CKB to the slice."""
    pulse = f"{START + PERIOD / 2 - CLOCK_RAMP / 2:.3f}p {CLOCK_RAMP}p {CLOCK_RAMP}p {PERIOD / 2 - CLOCK_RAMP:.3f}p {PERIOD}p"
    return [f"Vclk CLK 0 PULSE(0 {{vdd}} {pulse})", f"Xdriver CLK CK CKB VDD VSS {DRIVER}",
            f"Cck_wire CK 0 {CLOCK_WIRE_FF['CK']}f", f"Cckb_wire CKB 0 {CLOCK_WIRE_FF['CKB']}f"]


def input_change(cycle):
    return START + cycle * PERIOD + PERIOD / 4


def input_pwl(net):
    level = input_levels(0)[net]
    points = [f"0 {level_text(level)}"]
    for cycle in range(1, len(SEQUENCE)):
        new = input_levels(cycle)[net]
        if new != level:
            at = input_change(cycle)
            points += [f"{at:.3f}p {level_text(level)}", f"{at + INPUT_RAMP:.3f}p {level_text(new)}"]
            level = new
    rows = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def level_text(level):
    return "{vdd}" if level else "0"


def probes(placed):
    nets = ["CK", "CKB"] + input_nets()
    for node, _, _ in raw_nodes(placed):
        nets += [node, restored(node)]
    nets += p_outputs(placed)
    return [droop.probe(net) for net in nets]


def deck_text(placed, variants):
    reading = readers(placed)
    lines = ["zgs sizing: the slice from CK to C8 on extracted cells",
             "", "Vdd VDD 0 {vdd}", "Vss VSS 0 0", "", "* clock driver", *clock_lines()]
    for entry in placed:
        cell = entry["cell"]
        lines += ["", f"* {entry['prefix']}: {cell['name']}",
                  f"X{entry['prefix']} {' '.join(entry['nets'][pin['name']] for pin in cell['pins'])} VDD VSS {cell['name']}"]
        for pin in droop.outputs(cell):
            node = entry["nets"][pin["name"]]
            lines.append(f"C{node}_wire {node} 0 {wire(node, reading)}f")
            if is_p_block(cell):
                continue
            out = restored(node)
            lines += [f"X{node}_keeper {node} {out} VDD VSS {keepers.keeper(cell['name'], pin['name'])}",
                      f"C{out}_wire {out} 0 {wire(out, reading)}f"]
    lines += ["", f"* ports of the block, {PORT_FF} fF each"]
    lines += [f"C{net}_port {net} 0 {PORT_FF}f" for net in port_nets()]
    lines += ["", "* data inputs, dual rail, changing while CK is low"]
    lines += [f"V{net} {net} 0 {input_pwl(net)}" for net in input_nets()]
    lines += ["", "* switching threshold of each keeper inverter in use, swept as a share of the supply",
              *droop.threshold_lines(variants)]
    stop = START + len(SEQUENCE) * PERIOD + STOP_AFTER
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.0f}p 0 10p",
              f"wrdata {TRAN_FILE} {' '.join(probes(placed))}",
              *droop.sweep_lines(variants, SWEEP_STEM),
              ".endc", ""]
    return "\n".join(lines)


# the measurement

def clock_phases(waves, vdd):
    """(CK rise, CK fall) of every cycle in s, each through half the supply, one pair per cycle."""
    time, ck = waves["time"], waves["v(ck)"]
    rises = waveforms.crossings(time, ck, HALF * vdd, "rise")
    falls = waveforms.crossings(time, ck, HALF * vdd, "fall")
    if len(rises) != len(SEQUENCE) or len(falls) != len(SEQUENCE):
        raise MeasureError(f"CK rises {len(rises)} and falls {len(falls)} times, where the sequence has "
                           f"{len(SEQUENCE)} cycles")
    phases = []
    for cycle, (rise, fall) in enumerate(zip(rises, falls)):
        begin, end = (START + cycle * PERIOD) * 1e-12, (START + (cycle + 1) * PERIOD) * 1e-12
        if not begin < rise < fall <= end + PERIOD * 0.25e-12:
            raise MeasureError(f"cycle {cycle}: CK rises at {rise * 1e12:.1f} ps and falls at {fall * 1e12:.1f} ps, "
                               f"outside the cycle from {begin * 1e12:.0f} ps")
        phases.append((float(rise), float(fall)))
    return phases


def clock_skew(waves, phases, vdd):
    """CKB less CK in ps at each edge through half the supply, the worst of them with its sign, and the
    slowest 20% to 80% time of CK's rise, at the loads of the slice."""
    time, ck, ckb = waves["time"], waves["v(ck)"], waves["v(ckb)"]
    at_rise, at_fall, slews = [], [], []
    for cycle, (rise, fall) in enumerate(phases):
        begin = (START + cycle * PERIOD) * 1e-12
        stop = phases[cycle + 1][0] if cycle + 1 < len(phases) else time[-1]
        at_rise.append(waveforms.crossing(time, ckb, HALF * vdd, "fall", begin, fall, "CKB") - rise)
        at_fall.append(waveforms.crossing(time, ckb, HALF * vdd, "rise", rise, stop, "CKB") - fall)
        low = waveforms.crossing(time, ck, 0.2 * vdd, "rise", begin, rise, "CK", last=True)
        slews.append(waveforms.crossing(time, ck, 0.8 * vdd, "rise", rise, fall, "CK") - low)
    worst = skew.worst(max(at_rise + at_fall, key=abs), 0.0)
    return {"ckb_skew_ps": worst * 1e12, "ck_rise_slew_ps": max(slews) * 1e12}


def check_inputs(waves, phases, vdd):
    """The inputs read the sequence in every evaluation and move only while CK is low."""
    time, ck = waves["time"], waves["v(ck)"]
    for cycle, (rise, fall) in enumerate(phases):
        middle = (rise + fall) / 2
        for net, level in input_levels(cycle).items():
            signal = droop.probe(net)
            read = droop.logic(droop.level_at(time, waves[signal], middle), vdd, signal, middle)
            if read != level:
                raise MeasureError(f"cycle {cycle}: {net} reads {read}, where the sequence has {level}")
    for net in input_nets():
        for direction in ("rise", "fall"):
            for moment in waveforms.crossings(time, waves[droop.probe(net)], HALF * vdd, direction):
                if droop.level_at(time, ck, moment) > LOGIC * vdd:
                    raise MeasureError(f"{net} {direction}s at {moment * 1e12:.1f} ps, while CK is not low")


def check_levels(waves, placed, phases, values, vdd):
    """Every node of the slice has its expected level as CK starts to fall."""
    time, ck = waves["time"], waves["v(ck)"]
    nets = [net for node, _, _ in raw_nodes(placed) for net in (node, restored(node))] + p_outputs(placed)
    for cycle, (rise, fall) in enumerate(phases):
        end = waveforms.crossing(time, ck, (1 - LOGIC) * vdd, "fall", rise, fall, "CK", last=True)
        for net in nets:
            level = droop.level_at(time, waves[droop.probe(net)], end)
            want = values[cycle][net]
            if (want and level < (1 - LOGIC) * vdd) or (not want and level > LOGIC * vdd):
                raise MeasureError(f"cycle {cycle} ({SEQUENCE[cycle][0]}): {net} is at {level:.3f} V as CK starts "
                                   f"to fall, where it must be {want}")


def switching(placed):
    """(net, direction while evaluating) of every node whose delay is measured: raw nodes fall, restored
    nets and P outputs rise."""
    found = []
    for node, _, _ in raw_nodes(placed):
        found += [(node, "fall"), (restored(node), "rise")]
    return found + [(net, "rise") for net in p_outputs(placed)]


def worse(old, new):
    """The larger of two (value, cycle) records; the earlier one on a tie, and any record beats None."""
    if old is None or new[0] > old[0]:
        return new
    return old


def delays(waves, placed, phases, values, vdd):
    """{net: (delay in ps from CK's rise through half the supply to the net's, cycle)}, the worst cycle of each
    net that switches in the sequence."""
    time = waves["time"]
    found = {}
    for net, direction in switching(placed):
        for cycle, (rise, fall) in enumerate(phases):
            active = values[cycle][net] == (1 if direction == "rise" else 0)
            if not active:
                continue
            moment = waveforms.crossing(time, waves[droop.probe(net)], HALF * vdd, direction, rise, fall,
                                   f"{net} in cycle {cycle} ({SEQUENCE[cycle][0]})")
            found[net] = worse(found.get(net), ((moment - rise) * 1e12, cycle))
    return found


def precharges(waves, placed, phases, values, vdd):
    """{net: (time in ps from CK's fall through half the supply until the net is back, cycle)}: a raw node
    back above 90% of the supply, a restored net or a P output below 10%."""
    time = waves["time"]
    found = {}
    for net, direction in switching(placed):
        level, back = ((SETTLED * vdd, "rise") if direction == "fall" else ((1 - SETTLED) * vdd, "fall"))
        for cycle, (rise, fall) in enumerate(phases):
            if values[cycle][net] != (1 if direction == "rise" else 0):
                continue
            stop = phases[cycle + 1][0] if cycle + 1 < len(phases) else time[-1]
            moment = waveforms.crossing(time, waves[droop.probe(net)], level, back, fall, stop,
                                   f"{net} after cycle {cycle} ({SEQUENCE[cycle][0]})")
            found[net] = worse(found.get(net), ((moment - fall) * 1e12, cycle))
    return found


def holding(waves, placed, phases, values, levels):
    """{raw node: (lowest level in V, cycle, its inverter's threshold)} over the evaluations that keep it high."""
    time = waves["time"]
    found = {}
    for node, cell, pin in raw_nodes(placed):
        threshold = levels[keepers.keeper(cell, pin)]
        lowest = None
        for cycle, (rise, fall) in enumerate(phases):
            if not values[cycle][node]:
                continue
            span = (time >= rise) & (time <= fall)
            low = float(np.min(waves[droop.probe(node)][span]))
            if lowest is None or low < lowest[0]:
                lowest = (low, cycle)
        if lowest is None:
            raise MeasureError(f"raw node {node} stays high in no cycle of the sequence")
        found[node] = (*lowest, threshold)
    return found


def p_highest(waves, placed, phases, values):
    """{P output: (highest level in V, cycle)} over the evaluations that keep it low, while CK is high."""
    time = waves["time"]
    found = {}
    for net in p_outputs(placed):
        for cycle, (rise, fall) in enumerate(phases):
            if values[cycle][net]:
                continue
            span = (time >= rise) & (time <= fall)
            high = float(np.max(waves[droop.probe(net)][span]))
            if net not in found or high > found[net][0]:
                found[net] = (high, cycle)
        if net not in found:
            raise MeasureError(f"P output {net} stays low in no cycle of the sequence")
    return found


def measure(waves, sweeps, placed, vdd):
    """Delays, precharge times, holding levels and P output levels of one run, after its checks. sweeps
    holds the DC sweep of each keeper inverter in use."""
    levels = droop.thresholds(sweeps, keepers.used())
    phases = clock_phases(waves, vdd)
    values = expected(placed)
    check_inputs(waves, phases, vdd)
    check_levels(waves, placed, phases, values, vdd)
    return {"thresholds": levels, "clock": clock_skew(waves, phases, vdd),
            "delays": delays(waves, placed, phases, values, vdd),
            "precharges": precharges(waves, placed, phases, values, vdd),
            "holding": holding(waves, placed, phases, values, levels),
            "p_highest": p_highest(waves, placed, phases, values)}


def figures_of(found):
    """Printed figures: the clock driver's skew and CK slew at the slice's loads, each stage output's delay
    from CK, each copy's path to C8, the worst precharge and the worst holding margin, in ps and mV."""
    figures = dict(found["clock"])
    for name, level in found["thresholds"].items():
        figures[f"threshold_{name.removeprefix('zgs_')}_mv"] = level * 1e3
    for net, (delay, _) in found["delays"].items():
        figures[f"{net.lower()}_ps"] = delay
    for copy in COPIES:
        figures[f"path_{copy}_ps"] = found["delays"][f"{copy}_C8"][0]
    figures["path_ps"] = max(figures[f"path_{copy}_ps"] for copy in COPIES)
    figures["precharge_ps"] = max(time for time, _ in found["precharges"].values())
    margins = [(low - threshold) * 1e3 for low, _, threshold in found["holding"].values()]
    figures["keeper_margin_mv"] = min(margins)
    figures["p_highest_mv"] = max(high for high, _ in found["p_highest"].values()) * 1e3
    return figures


def report(found):
    """Every node's figures, one line each, by kind."""
    lines = ["# delay from CK's rise to the node through half the supply, worst cycle",
             "# node delay_ps cycle"]
    lines += [f"{net} {delay:.1f} {SEQUENCE[cycle][0].replace(' ', '_')}"
              for net, (delay, cycle) in found["delays"].items()]
    lines += ["# precharge: from CK's fall through half the supply until the node is back (90% or 10%)",
              "# node precharge_ps cycle"]
    lines += [f"{net} {time:.1f} {SEQUENCE[cycle][0].replace(' ', '_')}"
              for net, (time, cycle) in found["precharges"].items()]
    lines += ["# raw nodes that must hold: lowest level, the threshold of their own inverter and the margin",
              "# node lowest_mv threshold_mv margin_mv cycle"]
    lines += [f"{node} {low * 1e3:.1f} {threshold * 1e3:.1f} {(low - threshold) * 1e3:.1f} "
              f"{SEQUENCE[cycle][0].replace(' ', '_')}" for node, (low, cycle, threshold) in found["holding"].items()]
    lines += ["# P outputs that must stay low: highest level while CK is high", "# node highest_mv cycle"]
    lines += [f"{net} {high * 1e3:.1f} {SEQUENCE[cycle][0].replace(' ', '_')}"
              for net, (high, cycle) in found["p_highest"].items()]
    return "\n".join(lines) + "\n"


def run(folder, environ, placed):
    """Writes and simulates the deck in folder, and returns its waveforms and the sweep of each inverter."""
    variants = keepers.used()
    run_study.run_deck(deck_text(placed, variants), folder, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                       Path(environ.get("PDK_ROOT", "/opt/pdk")))
    waves = waveforms.read_waveforms(folder / TRAN_FILE, probes(placed))
    return waves, droop.read_sweeps(folder, variants, SWEEP_STEM)


def main(environ=None, cells=None):
    environ = os.environ if environ is None else environ
    try:
        vdd = ezmargin.command_environment(environ)
        folder = Path(environ["SIGNOFF_DIR"])
        table = views.read_description(ROOT / "char" / "cells.toml") if cells is None else cells
        placed = harness(table)
        print(f"sizing.py: simulating {len(placed)} cells over {len(SEQUENCE)} cycles", file=sys.stderr)
        waves, sweeps = run(folder / "slice", environ, placed)
        found = measure(waves, sweeps, placed, vdd)
        (folder / REPORT_FILE).write_text(report(found))
    except (MeasureError, run_study.RunError, views.ViewsError, OSError) as error:
        print(f"sizing.py: {error}", file=sys.stderr)
        return 1
    waveforms.print_figures(figures_of(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
