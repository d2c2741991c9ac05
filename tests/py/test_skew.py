import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import run_study  # noqa: E402
import skew  # noqa: E402
import waveforms  # noqa: E402
from shared_build import build_once  # noqa: E402

VDD = 1.2
PS = 1e-12


def trapezoid(time, rise_at, fall_at, rise_slew=50 * PS, fall_slew=50 * PS):
    """A pulse whose 50% points lie at rise_at and fall_at, with linear 0-100% edges of the given times."""
    up = np.clip((time - rise_at) / rise_slew + 0.5, 0, 1)
    down = np.clip((time - fall_at) / fall_slew + 0.5, 0, 1)
    return VDD * (up - down if rise_at < fall_at else 1 + up - down)


def waves(ck_rise, ckb_fall, ck_fall, ckb_rise, ck_slews=(50 * PS, 50 * PS)):
    """CLK rises at 200 ps and falls at 1200 ps; the outputs are given as delays from those edges."""
    time = np.arange(0, 2400 * PS, 1 * PS)
    return {
        "time": time,
        "v(clk)": trapezoid(time, 200 * PS, 1200 * PS, 40 * PS, 40 * PS),
        "v(ck)": trapezoid(time, 200 * PS + ck_rise, 1200 * PS + ck_fall, *ck_slews),
        "v(ckb)": trapezoid(time, 1200 * PS + ckb_rise, 200 * PS + ckb_fall, 30 * PS, 30 * PS),
    }


