"""Charge-sharing droop of the precharged nodes of the N stacks, each against the threshold of its own keeper inverter.

`droop.py deck` writes benches/droop.sp, and without arguments the script is the bench's post script.
Every legal input vector is tested, each after evaluations that together discharge every inner node of
the cell. Every input is low when an evaluation starts, so the inner nodes are still at ground when the
test inputs rise after CK has settled high. A raw node is judged in each test in which its function keeps it
high. Its margin is its lowest voltage there less the switching threshold of the keeper inverter that
benches/keepers.py gives it, which a DC sweep of that extracted inverter in the same run gives.
"""

import itertools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import keepers  # noqa: E402
import views  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasureError  # noqa: E402

GENERATOR = "benches/droop.py deck"
DECK = ROOT / "benches" / "droop.sp"
TRAN_FILE = "droop_tran.txt"
DC_STEM = "droop_dc"
REPORT_FILE = "droop_nodes.txt"
SHARE_STEPS = "0 1 0.0005"

# cells under test and the prefix of their nets in the deck
CELLS = {"zgs_modl_gen2_1": "gen", "zgs_modl_prop2_1": "prop", "zgs_domino_ao21_1": "ao21",
         "zgs_modl_ao21d_1": "ao21d", "zgs_dxor2_1": "xor"}
DRIVER = "zgs_ckdrv_4"
WIRE_FF = 5
CK_LOAD_FF, CKB_LOAD_FF = 55, 5

# One cycle in ps, precharge first. The inputs rise once CK has settled high. In a discharging cycle
# they fall again before CK falls, so that no inner node is charged at the start of precharge. In a
# test cycle they fall in the next precharge, so that their coupling does not reach a judged node.
PERIOD = 2000
CLK_RISE = 800
INPUT_RISE = 1200
DISCHARGE_FALL = 1700
TEST_FALL = PERIOD + 400
RAMP = 66.667

# levels as shares of the supply
SETTLED = 0.9
DISCHARGED = 0.1
LOGIC = 0.1


# cells and their sequences

def cell_inputs(cell):
    """Input pins, free inputs (single-rail, or the true rail of a dual-rail pair) and the clock."""
    names = [pin["name"] for pin in cell["pins"] if pin["direction"] == "input"]
    clock = cell["clock"]
    if clock is None:
        raise MeasureError(f"{cell['name']}: the description names no clock")
    free = [name for name in names if name != clock and not (name.endswith("_N") and name[:-2] in names)]
    return names, free, clock


def outputs(cell):
    return [pin for pin in cell["pins"] if pin["direction"] == "output"]


def schedule(cell):
    """(input levels, role) of each evaluation: for every test vector, the discharging vectors, then the test.

    Dual-rail partners are complementary. Discharging vectors are the legal vectors that take every output
    low, and test vectors the others.
    """
    names, free, clock = cell_inputs(cell)
    discharge, tests = [], []
    for bits in itertools.product((0, 1), repeat=len(free)):
        assignment = dict(zip(free, bits))
        values = {clock: 1}
        for name in names:
            if name != clock:
                values[name] = assignment[name] if name in assignment else 1 - assignment[name[:-2]]
        levels = [views.evaluate(pin["tree"], values) for pin in outputs(cell)]
        (tests if any(levels) else discharge).append(values)
    if not discharge:
        raise MeasureError(f"{cell['name']}: no legal vector takes every output low")
    entries = []
    for values in tests:
        entries += [(vector, "discharge") for vector in discharge]
        entries.append((values, "test"))
    return entries


def devices(path, cell_name):
    """Ports of the schematic's .SUBCKT line and the words of each device line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    header = re.search(rf"(?im)^\.subckt\s+{re.escape(cell_name)}\s+([^\n]*)", text)
    if not header:
        raise MeasureError(f"{path}: no .SUBCKT {cell_name} line")
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Mm":
            if len(words) < 6:
                raise MeasureError(f"{path}: cannot read device line '{line}'")
            found.append(words)
    return set(header[1].split()), found


def inner_nets(path, cell_name):
    """Nets of the schematic's devices that are no port."""
    ports, found = devices(path, cell_name)
    return sorted({net for words in found for net in words[1:5]} - ports)


