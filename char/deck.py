"""ngspice decks of the characteriser: one cell, its fixture, a source per input, a load per output, and a
.control loop of transients that alter the sources and loads between runs."""

import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$")
INSTANCE_CELL = re.compile(r"(?im)^\s*x\S*\s+.*?\s(zgs_\w+)\s*$")
SUPPLY, GROUND = "VDD", "VSS"
DUT_SUPPLY = "vdut"

# default largest time step, so that a 50% crossing between two points is good to about a picosecond
MAX_STEP = 20e-12


class DeckError(Exception):
    pass


@dataclass
class Run:
    """One transient: each input's PULSE parameters, each output's load, the stop time and the file written."""
    name: str
    pulses: dict
    loads: dict
    stop: float
    vectors: list = field(default_factory=list)
    max_step: float = MAX_STEP
    method: str = "trap"


def level_pulse(level, vdd):
    value = vdd if level else 0.0
    return (value, value, 0.0, 1e-12, 1e-12, 1.0, 2.0)


def edge_pulse(start_level, at, ramp, vdd, back_at=None, back_ramp=None):
    """A level, an edge at 'at' lasting 'ramp', and, if back_at is given, the edge back at that time."""
    low, high = (0.0, vdd) if start_level == 0 else (vdd, 0.0)
    if back_at is None:
        return (low, high, at, ramp, ramp, 1.0, 2.0)
    width = back_at - at - ramp
    if width <= 0:
        raise DeckError(f"an edge back at {back_at:g} s starts before the first edge ends")
    return (low, high, at, ramp, back_ramp or ramp, width, 2.0)


def ports(netlist_text, cell):
    for name, words in SUBCKT.findall(netlist_text):
        if name == cell:
            return words.split()
    raise DeckError(f"no .subckt {cell} in its extracted netlist")


def fixture_cells(fixture):
    return sorted(set(INSTANCE_CELL.findall(fixture or "")))


def header(corner, pdk_root):
    models = f"{pdk_root}/{KIT_MODELS}"
    process = corner["process"]
    return [f".lib {models}/cornerMOSlv.lib mos_{process}",
            f".lib {models}/cornerMOShv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ",
            f".lib {models}/cornerHBT.lib hbt_typ",
            f".lib {models}/cornerDIO.lib dio_{process}",
            f".include {models}/sg13g2_bondpad.lib",
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}"]


def pulse_text(values):
    return " ".join(f"{value:.6g}" for value in values)


def harness(cell, cell_ports, inputs, outputs, fixture):
    """The cell on its own supply, the fixture on VDD, a source per input and a load per output."""
    nodes = [DUT_SUPPLY if port == SUPPLY else port for port in cell_ports]
    lines = [f"v_dut {DUT_SUPPLY} 0 {{vdd}}", f"v_fix {SUPPLY} 0 {{vdd}}", f"v_gnd {GROUND} 0 0",
             f"xdut {' '.join(nodes)} {cell}"]
    lines += [f"v_{pin.lower()} {pin} 0 PULSE(0 0 0 1p 1p 1 2)" for pin in inputs]
    lines += [f"c_{pin.lower()} {pin} 0 1e-18" for pin in outputs]
    lines += [line.strip() for line in (fixture or "").splitlines() if line.strip()]
    return lines


def run_commands(run):
    """The commands of one transient: its sources and loads, the run, its waveforms written, its plot freed."""
    lines = [f"alter @v_{pin.lower()}[pulse] = [ {pulse_text(values)} ]" for pin, values in run.pulses.items()]
    lines += [f"alter c_{pin.lower()} = {max(load, 1e-18):.6g}" for pin, load in run.loads.items()]
    return lines + [f"tran {run.max_step / 2:.3g} {run.stop:.6g} 0 {run.max_step:.3g}",
                    f"wrdata {run.name}.txt {' '.join(run.vectors)}", "destroy all"]


def control(runs):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    method = "trap"
    for run in runs:
        if run.method != method:
            lines.append(f"option method={run.method}")
            method = run.method
        lines += run_commands(run)
    return lines + ["quit", ".endc"]


def deck(cell, corner, netlists, fixture, inputs, outputs, runs, pdk_root):
    """Deck text; netlists maps each cell that the deck instantiates to its extracted netlist's text. Without
    runs (None) the deck has no .control block, for an interactive session."""
    if cell not in netlists:
        raise DeckError(f"no extracted netlist of {cell}")
    for name in fixture_cells(fixture):
        if name not in netlists:
            raise DeckError(f"the fixture of {cell} instantiates {name}, whose extracted netlist is missing")
    cell_ports = ports(netlists[cell], cell)
    if missing := (set(inputs) | set(outputs) | {SUPPLY, GROUND}) - set(cell_ports):
        raise DeckError(f"{cell}: the extracted netlist lacks port {', '.join(sorted(missing))}")
    lines = [f"* {cell} at {corner['name']}, written by char/characterise.py", *header(corner, pdk_root)]
    for name in [cell, *fixture_cells(fixture)]:
        lines.append(netlists[name].strip())
    lines += harness(cell, cell_ports, inputs, outputs, fixture)
    if runs is not None:
        lines += control(runs)
    return "\n".join(lines + [".end", ""])


def read_netlists(folder, names):
    found = {}
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise DeckError(f"{path}: no extracted netlist; run `make extracted` first")
        found[name] = path.read_text()
    return found
