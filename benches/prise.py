"""Rise of the pre-discharged P-block outputs while their function keeps them low, against the threshold of
the stage-3 gate that reads them.

Each deck runs on the extracted cells in a folder of its own. The droop deck gives the lowest level of the
raw nodes that drive the P blocks, each with its own keeper inverter, and DC sweeps of zgs_domino_ao21_1 give
the input level at which its raw node reaches the threshold of the keeper inverter that it carries. A
transient then runs every test vector of each P block after the evaluations that charge its inner nodes, with
its high inputs at that lowest level.
"""

import itertools
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import droop  # noqa: E402
import keepers  # noqa: E402
import run_study  # noqa: E402
import views  # noqa: E402
import waveforms  # noqa: E402
from droop import CLK_RISE, DISCHARGED, LOGIC, RAMP, SETTLED, level_at, net, outputs, probe  # noqa: E402
from waveforms import MeasureError  # noqa: E402

GENERATOR = "benches/prise.py"
DESCRIPTION = ROOT / "char" / "cells.toml"
TRAN_FILE = "prise_tran.txt"
DC_STEM = "prise_reader"
REPORT_FILE = "prise_cells.txt"

# cells under test and the prefix of their nets in the deck
CELLS = {"zgs_zmodl_gg4_1": "zgg", "zgs_zmodl_gp4_1": "zgp", "zgs_ezmodl_gg4_1": "ezgg", "zgs_ezmodl_gp4_1": "ezgp"}

# the N stacks of the droop bench whose raw nodes drive the P-block inputs in the slice
DRIVERS = {"zgs_modl_gen2_1": "gen", "zgs_modl_prop2_1": "prop"}
DRIVE = {"EG3_N": "gen_EG1_N", "EG1_N": "gen_EG1_N", "EP3_N": "prop_EP1_N", "EP1_N": "prop_EP1_N"}

# The reader's other inputs while one of them is swept, chosen so that the swept input alone closes the path.
READER = "zgs_domino_ao21_1"
READER_SIDES = {"A": {"B": 0, "C": 0}, "B": {"A": 0, "C": 1}, "C": {"A": 0, "B": 1}}

# a high input must hold its driving level to within this, in V
LEVEL_TOLERANCE = 1e-3

# One cycle in ps, pre-discharge first, twice the droop bench's period. The inputs fall once CKB has
# settled low, which at the slow corner takes until about 1.4 ns with the P blocks on CKB. A footed cell's
# inputs return as CKB rises, the way the raw nodes rise behind CK. A footless cell may see CKB high only
# with every input high, so its inputs are back before CLK falls.
PERIOD = 4000
INPUT_FALL = 1600
FOOTED_RETURN = 2900
FOOTLESS_RETURN = 2500


# cells and their sequences

def footless(path, cell):
    """Whether no PMOS of the schematic has the clock on its gate."""
    _, found = droop.devices(path, cell["name"])
    return not [words for words in found if "pmos" in words[5].lower() and words[2] == cell["clock"]]


def schedule(cell):
    """(input levels, role) of each evaluation: for every test vector, the charging vectors, then the test.

    A level of 1 is a high input, whose PMOS is off. Charging vectors take every output high, and test vectors
    are the others.
    """
    names, free, clock = droop.cell_inputs(cell)
    charge, tests = [], []
    for bits in itertools.product((0, 1), repeat=len(free)):
        values = {clock: 0, **dict(zip(free, bits))}
        levels = [views.evaluate(pin["tree"], values) for pin in outputs(cell)]
        (charge if all(levels) else tests).append(values)
    if not charge or not tests:
        raise MeasureError(f"{cell['name']}: no input vector takes every output high, or none keeps one low")
    entries = []
    for values in tests:
        entries += [(vector, "charge") for vector in charge]
        entries.append((values, "test"))
    return entries