def read_cells(description=ROOT / "char" / "cells.toml", cdl_folder=ROOT / "cells", prefixes=CELLS,
               choose=keepers.keeper):
    """Each cell under test: its description, net prefix, inner nets, sequence, and the keeper inverter of
    each raw node as choose(cell, pin) names it."""
    table = views.read_description(description)
    missing = [name for name in prefixes if name not in table]
    if missing:
        raise MeasureError(f"{description}: no description of {', '.join(missing)}")
    return {name: {"cell": table[name], "prefix": prefix, "inner": inner_nets(Path(cdl_folder) / f"{name}.cdl", name),
                   "schedule": schedule(table[name]),
                   "keepers": {pin["name"]: choose(name, pin["name"]) for pin in outputs(table[name])}}
            for name, prefix in prefixes.items()}


def variants(cells):
    """The keeper inverters that the raw nodes of cells carry, in the order of keepers.VARIANTS."""
    return keepers.in_order(variant for entry in cells.values() for variant in entry["keepers"].values())


def cycle_count(cells):
    return max(len(entry["schedule"]) for entry in cells.values())


def net(prefix, pin):
    return f"{prefix}_{pin}"


def probe(name):
    """The column that wrdata gives a node voltage; ngspice writes names in lower case."""
    return f"v({name})".lower()


def probes(cells):
    names = ["v(ck)"]
    for entry in cells.values():
        cell, prefix = entry["cell"], entry["prefix"]
        names += [probe(net(prefix, pin["name"])) for pin in outputs(cell)]
        names += [probe(net(prefix, pin)) for pin in cell_inputs(cell)[0] if pin != cell["clock"]]
        names += [probe(f"x{prefix}.{inner}") for inner in entry["inner"]]
    return names


# the deck

def pwl(levels):
    """PWL text for one input from the (level, role) of each cycle."""
    points = ["0 0"]
    for cycle, (level, role) in enumerate(levels):
        if not level:
            continue
        rise = cycle * PERIOD + INPUT_RISE
        fall = cycle * PERIOD + (DISCHARGE_FALL if role == "discharge" else TEST_FALL)
        points += [f"{rise}p 0", f"{rise + RAMP:.3f}p {{vdd}}", f"{fall}p {{vdd}}", f"{fall + RAMP:.3f}p 0"]
    rows = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def clock_lines(period=PERIOD):
    """CK and CKB from the extracted driver at the slice loads, CLK rising at CLK_RISE of every period in ps."""
    pulse = f"{CLK_RISE - RAMP / 2:.3f}p {{tramp}} {{tramp}} {period / 2 - RAMP:.3f}p {period}p"
    return [f"Vclk CLK 0 PULSE(0 {{vdd}} {pulse})", f"Xdriver CLK CK CKB VDD VSS {DRIVER}",
            f"Cck CK 0 {CK_LOAD_FF}f", f"Cckb CKB 0 {CKB_LOAD_FF}f"]


def tag(variant):
    """The variant's name in nets, files and figures: zgs_kpinv_2 is kpinv_2."""
    return variant.removeprefix("zgs_")


def share_source(variant):
    return f"Vshare_{tag(variant)}"


def sweep_columns(variant):
    """The columns of a variant's sweep: the inverter's input and output."""
    return (f"v(threshold_{tag(variant)}_in)", f"v(threshold_{tag(variant)}_out)")


def sweep_file(stem, variant):
    return f"{stem}_{tag(variant)}.txt"


def threshold_lines(variants):
    """For each variant, an inverter whose input follows a source of its own as a share of the supply."""
    lines = []
    for variant in variants:
        name = tag(variant)
        lines += [f"Xthreshold_{name} threshold_{name}_in threshold_{name}_out VDD VSS {variant}",
                  f"{share_source(variant)} share_{name} 0 0",
                  f"Bthreshold_{name} threshold_{name}_in 0 V = {{vdd}} * v(share_{name})"]
    return lines


def sweep_lines(variants, stem, extra=()):
    """Control lines: one DC sweep of each variant, written to its own file with the extra columns."""
    lines = []
    for variant in variants:
        lines += [f"dc {share_source(variant)} {SHARE_STEPS}",
                  f"wrdata {sweep_file(stem, variant)} {' '.join([*sweep_columns(variant), *extra])}"]
    return lines


def read_sweeps(folder, variants, stem):
    """{variant: sweep} from the files that sweep_lines has ngspice write in folder."""
    return {variant: waveforms.read_waveforms(Path(folder) / sweep_file(stem, variant), sweep_columns(variant),
                                         axis="v-sweep")
            for variant in variants}


