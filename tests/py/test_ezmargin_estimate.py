"""The early skew bound at tt against an estimate from the waveforms at zero skew.

With CKB early by s, a high P output is sampled s sooner and must already be above 90%, and it must be
pre-discharged before CKB falls again. So the bound is about half the period less the longer of the
evaluation time (CK's rise until the output passes 90%, plus the lead of CKB's start over its 50% point)
and the precharge time (CK's fall until the raw nodes are precharged and the output is below 10%).
"""

import os
import sys
import tomllib
from pathlib import Path

import pytest

from built import extracted_netlists

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import ezmargin  # noqa: E402
import run_study  # noqa: E402

CORNER = "typ_1p20V_25C"
HALF = ezmargin.RATED_PERIOD_PS / 2
# The search spans half the period in 5 steps of 47 ps to keep the test short. A bound beyond it passes at
# the far end, which the test refuses, since the comparison would then hold without a bracket.
FAR = ezmargin.RATED_PERIOD_PS / 2
STEPS = 5


@pytest.fixture(scope="module")
def search(tmp_path_factory, build_dir):
    folder = tmp_path_factory.mktemp("ezmargin_estimate")
    bench = next(entry for entry in tomllib.loads((ROOT / "signoff" / "zgs.toml").read_text())["bench"]
                 if entry["name"] == "ezmargin")
    extracted = extracted_netlists(build_dir, bench["cell"])

    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    corner = run_study.corners()[CORNER]
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(f".lib {pdk_root}/{run_study.KIT_FOLDER}/models/cornerMOSlv.lib mos_{corner['process']}\n"
                      f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n")
    netlist.write_text("".join((extracted / f"{cell}.spice").read_text() for cell in bench["cell"]))

    runs = ezmargin.Bench(folder, ezmargin.Simulator(header, netlist, pdk_root), corner["vdd"])
    runs.calibrate()
    zero, waves = runs.run(0.0, "zero")
    assert zero is None, zero
    times = ezmargin.phase_times(waves, runs.placed, corner["vdd"])
    bound, failing, trail = ezmargin.bisect(lambda skew_ps: runs.run(skew_ps, "early")[0], -FAR, STEPS)
    lead = -{level: offset for offset, level in runs.slowest[2]}[ezmargin.LOGIC]
    return {"times": times, "lead": lead, "bound": bound, "failing": failing, "trail": trail}


def test_early_bound_matches_the_estimate(search):
    evaluate, precharge = search["times"]
    estimate = HALF - max(evaluate + search["lead"], precharge)
    failure = next(failure for skew_ps, failure in search["trail"] if abs(skew_ps) == search["failing"])
    assert failure is not None, f"the search passes at its far end, {FAR:.0f} ps, so it brackets no bound"
    print(f"evaluation {evaluate:.1f} ps + lead {search['lead']:.1f} ps, precharge {precharge:.1f} ps: "
          f"estimate {estimate:.1f} ps, half period less the precharge alone {HALF - precharge:.1f} ps; "
          f"passes at {search['bound']:.1f} ps, fails at {search['failing']:.1f} ps ({failure})")
    assert 0.75 * search["bound"] <= estimate <= 1.25 * search["failing"]