def read_cells(description=DESCRIPTION, cdl_folder=ROOT / "cells", prefixes=CELLS):
    """Each P block under test: its description, net prefix, inner nets, whether it is footless, and its sequence."""
    table = views.read_description(description)
    missing = [name for name in prefixes if name not in table]
    if missing:
        raise MeasureError(f"{description}: no description of {', '.join(missing)}")
    cells = {}
    for name, prefix in prefixes.items():
        cdl = Path(cdl_folder) / f"{name}.cdl"
        cells[name] = {"cell": table[name], "prefix": prefix, "inner": droop.inner_nets(cdl, name),
                       "footless": footless(cdl, table[name]), "schedule": schedule(table[name])}
    return cells


def read_reader(description=DESCRIPTION):
    table = views.read_description(description)
    if READER not in table:
        raise MeasureError(f"{description}: no description of {READER}")
    return table[READER]


def reader_keeper(reader, choose=keepers.keeper):
    """The keeper inverter on the reader's raw node."""
    found = [pin["name"] for pin in outputs(reader)]
    if len(found) != 1:
        raise MeasureError(f"{READER} has {len(found)} raw nodes, not one")
    return choose(READER, found[0])


def setup():
    """What the bench simulates: the droop bench's driving cells, the P blocks, the reader with its keeper
    inverter and the drive map."""
    reader = read_reader()
    return {"drivers": droop.read_cells(prefixes=DRIVERS), "cells": read_cells(), "reader": reader,
            "keeper": reader_keeper(reader), "drive": DRIVE}


def inputs(cell):
    return [pin for pin in droop.cell_inputs(cell)[0] if pin != cell["clock"]]


def returns(entry):
    return FOOTLESS_RETURN if entry["footless"] else FOOTED_RETURN


def probes(cells):
    names = ["v(ckb)"]
    for entry in cells.values():
        cell, prefix = entry["cell"], entry["prefix"]
        names += [probe(net(prefix, pin["name"])) for pin in outputs(cell)]
        names += [probe(net(prefix, pin)) for pin in inputs(cell)]
        names += [probe(f"x{prefix}.{inner}") for inner in entry["inner"]]
    return names


def reader_probes(pin):
    return [probe(f"read_{pin}_in"), probe(f"read_{pin}_raw")]


def reader_file(pin):
    return f"{DC_STEM}_input_{pin}.txt"


# the decks

def reader_pins(reader, pin, node, raw, clock):
    """The reader's port nets: node on input pin, the other inputs as READER_SIDES sets them, raw on the output
    and clock on CK."""
    if pin not in READER_SIDES:
        raise MeasureError(f"{READER} has no reader input {pin}")
    sides = READER_SIDES[pin]
    nets = []
    for port in reader["pins"]:
        name = port["name"]
        if name == pin:
            nets.append(node)
        elif name == reader["clock"]:
            nets.append(clock)
        elif port["direction"] == "output":
            nets.append(raw)
        elif name in sides:
            nets.append("VDD" if sides[name] else "0")
        else:
            raise MeasureError(f"{READER}: input {name} has no level beside {pin}")
    return nets