def deck_text(cells):
    stop = cycle_count(cells) * PERIOD + CLK_RISE // 2
    lines = [
        f"zgs droop: charge sharing on the raw nodes of {' and '.join(cells)}",
        f"* Generated by {GENERATOR}; do not edit.",
        f".param tramp = {RAMP}p",
        "",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        "",
        "* clock driver at the loads of the slice",
        *clock_lines(),
    ]
    for name, entry in cells.items():
        cell, prefix = entry["cell"], entry["prefix"]
        nets = ["CK" if pin["name"] == cell["clock"] else net(prefix, pin["name"]) for pin in cell["pins"]]
        lines += ["", f"* {name}, each raw node with its own keeper inverter and {WIRE_FF} fF of wire",
                  f"X{prefix} {' '.join(nets)} VDD VSS {name}"]
        for pin in outputs(cell):
            node = net(prefix, pin["name"])
            lines += [f"X{node}_keeper {node} {node}_out VDD VSS {entry['keepers'][pin['name']]}",
                      f"C{node}_wire {node} 0 {WIRE_FF}f"]
        for pin in cell_inputs(cell)[0]:
            if pin != cell["clock"]:
                levels = [(values[pin], role) for values, role in entry["schedule"]]
                lines.append(f"V{net(prefix, pin)} {net(prefix, pin)} 0 {pwl(levels)}")

    used = variants(cells)
    lines += ["", "* switching threshold of each keeper inverter in use, swept as a share of the supply",
              *threshold_lines(used),
              "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop}p 0 10p",
              f"wrdata {TRAN_FILE} {' '.join(probes(cells))}",
              *sweep_lines(used, DC_STEM),
              ".endc", ".end", ""]
    return "\n".join(lines)


# the measurement

def switching_threshold(sweep, variant):
    """Input level at which the swept variant's output equals its input, which must happen once."""
    columns = sweep_columns(variant)
    for column in columns:
        if column not in sweep:
            raise MeasureError(f"the threshold sweep of {variant} has no column {column}")
    x, y = sweep[columns[0]], sweep[columns[1]]
    found = waveforms.crossings(x, y - x, 0.0, "fall")
    if len(found) != 1:
        raise MeasureError(f"the threshold sweep of {variant} has {len(found)} points where output equals input, "
                           f"not one")
    return float(found[0])


def thresholds(sweeps, used):
    """{variant: threshold in V} of every variant in used; a variant without its sweep is an error."""
    missing = [variant for variant in used if variant not in sweeps]
    if missing:
        raise MeasureError(f"no threshold sweep of {', '.join(missing)}")
    return {variant: switching_threshold(sweeps[variant], variant) for variant in used}


def node_keepers(cells):
    """{raw node: keeper inverter}, by the node's net in the deck."""
    return {net(entry["prefix"], pin): variant for entry in cells.values() for pin, variant in entry["keepers"].items()}


def phases(time, ck, vdd):
    """Evaluation phases: each CK rise through half the supply, to the fall after it."""
    rises = waveforms.crossings(time, ck, 0.5 * vdd, "rise")
    falls = waveforms.crossings(time, ck, 0.5 * vdd, "fall")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise MeasureError(f"CK rises at {rise * 1e12:.1f} ps and does not fall after it")
        found.append((float(rise), float(later[0])))
    return found


def level_at(time, values, moment):
    return float(np.interp(moment, time, values))


def logic(value, vdd, name, moment):
    if value > (1 - LOGIC) * vdd:
        return 1
    if value < LOGIC * vdd:
        return 0
    raise MeasureError(f"{name} is at {value:.3f} V at {moment * 1e12:.1f} ps, no logic level")


def check_cycle(waves, entry, cycle, phase, vdd):
    """The inputs are those of the sequence, rise only after CK has settled, and a test starts discharged."""
    time, ck = waves["time"], waves["v(ck)"]
    cell, prefix = entry["cell"], entry["prefix"]
    values, role = entry["schedule"][cycle]
    start, end = phase
    settle = (cycle * PERIOD + (INPUT_RISE + RAMP + DISCHARGE_FALL) / 2) * 1e-12
    if not start < settle < end:
        raise MeasureError(f"{cell['name']}, cycle {cycle}: the inputs settle outside the evaluation phase")

    read = {cell["clock"]: 1}
    rises = []
    for pin in cell_inputs(cell)[0]:
        if pin != cell["clock"]:
            signal = probe(net(prefix, pin))
            read[pin] = logic(level_at(time, waves[signal], settle), vdd, signal, settle)
            found = waveforms.crossings(time, waves[signal], LOGIC * vdd, "rise")
            rises += [t for t in found if start - 1e-9 < t < end]
    if read != values:
        raise MeasureError(f"{cell['name']}, cycle {cycle}: the inputs read {read}, not the sequence's {values}")
    if rises and level_at(time, ck, min(rises)) < SETTLED * vdd:
        raise MeasureError(f"{cell['name']}, cycle {cycle}: an input rises at {min(rises) * 1e12:.1f} ps, "
                           f"before CK has reached {SETTLED:.0%} of the supply")

    if role == "test":
        for inner in entry["inner"]:
            signal = probe(f"x{prefix}.{inner}")
            level = level_at(time, waves[signal], start)
            if level > DISCHARGED * vdd:
                raise MeasureError(f"{cell['name']}, cycle {cycle}: {signal} is at {level:.3f} V as evaluation "
                                   f"starts, so the test does not start from discharged inner nodes")


