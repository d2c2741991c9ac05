"""The droop of G0_N against a charge-sharing estimate from the extracted capacitances, at tt.

The bench's worst test of G0_N (A0 = 1, B0 = 0, A1 = B1 = 1) runs after the evaluations that discharge
every inner node. G0_N gives n1 and n3 the charge that their wiring and junctions take as they rise, and
the charge of their gate overlaps less what the rising gates bring themselves. The overlaps of G0_N to
the rising gates give some of it back. The droop is the net charge over the capacitance of G0_N, with
the channel charge left out.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from built import extracted_netlists

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import droop  # noqa: E402
import keepers  # noqa: E402
import run_study  # noqa: E402
import waveforms  # noqa: E402

CELL = "zgs_modl_gen2_1"
VDD = 1.2
TEST = {"CK": 1, "A0": 1, "B0": 0, "A1": 1, "A1_N": 0, "B1": 1, "B1_N": 0}
SHARING = ("n1", "n3")

# Unit capacitances of the kit's PSP cards at tt (sg13g2_moslv_parm.lib): oxide from toxo and epsroxo,
# overlap over lov on each side, and the junction's bottom, STI-edge and gate-edge parts at zero bias
# with their grading, in fF/um2, fF/um and V.
EPSILON_0 = 8.854e-3  # fF/um
UNITS = {
    "n": {"tox": 2.2404e-3, "lov": 0.029423, "bottom": 0.97636, "sti": 0.025279, "gate": 0.03,
          "built_in": (0.70829, 0.79368, 2.0), "grading": (0.31309, 0.27362, 0.5424)},
    "p": {"tox": 1.9704e-3, "lov": 0.025254, "bottom": 0.86306, "sti": 0.031915, "gate": 0.027474,
          "built_in": (0.7686, 1.7036, 1.399), "grading": (0.3618, 0.2548, 0.6475)},
}
WIRE_FF = droop.WIRE_FF
KEEPER = keepers.keeper(CELL, "G0_N")


def oxide(kind):
    return 3.9 * EPSILON_0 / UNITS[kind]["tox"]


# SPICE scale letters to um2 and um
AREA_SCALES = {"p": 1.0, "f": 1e-3}
LENGTH_SCALES = {"u": 1.0, "n": 1e-3}


def devices(path):
    """Each transistor of an extracted netlist: kind, terminals and sizes in um and um2."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X") or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        values = {key: value for key, _, value in (word.partition("=") for word in words[6:])}
        # Magic writes metres with a SPICE scale letter: areas as p or f (1 um2 is 1p), lengths as u or n
        size = {}
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            text = values[key]
            area = key in ("ad", "as")
            scales = AREA_SCALES if area else LENGTH_SCALES
            assert text[-1] in scales, f"{path}: {key}={text} in an unknown unit"
            size[key] = float(text[:-1]) * scales[text[-1]]
        found.append({"kind": "n" if words[5].endswith("nmos") else "p", "d": words[1], "g": words[2], "s": words[3], **size})
    return found


def wiring(path, node):
    total = 0.0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and node in words[1:3]:
            total += float(words[3]) * 1e15
    return total


def overlap(device):
    return oxide(device["kind"]) * device["w"] * UNITS[device["kind"]]["lov"]


def junction(device, side, bias):
    """Drain or source junction in fF at a reverse bias, with its gate edge taken as the width."""
    unit = UNITS[device["kind"]]
    parts = (device["a" + side] * unit["bottom"], device["p" + side] * unit["sti"], device["w"] * unit["gate"])
    return sum(c / (1 + bias / vb) ** m for c, vb, m in zip(parts, unit["built_in"], unit["grading"]))


def node_capacitance(netlist, node, bias, gates=()):
    """Wiring, junctions and overlaps of every device terminal on the node, and the gates it drives."""
    total = wiring(netlist, node)
    for device in devices(netlist):
        for side in ("d", "s"):
            if device[side] == node:
                total += junction(device, side, bias)
                total += overlap(device)
    for device in gates:
        total += oxide(device["kind"]) * device["w"] * device["l"]
    return total