def write_waves(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


# synthetic edges

def test_delays_and_skews_with_ck_leading():
    figures = skew.measure(waves(ck_rise=90 * PS, ckb_fall=100 * PS, ck_fall=110 * PS, ckb_rise=104 * PS), VDD)
    assert figures["ck_rise_ps"] == pytest.approx(90, abs=0.01)
    assert figures["ckb_fall_ps"] == pytest.approx(100, abs=0.01)
    assert figures["ck_fall_ps"] == pytest.approx(110, abs=0.01)
    assert figures["ckb_rise_ps"] == pytest.approx(104, abs=0.01)
    assert figures["skew_ckrise_ps"] == pytest.approx(10, abs=0.01)
    assert figures["skew_ckfall_ps"] == pytest.approx(-6, abs=0.01)
    assert figures["worst_skew_ps"] == pytest.approx(10, abs=0.01)


def test_worst_skew_negative_when_ckb_leads():
    figures = skew.measure(waves(ck_rise=100 * PS, ckb_fall=92 * PS, ck_fall=100 * PS, ckb_rise=104 * PS), VDD)
    assert figures["skew_ckrise_ps"] == pytest.approx(-8, abs=0.01)
    assert figures["skew_ckfall_ps"] == pytest.approx(4, abs=0.01)
    assert figures["worst_skew_ps"] == pytest.approx(-8, abs=0.01)


def test_worst_skew_from_the_falling_edge():
    figures = skew.measure(waves(ck_rise=100 * PS, ckb_fall=103 * PS, ck_fall=100 * PS, ckb_rise=93 * PS), VDD)
    assert figures["worst_skew_ps"] == pytest.approx(-7, abs=0.01)


@pytest.mark.parametrize("first, second, expected", [(3, -7, -7), (-7, 3, -7), (-3, 7, 7), (7, -3, 7), (5, -5, 5)])
def test_worst_keeps_sign_in_both_orders(first, second, expected):
    assert skew.worst(first, second) == expected


@pytest.mark.parametrize("slews, expected", [((40, 60), 60), ((60, 40), 60)])
def test_ck_slew_is_the_greater(slews, expected):
    figures = skew.measure(waves(90 * PS, 90 * PS, 90 * PS, 90 * PS, ck_slews=tuple(s / 0.6 * PS for s in slews)), VDD)
    assert figures["ck_rise_slew_ps"] == pytest.approx(slews[0], abs=0.05)
    assert figures["ck_fall_slew_ps"] == pytest.approx(slews[1], abs=0.05)
    assert figures["ck_slew_ps"] == pytest.approx(expected, abs=0.05)


def test_rise_slew_starts_at_the_last_low_crossing():
    data = waves(100 * PS, 100 * PS, 100 * PS, 100 * PS, ck_slews=(50 / 0.6 * PS, 50 / 0.6 * PS))
    # a bump through 20% that returns low 60 ps before the real edge
    bump = (data["time"] > 200 * PS) & (data["time"] < 220 * PS)
    data["v(ck)"] = np.where(bump, 0.3 * VDD, data["v(ck)"])
    assert skew.measure(data, VDD)["ck_rise_slew_ps"] == pytest.approx(50, abs=0.05)


# limits

@pytest.mark.parametrize("peak, found", [(0.5 * VDD - 1e-3, False), (0.5 * VDD + 1e-3, True)])
def test_ck_peak_just_either_side_of_half_supply(peak, found):
    data = waves(90 * PS, 90 * PS, 90 * PS, 90 * PS)
    data["v(ck)"] = np.minimum(data["v(ck)"], peak)
    if found:
        assert waveforms.crossing(data["time"], data["v(ck)"], 0.5 * VDD, "rise", 0, 1, "CK") > 0
    else:
        with pytest.raises(waveforms.MeasureError, match="CK does not rise"):
            skew.measure(data, VDD)


@pytest.mark.parametrize("share, passes", [(0.009, True), (0.011, False), (-0.009, True), (-0.011, False)])
def test_clk_swing_just_either_side_of_tolerance(share, passes):
    data = waves(90 * PS, 90 * PS, 90 * PS, 90 * PS)
    data["v(clk)"] = data["v(clk)"] * (1 + share)
    if passes:
        skew.measure(data, VDD)
    else:
        with pytest.raises(waveforms.MeasureError, match="CLK swings"):
            skew.measure(data, VDD)


# missing and garbled inputs

def test_missing_ck_fall_is_an_error():
    data = waves(90 * PS, 90 * PS, 90 * PS, 90 * PS)
    data["v(ck)"] = np.where(data["time"] > 1000 * PS, VDD, data["v(ck)"])
    with pytest.raises(waveforms.MeasureError, match="CK does not fall"):
        skew.measure(data, VDD)


def test_ckb_edge_in_the_wrong_phase_is_an_error():
    # CKB falls only after CLK has fallen again, which is no response to the CLK rise.
    data = waves(90 * PS, 1100 * PS, 90 * PS, 1300 * PS)
    with pytest.raises(waveforms.MeasureError, match="CKB does not fall"):
        skew.measure(data, VDD)


def run_main(folder, vdd="1.2"):
    environ = {"SIGNOFF_DIR": str(folder)}
    if vdd is not None:
        environ["SIGNOFF_VDD"] = vdd
    return skew.main(environ)


def test_main_prints_every_figure(tmp_path, capsys):
    write_waves(tmp_path / skew.WAVE_FILE, waves(90 * PS, 100 * PS, 110 * PS, 104 * PS))
    assert run_main(tmp_path) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert set(printed) >= {"ck_rise_ps", "ck_fall_ps", "ckb_rise_ps", "ckb_fall_ps", "skew_ckrise_ps",
                            "skew_ckfall_ps", "worst_skew_ps", "ck_slew_ps"}
    assert float(printed["worst_skew_ps"]) == pytest.approx(10, abs=0.01)


def test_main_fails_on_missing_crossing(tmp_path):
    data = waves(90 * PS, 90 * PS, 90 * PS, 90 * PS)
    data["v(ckb)"] = np.full_like(data["time"], VDD)
    write_waves(tmp_path / skew.WAVE_FILE, data)
    assert run_main(tmp_path) == 1


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert run_main(tmp_path) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("text, complaint", [
    ("", "empty"),
    ("time v(clk) v(ck)\n0 0 0\n1e-12 0 0\n", "no column for v\\(ckb\\)"),
    ("time v(clk) v(ck) v(ckb)\n0 0 0 1.2\n1e-12 0 zero 1.2\n", "not a number"),
    ("time v(clk) v(ck) v(ckb)\n0 0 0 1.2\n1e-12 0 0\n", "3 values"),
    ("time v(clk) v(ck) v(ckb)\n0 0 0 1.2\n0 0 0 1.2\n", "time does not rise"),
    ("time v(clk) v(ck) v(ckb)\n0 0 0 1.2\n", "fewer than two"),
    ("0 0 0 1.2\n1e-12 0 0 1.2\n", "first line"),
    ("time v(clk) v(ck) v(ckb)\n0 0 nan 1.2\n1e-12 0 0 1.2\n", "not finite"),
])
def test_garbled_file_fails(tmp_path, capsys, text, complaint):
    (tmp_path / skew.WAVE_FILE).write_text(text)
    assert run_main(tmp_path) == 1
    assert re.search(complaint, capsys.readouterr().err)


@pytest.mark.parametrize("vdd", [None, "", "1.2V", "-1.2", "nan"])
def test_bad_supply_fails(tmp_path, vdd):
    write_waves(tmp_path / skew.WAVE_FILE, waves(90 * PS, 100 * PS, 110 * PS, 104 * PS))
    assert run_main(tmp_path, vdd) == 1


def test_script_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "skew.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert done.returncode != 0
    assert "skew.py:" in done.stderr


# second simulation: ideal sources 20 ps apart

IDEAL_DECK = """ideal edges 20 ps apart
Vclk CLK 0 PWL(0 0 200p 0 240p 1.2 1200p 1.2 1240p 0)
* CKB falls 20 ps after CK rises, and rises 20 ps before CK falls
Vck CK 0 PWL(0 0 280p 0 330p 1.2 1300p 1.2 1350p 0)
Vckb CKB 0 PWL(0 1.2 285p 1.2 365p 0 1280p 0 1330p 1.2)
Rck CK 0 1k
Rckb CKB 0 1k
Rclk CLK 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 1p 2n
wrdata {file} v(clk) v(ck) v(ckb)
.endc
.end
"""


def test_ngspice_edges_twenty_ps_apart(tmp_path):
    (tmp_path / "ideal.sp").write_text(IDEAL_DECK.format(file=skew.WAVE_FILE))
    done = subprocess.run(["ngspice", "-b", "ideal.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout + done.stderr
    figures = skew.measure(waveforms.read_waveforms(tmp_path / skew.WAVE_FILE, skew.SIGNALS), VDD)
    assert figures["skew_ckrise_ps"] == pytest.approx(20, abs=1)
    assert figures["skew_ckfall_ps"] == pytest.approx(-20, abs=1)
    assert figures["worst_skew_ps"] == pytest.approx(20, abs=1)
    assert figures["ck_rise_ps"] == pytest.approx(85, abs=1)


# hand estimate against the schematic at tt

# R_EFF: kohm um at L = 0.13 um, from the slope of delay against load (10 fF to 30 fF, 1 ps input edge) of a
# 0.74/1.12 um inverter at tt, taken as 0.69 R C. C_DRAIN is that fit's intercept over the inverter's 1.86 um.
R_EFF = {"n": 2.35, "p": 4.47}
C_DRAIN = 2.2
# kit's sg13g2_inv_1 input capacitance, 2.87 fF over 1.86 um of gate
C_GATE = 1.54
# The same inverter is 17 ps slower with the 40 ps (20-80%) ramp than with the 1 ps edge.
RAMP_PS = 17.0
LOADS = {"CK": 55.0, "CKB": 5.0}


def devices(cell):
    sizes = {}
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        if re.match(r"M\w+ ", line):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            sizes[words[0]] = {"type": "n" if words[5].endswith("nmos") else "p", "w": micrometres(values["w"]), "l": micrometres(values["l"])}
    return sizes


def micrometres(text):
    scale = {"u": 1.0, "n": 1e-3}[text[-1]]
    return float(text[:-1]) * scale


def resistance(device):
    return R_EFF[device["type"]] / device["w"] * device["l"] / 0.13


def estimate_delays():
    """Elmore delays (0.69 R C) of each stage, in ps."""
    d = devices("zgs_ckdrv_4")
    total = lambda *names: sum(d[name]["w"] for name in names)

    clkb = C_GATE * total("MN1", "MP1") + C_DRAIN * total("MN0", "MP0", "MN2", "MP2")
    ck = LOADS["CK"] + C_DRAIN * total("MN1", "MP1")
    ckb = LOADS["CKB"] + C_DRAIN * total("MN2", "MP2")
    gate = 1 / (1 / resistance(d["MN2"]) + 1 / resistance(d["MP2"]))

    # first stage as seen by each output
    clkb_fall_for_ck = RAMP_PS + 0.69 * resistance(d["MN0"]) * clkb
    clkb_rise_for_ck = RAMP_PS + 0.69 * resistance(d["MP0"]) * clkb
    clkb_fall_for_ckb = RAMP_PS + 0.69 * resistance(d["MN0"]) * (clkb + ckb)
    clkb_rise_for_ckb = RAMP_PS + 0.69 * resistance(d["MP0"]) * (clkb + ckb)

    return {
        "ck_rise_ps": clkb_fall_for_ck + 0.69 * resistance(d["MP1"]) * ck,
        "ck_fall_ps": clkb_rise_for_ck + 0.69 * resistance(d["MN1"]) * ck,
        "ckb_fall_ps": clkb_fall_for_ckb + 0.69 * gate * ckb,
        "ckb_rise_ps": clkb_rise_for_ckb + 0.69 * gate * ckb,
    }


@pytest.fixture(scope="module")
def schematic_tt(shared_folder):
    """The skew bench on the schematic at tt, run once by signoff sim; its waveforms are copied out of
    signoff's run folder."""
    corner = "typ_1p20V_25C"

    def simulate(folder):
        done = subprocess.run(["signoff", "sim", "signoff/zgs.toml", "ckdrv_skew", "--schematic", "--corner", corner],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        found = re.search(r"runs in (\S+)", done.stdout + done.stderr)
        assert found, done.stdout
        copy = folder / skew.WAVE_FILE
        shutil.copyfile(ROOT / found.group(1) / "ckdrv_skew" / corner / skew.WAVE_FILE, copy)
        return str(copy)

    waves = build_once(shared_folder, "skew_schematic_tt", simulate)
    return waveforms.read_waveforms(Path(waves), skew.SIGNALS), run_study.corners()[corner]["vdd"]


def test_hand_estimate_within_band_of_schematic(schematic_tt):
    data, vdd = schematic_tt
    simulated = skew.measure(data, vdd)
    for name, estimate in estimate_delays().items():
        assert 0.6 <= estimate / simulated[name] <= 1.6, f"{name}: estimate {estimate:.1f} ps, simulated {simulated[name]:.1f} ps"


def test_ckb_falls_after_clk_rises(schematic_tt):
    data, vdd = schematic_tt
    time, clk, ck, ckb = data["time"], data["v(clk)"], data["v(ck)"], data["v(ckb)"]
    clk_rise = waveforms.crossing(time, clk, vdd / 2, "rise", time[0], time[-1], "CLK")
    clk_fall = waveforms.crossing(time, clk, vdd / 2, "fall", clk_rise, time[-1], "CLK")
    before, settled = time < clk_rise, (time > clk_rise + 400 * PS) & (time < clk_fall)
    assert np.all(ckb[before] > 0.9 * vdd) and np.all(ckb[settled] < 0.1 * vdd)
    assert np.all(ck[before] < 0.1 * vdd) and np.all(ck[settled] > 0.9 * vdd)
    assert skew.measure(data, vdd)["ckb_fall_ps"] > 0


# study runner

def test_runner_fails_on_ngspice_error(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nXdut CLK CK CKB VDD VSS no_such_cell\n.control\ntran 1p 10p\n.endc\n.end\n")
    corner = run_study.corners()["typ_1p20V_25C"]
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    run_study.build(deck, corner, tmp_path / "run", pdk_root)
    with pytest.raises(run_study.RunError, match="ngspice failed"):
        run_study.simulate(tmp_path / "run", pdk_root)


def test_runner_refuses_a_foreign_folder(tmp_path):
    (tmp_path / "notes.txt").write_text("kept\n")
    corner = run_study.corners()["typ_1p20V_25C"]
    with pytest.raises(run_study.RunError, match="no earlier run folder"):
        run_study.build(ROOT / "benches" / "ckdrv_size.sp", corner, tmp_path, Path("/opt/pdk"))
    assert (tmp_path / "notes.txt").read_text() == "kept\n"