def reader_deck_text(reader, keeper):
    """The threshold of the reader's keeper inverter, then each reader input, each in a DC sweep of its own."""
    lines = [f"zgs prise: the input levels at which {READER} reaches the threshold of {keeper}",
             f"* Generated by {GENERATOR}; do not edit.", "", "Vdd VDD 0 {vdd}", "Vss VSS 0 0",
             "", f"* switching threshold of {keeper}, swept as a share of the supply", *droop.threshold_lines([keeper])]
    for pin in READER_SIDES:
        node = f"read_{pin}"
        raw = f"{node}_raw"
        nets = reader_pins(reader, pin, f"{node}_in", raw, "VDD")
        # The keeper holds the raw node low as well as high at a low input, so the sweep must start high.
        lines += ["", f"* {READER} with input {pin} swept, CK high, and its keeper inverter",
                  f"X{node} {' '.join(nets)} VDD VSS {READER}",
                  f"X{node}_keeper {raw} {node}_out VDD VSS {keeper}",
                  f"V{node}_share {node}_share 0 0",
                  f"B{node}_in {node}_in 0 V = {{vdd}} * v({node}_share)",
                  f".nodeset v({raw})={{vdd}} v({node}_out)=0"]
    # One sweep per input: as one raw node falls, ngspice may restart the operating point with gmin stepping,
    # and the restart drops every other raw node onto the branch that its keeper holds low.
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              *droop.sweep_lines([keeper], DC_STEM)]
    for pin in READER_SIDES:
        lines += [f"dc Vread_{pin}_share {droop.SHARE_STEPS}", f"wrdata {reader_file(pin)} {' '.join(reader_probes(pin))}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pattern(lows, back):
    """PWL text of an input's 0/1 pattern, low from INPUT_FALL to back in each cycle listed in lows."""
    points = ["0 1"]
    for cycle in lows:
        fall, rise = cycle * PERIOD + INPUT_FALL, cycle * PERIOD + back
        points += [f"{fall}p 1", f"{fall + RAMP:.3f}p 0", f"{rise}p 0", f"{rise + RAMP:.3f}p 1"]
    rows = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def level_name(node):
    return f"level_{node.lower()}"


def deck_text(cells, levels, drive, reader, reader_input, keeper):
    """levels: the high level in V of each driving raw node, by its net in the droop deck. keeper: the
    reader's keeper inverter."""
    stop = droop.cycle_count(cells) * PERIOD + CLK_RISE // 2
    lines = [f"zgs prise: outputs of {' and '.join(cells)} while they must stay low",
             f"* Generated by {GENERATOR}; do not edit.", f".param tramp = {RAMP}p",
             *(f".param {level_name(node)} = {level:.6f}" for node, level in sorted(levels.items())),
             "", "Vdd VDD 0 {vdd}", "Vss VSS 0 0",
             "", "* clock driver at the loads of the slice", *droop.clock_lines(PERIOD)]
    for name, entry in cells.items():
        cell, prefix = entry["cell"], entry["prefix"]
        nets = ["CKB" if pin["name"] == cell["clock"] else net(prefix, pin["name"]) for pin in cell["pins"]]
        lines += ["", f"* {name}, each output on input {reader_input} of {READER} with its keeper inverter {keeper}, "
                      f"and {droop.WIRE_FF} fF of wire",
                  f"X{prefix} {' '.join(nets)} VDD VSS {name}"]
        for pin in outputs(cell):
            node = net(prefix, pin["name"])
            raw = f"{node}_read"
            ports = reader_pins(reader, reader_input, node, raw, "CK")
            lines += [f"X{node}_reader {' '.join(ports)} VDD VSS {READER}",
                      f"X{node}_keeper {raw} {raw}_out VDD VSS {keeper}",
                      f"C{node}_wire {node} 0 {droop.WIRE_FF}f"]
        for pin in inputs(cell):
            if drive.get(pin) not in levels:
                raise MeasureError(f"{name}: no driving level for input {pin}")
            source = net(prefix, pin)
            lows = [cycle for cycle, (values, _) in enumerate(entry["schedule"]) if not values[pin]]
            lines += [f"V{source}_pattern {source}_pattern 0 {pattern(lows, returns(entry))}",
                      f"B{source} {source} 0 V = {{{level_name(drive[pin])}}} * v({source}_pattern)"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop}p 0 10p",
              f"wrdata {TRAN_FILE} {' '.join(probes(cells))}", ".endc", ".end", ""]
    return "\n".join(lines)


# the measurement

def read_reader_sweeps(folder, keeper):
    """{keeper: its threshold sweep, reader input: its sweep} from the files of the reader deck in folder."""
    sweeps = droop.read_sweeps(folder, [keeper], DC_STEM)
    for pin in READER_SIDES:
        sweeps[pin] = waveforms.read_waveforms(Path(folder) / reader_file(pin), reader_probes(pin), axis="v-sweep")
    return sweeps