def lowest_levels(waves, cells, vdd):
    """For every raw node, by its net in the deck: its lowest voltage in the tests that keep it high, with
    that cycle and its inputs."""
    time = waves["time"]
    found = phases(time, waves["v(ck)"], vdd)
    if len(found) != cycle_count(cells):
        raise MeasureError(f"{len(found)} evaluation phases where the sequence has {cycle_count(cells)}")

    lowest = {}
    for name, entry in cells.items():
        cell, prefix = entry["cell"], entry["prefix"]
        for pin in outputs(cell):
            node = net(prefix, pin["name"])
            if node in lowest:
                raise MeasureError(f"raw node {node} is named in two cells")
            lowest[node] = (math.inf, None, None)
        for cycle, (values, role) in enumerate(entry["schedule"]):
            check_cycle(waves, entry, cycle, found[cycle], vdd)
            if role != "test":
                continue
            span = (time >= found[cycle][0]) & (time <= found[cycle][1])
            for pin in outputs(cell):
                if views.evaluate(pin["tree"], values):
                    node = net(prefix, pin["name"])
                    low = float(np.min(waves[probe(node)][span]))
                    if low < lowest[node][0]:
                        lowest[node] = (low, cycle, values)
        for pin in outputs(cell):
            if lowest[net(prefix, pin["name"])][1] is None:
                raise MeasureError(f"{name}: {pin['name']} stays high in no test of the sequence")
    return lowest


def measure(waves, sweeps, cells, vdd):
    """Figures in mV: the threshold of each variant, each raw node's lowest voltage and its margin over the
    threshold of its own keeper inverter, and the worst margin. sweeps holds the DC sweep of each variant."""
    found = thresholds(sweeps, variants(cells))
    lowest = lowest_levels(waves, cells, vdd)
    keeper = node_keepers(cells)
    figures = {f"threshold_{tag(variant)}_mv": level * 1e3 for variant, level in found.items()}
    for node, (low, _, _) in lowest.items():
        figures[f"{node.lower()}_low_mv"] = low * 1e3
        figures[f"{node.lower()}_margin_mv"] = (low - found[keeper[node]]) * 1e3
    figures["margin_mv"] = min(figures[f"{node.lower()}_margin_mv"] for node in lowest)
    return figures, lowest


def report(lowest, cells, figures):
    lines = ["# node keeper threshold_mv lowest_mv margin_mv cycle inputs"]
    keeper = node_keepers(cells)
    for node, (low, cycle, values) in lowest.items():
        threshold = figures[f"threshold_{tag(keeper[node])}_mv"]
        inputs = " ".join(f"{pin}={level}" for pin, level in values.items())
        lines.append(f"{node} {keeper[node]} {threshold:.1f} {low * 1e3:.1f} {low * 1e3 - threshold:.1f} {cycle} "
                     f"{inputs}")
    return "\n".join(lines) + "\n"


def main(argv=None, environ=None, cells=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    try:
        cells = read_cells() if cells is None else cells
        if argv == ["deck"]:
            DECK.write_text(deck_text(cells))
            print(DECK)
            return 0
        if argv:
            raise MeasureError(f"unknown arguments '{' '.join(argv)}'; give 'deck' or none")
        if not environ.get("SIGNOFF_DIR"):
            raise MeasureError("SIGNOFF_DIR is not set")
        vdd = waveforms.supply(environ)
        folder = Path(environ["SIGNOFF_DIR"])
        waves = waveforms.read_waveforms(folder / TRAN_FILE, probes(cells))
        sweeps = read_sweeps(folder, variants(cells), DC_STEM)
        figures, lowest = measure(waves, sweeps, cells, vdd)
        (folder / REPORT_FILE).write_text(report(lowest, cells, figures))
    except (MeasureError, views.ViewsError, OSError) as error:
        print(f"droop.py: {error}", file=sys.stderr)
        return 1
    waveforms.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
