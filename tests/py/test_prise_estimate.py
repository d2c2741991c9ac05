"""The rise of GP3 in zgs_zmodl_gp4_1 against a coupling estimate from the extracted capacitances, at tt.

GP3 has the smallest margin of the bench at both corners, in the test with EP3_N low and EP1_N high, which
follows an evaluation that charges mid and top. The pre-discharge device has taken mid back to ground by
then, so no charge is shared. As EP3_N falls, mid charges to VDD through the head and EP3_N's device, and
GP3, which floats, follows it through their wiring capacitance. The estimate is the charge that mid, EP3_N
and top bring through their wiring capacitance to GP3, over the whole capacitance of GP3: its wiring in the
cell and in the reader, 5 fF of wire, the junctions and overlaps of the devices on it, and the overlaps of
the reader's input device. It assumes that the off PMOS between mid and GP3 couples them no further, and it
leaves out the channel of the reader's off input device and leakage, which the test holds below 0.5 mV
between the settling of mid and the fall of CLK. The high inputs sit at the supply here, not at the
drooped level, since the estimate does not depend on it.
"""

import os
import sys
from pathlib import Path

import pytest

from built import extracted_netlists

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import prise  # noqa: E402
import run_study  # noqa: E402
import waveforms  # noqa: E402
from test_droop_estimate import devices, junction, overlap, wiring  # noqa: E402

CELL = "zgs_zmodl_gp4_1"
VDD = 1.2
TEST = {"CKB": 0, "EP3_N": 0, "EP1_N": 1}
READER_INPUT = "A"


def coupling(path, first, second):
    total = 0.0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and {first, second} == set(words[1:3]):
            total += float(words[3]) * 1e15
    return total


@pytest.fixture(scope="module")
def runs(tmp_path_factory, build_dir):
    folder = tmp_path_factory.mktemp("prise_estimate")
    keeper = prise.reader_keeper(prise.read_reader())
    names = (CELL, prise.READER, keeper, prise.droop.DRIVER)
    extracted = extracted_netlists(build_dir, names)

    cells = prise.read_cells(prefixes={CELL: "zgp"})
    charge = [entry for entry in cells[CELL]["schedule"] if entry[1] == "charge"]
    cells[CELL]["schedule"] = charge + [(TEST, "test")]
    levels = {node: VDD for node in set(prise.DRIVE.values())}
    text = prise.deck_text(cells, levels, prise.DRIVE, prise.read_reader(), READER_INPUT, keeper)
    includes = "\n".join(f".include {extracted / name}.spice" for name in names)
    deck = folder / "estimate.sp"
    deck.write_text(text.replace("\n.control", f"\n{includes}\n.control", 1))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    run_study.build(deck, run_study.corners()["typ_1p20V_25C"], folder / "run", pdk_root)
    run_study.simulate(folder / "run", pdk_root)
    waves = waveforms.read_waveforms(folder / "run" / prise.TRAN_FILE, prise.probes(cells))
    return {"cells": cells, "waves": waves, "levels": levels, "netlists": extracted}


def test_rise_matches_coupling(runs):
    waves, cells = runs["waves"], runs["cells"]
    entry = cells[CELL]
    time = waves["time"]
    phases = prise.evaluations(time, waves["v(ckb)"], VDD)
    assert len(phases) == len(entry["schedule"])
    inputs = prise.input_levels(cells, prise.DRIVE, runs["levels"])
    for cycle, phase in enumerate(phases):
        prise.check_cycle(waves, entry, cycle, phase, VDD, inputs)

    # levels before EP3_N falls, once mid has settled, and before CLK falls
    base = (len(phases) - 1) * prise.PERIOD
    last = prise.PERIOD // 2 + prise.CLK_RISE - prise.RAMP
    before, after, late = ((base + moment) * 1e-12 for moment in (prise.INPUT_FALL - 10, prise.INPUT_FALL + 600, last))
    nodes = ("v(zgp_gp3)", "v(xzgp.mid)", "v(xzgp.top)", "v(zgp_ep3_n)")
    gp3, mid, top, ep3 = ([prise.level_at(time, waves[name], moment) for moment in (before, after, late)]
                          for name in nodes)

    # the mechanism: mid starts discharged and charges in the test, and GP3 holds once it has
    assert abs(mid[0]) < 0.1 * VDD and mid[1] > 0.95 * VDD
    assert abs(gp3[2] - gp3[1]) < 0.5e-3
    measured = gp3[1] - gp3[0]

    # capacitance of GP3, with the PMOS junction reverse-biased by the supply and the NMOS one at zero
    netlist = runs["netlists"] / f"{CELL}.spice"
    reader = runs["netlists"] / f"{prise.READER}.spice"
    total = prise.droop.WIRE_FF + wiring(netlist, "GP3") + wiring(reader, READER_INPUT)
    for device in devices(netlist):
        for side in ("d", "s"):
            if device[side] == "GP3":
                total += junction(device, side, VDD if device["kind"] == "p" else 0.0) + overlap(device)
    total += sum(2 * overlap(device) for device in devices(reader) if device["g"] == READER_INPUT)

    charge = sum(coupling(netlist, "GP3", name) * (swing[1] - swing[0])
                 for name, swing in (("mid", mid), ("EP3_N", ep3), ("top", top)))
    estimate = charge / total

    print(f"GP3 {total:.2f} fF, {coupling(netlist, 'GP3', 'mid'):.3f} fF to mid, mid from {mid[0]:.3f} V to "
          f"{mid[1]:.3f} V: rise {measured * 1e3:.1f} mV, estimate {estimate * 1e3:.1f} mV, later drift "
          f"{(gp3[2] - gp3[1]) * 1e3:.3f} mV")
    assert measured == pytest.approx(estimate, rel=0.25)