def reader_levels(sweeps, keeper, vdd):
    """The threshold of the reader's keeper inverter and, for each reader input, the level at which the raw node
    falls through it. sweeps holds the keeper's sweep by its name and each input's by the pin."""
    missing = [name for name in (keeper, *READER_SIDES) if name not in sweeps]
    if missing:
        raise MeasureError(f"the reader run has no sweep of {', '.join(missing)}")
    threshold = droop.switching_threshold(sweeps[keeper], keeper)
    found = {}
    for pin in READER_SIDES:
        columns = reader_probes(pin)
        for column in columns:
            if column not in sweeps[pin]:
                raise MeasureError(f"the sweep of {READER} input {pin} has no column {column}")
        level, raw = (sweeps[pin][column] for column in columns)
        if raw[0] < SETTLED * vdd:
            raise MeasureError(f"{READER} with input {pin} swept: its raw node starts at {raw[0]:.3f} V, not high, "
                               f"so the sweep follows the branch that the keeper holds low")
        crossings = waveforms.crossings(level, raw, threshold, "fall")
        if len(crossings) != 1:
            raise MeasureError(f"{READER} with input {pin} swept: its raw node falls through the threshold "
                               f"{len(crossings)} times, not once")
        found[pin] = float(crossings[0])
    return threshold, found


def evaluations(time, ckb, vdd):
    """Evaluation phases: each CKB fall through half the supply, to the rise after it."""
    falls = waveforms.crossings(time, ckb, 0.5 * vdd, "fall")
    rises = waveforms.crossings(time, ckb, 0.5 * vdd, "rise")
    found = []
    for fall in falls:
        later = rises[rises > fall]
        if len(later) == 0:
            raise MeasureError(f"CKB falls at {fall * 1e12:.1f} ps and does not rise after it")
        found.append((float(fall), float(later[0])))
    return found


def check_falls(waves, entry, phases, vdd):
    """Every input falls inside an evaluation phase, once CKB has settled low."""
    time, ckb = waves["time"], waves["v(ckb)"]
    for pin in inputs(entry["cell"]):
        signal = probe(net(entry["prefix"], pin))
        for moment in waveforms.crossings(time, waves[signal], (1 - LOGIC) * vdd, "fall"):
            inside = any(start < moment < end for start, end in phases)
            if not inside or level_at(time, ckb, moment) > (1 - SETTLED) * vdd:
                raise MeasureError(f"{entry['cell']['name']}: {signal} falls at {moment * 1e12:.1f} ps, before CKB has "
                                   f"settled below {1 - SETTLED:.0%} of the supply")


def check_cycle(waves, entry, cycle, phase, vdd, levels):
    """The inputs are those of the sequence, high ones at their driving level in levels (by probe), all high as
    the evaluation starts and a footless cell's high again as CKB rises. Every output starts discharged, and a
    charging cycle takes them high. Returns the end of the judged span: the end of the phase, or the first
    return of an input if that is earlier."""
    time, ckb = waves["time"], waves["v(ckb)"]
    cell, prefix = entry["cell"], entry["prefix"]
    values, role = entry["schedule"][cycle]
    start, end = phase
    name = f"{cell['name']}, cycle {cycle}"
    settle = (cycle * PERIOD + (INPUT_FALL + RAMP + returns(entry)) / 2) * 1e-12
    if not start < settle < end:
        raise MeasureError(f"{name}: the inputs settle outside the evaluation phase")

    read, back = {cell["clock"]: 0}, end
    for pin in inputs(cell):
        signal = probe(net(prefix, pin))
        if droop.logic(level_at(time, waves[signal], start), vdd, signal, start) != 1:
            raise MeasureError(f"{name}: {signal} is low as the evaluation starts")
        level = level_at(time, waves[signal], settle)
        read[pin] = droop.logic(level, vdd, signal, settle)
        if read[pin] and abs(level - levels[signal]) > LEVEL_TOLERANCE:
            raise MeasureError(f"{name}: {signal} is at {level:.4f} V, not at its driving level {levels[signal]:.4f} V")
        back = min([back] + [t for t in waveforms.crossings(time, waves[signal], LOGIC * vdd, "rise") if settle < t])
    if read != values:
        raise MeasureError(f"{name}: the inputs read {read}, not the sequence's {values}")

    if entry["footless"]:
        rising = [t for t in waveforms.crossings(time, ckb, LOGIC * vdd, "rise") if start < t <= end]
        if not rising:
            raise MeasureError(f"{name}: CKB does not rise at the end of the evaluation")
        for pin in inputs(cell):
            signal = probe(net(prefix, pin))
            level = level_at(time, waves[signal], rising[-1])
            if level < (1 - LOGIC) * vdd:
                raise MeasureError(f"{name}: {signal} is at {level:.3f} V as CKB rises, so the footless cell sees "
                                   f"CKB high with an input low")

    span = (time >= start) & (time <= end)
    for pin in outputs(cell):
        signal = probe(net(prefix, pin["name"]))
        level = level_at(time, waves[signal], start)
        if level > DISCHARGED * vdd:
            raise MeasureError(f"{name}: {signal} is at {level:.3f} V as the evaluation starts, not discharged")
        if role == "charge" and np.max(waves[signal][span]) < SETTLED * vdd:
            raise MeasureError(f"{name}: {signal} does not rise to {SETTLED:.0%} of the supply in a charging cycle")
    return back