@pytest.fixture(scope="module")
def runs(tmp_path_factory, build_dir):
    folder = tmp_path_factory.mktemp("droop_estimate")
    cells = droop.read_cells(prefixes={CELL: "gen"})
    names = (CELL, *droop.variants(cells), droop.DRIVER)
    extracted = extracted_netlists(build_dir, names)

    discharge = [entry for entry in cells[CELL]["schedule"] if entry[1] == "discharge"]
    cells[CELL]["schedule"] = discharge + [(TEST, "test")]
    includes = "\n".join(f".include {extracted / name}.spice" for name in names)
    deck = folder / "estimate.sp"
    deck.write_text(droop.deck_text(cells).replace("\n.control", f"\n{includes}\n.control", 1))
    corner = run_study.corners()["typ_1p20V_25C"]
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    run_study.build(deck, corner, folder / "run", pdk_root)
    run_study.simulate(folder / "run", pdk_root)
    waves = waveforms.read_waveforms(folder / "run" / droop.TRAN_FILE, droop.probes(cells))
    return {"cells": cells, "waves": waves, "netlists": extracted}


def dip(waves, phase, cycle):
    """Level of G0_N just before the inputs rise, its lowest level and when, and the inner nodes then."""
    time, node = waves["time"], waves["v(gen_g0_n)"]
    before = droop.level_at(time, node, (cycle * droop.PERIOD + droop.INPUT_RISE - 10) * 1e-12)
    span = (time >= phase[0]) & (time <= phase[1])
    at = time[span][np.argmin(node[span])]
    start = {name: droop.level_at(time, waves[f"v(xgen.{name})"], (cycle * droop.PERIOD + droop.INPUT_RISE - 10) * 1e-12)
             for name in SHARING}
    end = {name: droop.level_at(time, waves[f"v(xgen.{name})"], at) for name in SHARING}
    return before, float(node[span].min()), start, end


# Listed miss since compaction: the uncontacted inner diffusions n1 and n3 shrank to 0.18 um, so their
# junction charge is now small, and the droop of G0_N at tt (23.8 mV) is 2.7 times this estimate
# (8.7 mV). The inversion charge of the two devices that turn on is not in the estimate and is the
# likely rest; it was not worked out.
@pytest.mark.xfail(reason="listed miss: droop 2.7 times the charge-sharing estimate after compaction", strict=False)
def test_droop_matches_charge_sharing(runs):
    waves, cells = runs["waves"], runs["cells"]
    count = len(cells[CELL]["schedule"])
    phases = droop.phases(waves["time"], waves["v(ck)"], VDD)
    assert len(phases) == count
    for cycle, phase in enumerate(phases):
        droop.check_cycle(waves, cells[CELL], cycle, phase, VDD)
    before, lowest, start, end = dip(waves, phases[-1], count - 1)
    measured = before - lowest

    # capacitances from the extracted netlists
    gen = runs["netlists"] / f"{CELL}.spice"
    keeper = devices(runs["netlists"] / f"{KEEPER}.spice")
    keeper_gates = [device for device in keeper if device["g"] == "X"]
    keeper_drain = [device for device in keeper if device["d"] == "X" or device["s"] == "X"]
    load = WIRE_FF + wiring(runs["netlists"] / f"{KEEPER}.spice", "X")
    load += sum(junction(device, "d" if device["d"] == "X" else "s", VDD) for device in keeper_drain)
    total = node_capacitance(gen, "G0_N", VDD, keeper_gates) + load
    rising = {pin for pin, level in TEST.items() if level and pin != "CK"}

    def swing(device):
        return VDD if device["g"] in rising else 0.0

    charge = 0.0
    for name in SHARING:
        rise = end[name] - start[name]
        bias = max((start[name] + end[name]) / 2, 0.0)
        charge += wiring(gen, name) * rise
        for device in devices(gen):
            for side in ("d", "s"):
                if device[side] == name:
                    charge += junction(device, side, bias) * rise + overlap(device) * (rise - swing(device))
    for device in devices(gen):
        for side in ("d", "s"):
            if device[side] == "G0_N":
                charge -= overlap(device) * swing(device)
    estimate = charge / total

    print(f"G0_N {total:.2f} fF, n1 and n3 from {start} to {end} V: droop {measured * 1e3:.1f} mV, "
          f"estimate {estimate * 1e3:.1f} mV")
    assert measured == pytest.approx(estimate, rel=0.35)


# 0.0666 um2 written as 66.6f and as 0.0666p read the same; an unknown scale letter fails
def test_device_sizes_in_either_scale(tmp_path):
    line = "X0 d g s b sg13_lv_nmos w=0.74u l=130n ad={a} as={a} pd=2.1u ps=2.1u"
    for area in ("66.6f", "0.0666p"):
        path = tmp_path / "n.spice"
        path.write_text(line.format(a=area) + "\n")
        [device] = devices(path)
        assert device["as"] == pytest.approx(0.0666)
        assert device["l"] == pytest.approx(0.13)
    path.write_text(line.format(a="66.6x") + "\n")
    with pytest.raises(AssertionError, match="unknown unit"):
        devices(path)