def input_levels(cells, drive, drive_levels):
    """The high level of every input, by its probe, from the level of the raw node that drives it."""
    found = {}
    for name, entry in cells.items():
        for pin in inputs(entry["cell"]):
            if drive.get(pin) not in drive_levels:
                raise MeasureError(f"{name}: no driving level for input {pin}")
            found[probe(net(entry["prefix"], pin))] = drive_levels[drive[pin]]
    return found


def highest_levels(waves, cells, vdd, levels):
    """For every output, by its net in the deck: its highest voltage in the tests that keep it low, with that
    cycle and its inputs. levels gives the high level of each input by its probe."""
    time = waves["time"]
    phases = evaluations(time, waves["v(ckb)"], vdd)
    if len(phases) != droop.cycle_count(cells):
        raise MeasureError(f"{len(phases)} evaluation phases where the sequence has {droop.cycle_count(cells)}")

    highest = {}
    for name, entry in cells.items():
        cell, prefix = entry["cell"], entry["prefix"]
        check_falls(waves, entry, phases, vdd)
        charged = {inner: 0.0 for inner in entry["inner"]}
        for pin in outputs(cell):
            highest[net(prefix, pin["name"])] = (-np.inf, None, None)
        for cycle, (values, role) in enumerate(entry["schedule"]):
            back = check_cycle(waves, entry, cycle, phases[cycle], vdd, levels)
            span = (time >= phases[cycle][0]) & (time <= back)
            if role == "charge":
                for inner in charged:
                    charged[inner] = max(charged[inner], float(np.max(waves[probe(f"x{prefix}.{inner}")][span])))
                continue
            for inner, level in charged.items():
                if level < SETTLED * vdd:
                    raise MeasureError(f"{name}, cycle {cycle}: {inner} reached only {level:.3f} V in the charging "
                                       f"cycles before the test, so the test does not follow charged inner nodes")
            charged = {inner: 0.0 for inner in entry["inner"]}
            for pin in outputs(cell):
                if not views.evaluate(pin["tree"], values):
                    node = net(prefix, pin["name"])
                    high = float(np.max(waves[probe(node)][span]))
                    if high > highest[node][0]:
                        highest[node] = (high, cycle, values)
        for pin in outputs(cell):
            if highest[net(prefix, pin["name"])][1] is None:
                raise MeasureError(f"{name}: {pin['name']} stays low in no test of the sequence")
    return highest


def measure(waves, sweeps, keeper, cells, drive, drive_levels, vdd):
    """Figures in mV: the driving levels, the threshold of the reader's keeper inverter, the reader's levels and
    threshold, each output's highest voltage and margin, and the worst margin. sweeps: as reader_levels takes them."""
    switching, reader = reader_levels(sweeps, keeper, vdd)
    threshold = min(reader.values())
    highest = highest_levels(waves, cells, vdd, input_levels(cells, drive, drive_levels))
    figures = {f"{node.lower()}_drive_mv": level * 1e3 for node, level in sorted(drive_levels.items())}
    figures[f"threshold_{droop.tag(keeper)}_mv"] = switching * 1e3
    figures |= {f"reader_{pin.lower()}_mv": level * 1e3 for pin, level in reader.items()}
    figures["reader_threshold_mv"] = threshold * 1e3
    for node, (high, _, _) in highest.items():
        figures[f"{node.lower()}_high_mv"] = high * 1e3
        figures[f"{node.lower()}_margin_mv"] = (threshold - high) * 1e3
    figures["margin_mv"] = min(figures[f"{node.lower()}_margin_mv"] for node in highest)
    return figures, highest


def report(cells, highest, threshold_mv, reader_input, keeper):
    lines = [f"# outputs on input {reader_input} of {READER} with {keeper}; reader threshold {threshold_mv:.1f} mV",
             "# cell output highest_mv margin_mv cycle inputs"]
    for name, entry in cells.items():
        for pin in outputs(entry["cell"]):
            high, cycle, values = highest[net(entry["prefix"], pin["name"])]
            levels = " ".join(f"{key}={level}" for key, level in values.items())
            lines.append(f"{name} {pin['name']} {high * 1e3:.1f} {threshold_mv - high * 1e3:.1f} {cycle} {levels}")
    return "\n".join(lines) + "\n"


# the runs

def simulate(text, folder, environ):
    """Runs a deck in its own folder with the corner's header and the bench's extracted cells."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environ.get(key):
            raise MeasureError(f"{key} is not set")
    run_study.run_deck(text, folder, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                       Path(environ.get("PDK_ROOT", "/opt/pdk")))


def main(argv=None, environ=None, bench=None, run=simulate):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    try:
        if argv:
            raise MeasureError(f"unknown arguments '{' '.join(argv)}'; the bench takes none")
        if not environ.get("SIGNOFF_DIR"):
            raise MeasureError("SIGNOFF_DIR is not set")
        vdd = waveforms.supply(environ)
        folder = Path(environ["SIGNOFF_DIR"])
        bench = setup() if bench is None else bench
        drivers, cells, reader, drive = bench["drivers"], bench["cells"], bench["reader"], bench["drive"]
        keeper = bench["keeper"]

        # lowest levels of the driving raw nodes
        run(droop.deck_text(drivers), folder / "droop", environ)
        waves = waveforms.read_waveforms(folder / "droop" / droop.TRAN_FILE, droop.probes(drivers))
        sweeps = droop.read_sweeps(folder / "droop", droop.variants(drivers), droop.DC_STEM)
        _, lowest = droop.measure(waves, sweeps, drivers, vdd)
        missing = sorted(set(drive.values()) - set(lowest))
        if missing:
            raise MeasureError(f"the droop run has no raw node {', '.join(missing)}")
        drive_levels = {node: lowest[node][0] for node in set(drive.values())}

        # reader levels, which also choose the reader input that loads the outputs
        run(reader_deck_text(reader, keeper), folder / "reader", environ)
        sweeps = read_reader_sweeps(folder / "reader", keeper)
        _, levels = reader_levels(sweeps, keeper, vdd)
        reader_input = min(levels, key=levels.get)

        # the P blocks
        run(deck_text(cells, drive_levels, drive, reader, reader_input, keeper), folder / "prise", environ)
        waves = waveforms.read_waveforms(folder / "prise" / TRAN_FILE, probes(cells))
        figures, highest = measure(waves, sweeps, keeper, cells, drive, drive_levels, vdd)
        (folder / REPORT_FILE).write_text(report(cells, highest, figures["reader_threshold_mv"], reader_input, keeper))
    except (MeasureError, views.ViewsError, run_study.RunError, OSError) as error:
        print(f"prise.py: {error}", file=sys.stderr)
        return 1
    waveforms.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
