import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import droop  # noqa: E402
import ezmargin  # noqa: E402
import skew  # noqa: E402
import waveforms  # noqa: E402
from test_droop import sweep, write  # noqa: E402

VDD = 1.2
PS = 1e-12
CASES = ROOT / "tests" / "cases" / "ezmargin"
# The synthetic waveforms below are drawn for a 2000 ps clock, whatever the rated period is.
PERIOD = 2000
HALF = PERIOD / 2
# a threshold of its own for each keeper inverter, so that a node judged against another's shows
THRESHOLDS = {"zgs_kpinv_1": 0.60, "zgs_kpinv_2": 0.62, "zgs_kpinv_4": 0.65}

# The tests judge nodes against three thresholds at once, so they run with a keeper table of their own
# that puts every variant on some node; the library's table is checked against the configuration alone.
LIBRARY_KEEPERS = dict(ezmargin.keepers.KEEPERS)
TEST_KEEPERS = {key: "zgs_kpinv_1" for key in LIBRARY_KEEPERS} | {
    ("zgs_modl_gen2_1", "EG1_N"): "zgs_kpinv_2", ("zgs_modl_prop2_1", "EP1_N"): "zgs_kpinv_4",
    ("zgs_domino_ao21_1", "F1_N"): "zgs_kpinv_2"}


@pytest.fixture(scope="module", autouse=True)
def test_keeper_table():
    patch = pytest.MonkeyPatch()
    patch.setattr(ezmargin.keepers, "KEEPERS", TEST_KEEPERS)
    yield
    patch.undo()

# Synthetic harness: clock edges 100 ps wide from 0 to 100%, so CKB starts to rise 40 ps before its 50%
# point. A high P output starts to rise EVALUATE ps after CK and takes 50 ps; it is pre-discharged
# PRECHARGE ps after CK falls, or as CKB rises if that is later, and only while CKB is still high. So the
# early bound is HALF - EVALUATE - 45 - 40 = 615 ps, and the late one HALF - 25 = 975 ps, where the
# output is still above half the supply as the next CK rises.
EDGE = 100.0
EVALUATE = 300.0
PRECHARGE = 150.0
EARLY_BOUND = HALF - EVALUATE - 45 - 40
LATE_BOUND = HALF - 25


@pytest.fixture(autouse=True)
def synthetic_period(monkeypatch):
    monkeypatch.setattr(ezmargin, "RATED_PERIOD_PS", PERIOD)


@pytest.fixture(scope="module")
def placed():
    return ezmargin.harness(ezmargin.views.read_description(ROOT / "char" / "cells.toml"))


def trapezoid(time, centres, first_high, vdd=VDD, width=EDGE):
    points, high = [(0.0, vdd if first_high else 0.0)], first_high
    for centre in centres:
        points += [(centre - width / 2, vdd if high else 0.0), (centre + width / 2, 0.0 if high else vdd)]
        high = not high
    moments, levels = zip(*points)
    return np.interp(time, np.array(moments) * PS, levels)


def synthetic(placed, skew_ps=0.0, evaluate=EVALUATE, precharge=PRECHARGE, vdd=VDD, step=5.0):
    """Waveforms of every probe of the bench as an ideal harness would give them at this skew."""
    edges = ezmargin.clock_edges(skew_ps)
    values = ezmargin.expected(placed)
    time = np.arange(0, ezmargin.stop_time() + step, step) * PS
    waves = {"time": time,
             "v(ck)": trapezoid(time, [m for rise, fall, _, _ in edges for m in (rise, fall)], False, vdd),
             "v(ckb)": trapezoid(time, [m for _, _, down, up in edges for m in (down, up)], True, vdd)}

    for net in ezmargin.input_nets():
        points = [(0.0, ezmargin.input_levels(0)[net] * vdd)]
        for cycle in range(1, len(edges)):
            at = ezmargin.input_change(cycle)
            points += [(at, points[-1][1]), (at + 50, ezmargin.input_levels(cycle)[net] * vdd)]
        waves[ezmargin.droop.probe(net)] = np.interp(time, *np.array(points).T * [[PS], [1]])

    for net in ezmargin.outputs_of(placed, (ezmargin.GEN, ezmargin.PROP)):
        points = [(0.0, vdd)]
        for cycle, (rise, fall, _, _) in enumerate(edges):
            if not values[cycle][net]:
                points += [(rise + 50, vdd), (rise + 150, 0.0), (fall + 50, 0.0), (fall + 150, vdd)]
        waves[ezmargin.droop.probe(net)] = np.interp(time, *np.array(points).T * [[PS], [1]])

    for net in ezmargin.outputs_of(placed, (ezmargin.GG, ezmargin.GP)):
        points, high = [(0.0, 0.0)], False
        for cycle, (rise, fall, _, ckb_rise) in enumerate(edges):
            if values[cycle][net] and not high:
                points += [(rise + evaluate, 0.0), (rise + evaluate + 50, vdd)]
                high = True
            if high:
                down = max(fall + precharge, ckb_rise)
                if cycle + 1 == len(edges) or down < edges[cycle + 1][2]:
                    points += [(down, vdd), (down + 50, 0.0)]
                    high = False
        waves[ezmargin.droop.probe(net)] = np.interp(time, *np.array(points).T * [[PS], [1]])

    for entry in placed:
        if entry["cell"]["name"] != ezmargin.READER:
            continue
        source, net = waves[ezmargin.droop.probe(entry["nets"]["A"])], entry["nets"]["F1_N"]
        points = [(0.0, vdd)]
        for rise, fall, _, _ in edges:
            span = (time >= rise * PS) & (time <= fall * PS) & (source > vdd / 2)
            if np.any(span):
                start = time[span][0] / PS
                points += [(start + 20, vdd), (start + 80, 0.0), (max(fall, start + 80) + 50, 0.0),
                           (max(fall, start + 80) + 150, vdd)]
        waves[ezmargin.droop.probe(net)] = np.interp(time, *np.array(points).T * [[PS], [1]])
    return waves


def driver_waves(ck=(90, 100), ckb=(95, 92), widths=(80, 80, 80, 120)):
    """CLK rises at 200 ps and falls at 1200 ps; CK and CKB follow with (rise, fall) delays and the
    0-100% widths of the CK rise, CK fall, CKB fall and CKB rise."""
    time = np.arange(0, 2400, 1.0) * PS

    def pulse(rise, fall, rise_width, fall_width, inverted):
        up = np.clip((time / PS - rise) / rise_width + 0.5, 0, 1)
        down = np.clip((time / PS - fall) / fall_width + 0.5, 0, 1)
        return VDD * (1 - up + down if inverted else up - down)

    return {"time": time,
            "v(clk)": pulse(200, 1200, 40, 40, False),
            "v(ck)": pulse(200 + ck[0], 1200 + ck[1], widths[0], widths[1], False),
            "v(ckb)": pulse(200 + ckb[0], 1200 + ckb[1], widths[2], widths[3], True)}


class FakeSimulator:
    """Writes what ngspice would for each deck of the bench, from the synthetic harness."""

    def __init__(self, placed, tran=None, unswept=(), **options):
        self.placed, self.tran, self.options, self.decks = placed, tran, options | {"unswept": unswept}, []

    def run(self, folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        title = text.partition("\n")[0]
        self.decks.append(title)
        if "switching threshold" in title:
            for variant, threshold in THRESHOLDS.items():
                if variant not in self.options.get("unswept", ()):
                    write(folder / droop.sweep_file(ezmargin.SWEEP_STEM, variant), sweep(threshold, variant),
                          axis="v-sweep")
        elif ezmargin.DRIVER_DECK.read_text().partition("\n")[0] in title:
            write(folder / skew.WAVE_FILE, driver_waves())
        else:
            skew_ps = float(re.search(r"shifted by (\S+) ps", title)[1])
            if self.tran is None:
                options = {key: value for key, value in self.options.items() if key != "unswept"}
                write(folder / ezmargin.TRAN_FILE, synthetic(self.placed, skew_ps, **options))
            elif self.tran != "none":
                shutil.copy(self.tran, folder / ezmargin.TRAN_FILE)


def environment(folder):
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# sequence and deck

def test_sequence_takes_every_path_and_returns_low(placed):
    values = ezmargin.expected(placed)
    highs = {net: [cycle for cycle, row in enumerate(values) if row[net]] for net in ("gg_GG3", "gp_GP3")}
    assert highs == {"gg_GG3": [1, 3, 7, 11], "gp_GP3": [5, 9]}
    for net, cycles in highs.items():
        assert all(not values[cycle + 1][net] for cycle in cycles)
    # GG3 through EG3 alone and through EP3 EG1 with EG3 low
    assert any(not row["gen32_EG1_N"] and row["gen10_EG1_N"] for row in values if row["gg_GG3"])
    assert any(row["gen32_EG1_N"] and not row["prop32_EP1_N"] and not row["gen10_EG1_N"] for row in values if row["gg_GG3"])
    # each reader follows its P output, and every stage-1 raw node falls in one cycle and holds in the next
    assert all(row["rgg_F1_N"] != row["gg_GG3"] and row["rgp_F1_N"] != row["gp_GP3"] for row in values)
    for net in ezmargin.outputs_of(placed, (ezmargin.GEN, ezmargin.PROP)):
        assert any(not values[cycle][net] and values[cycle + 1][net] for cycle in range(len(values) - 1)), net


def test_dual_rail_inputs_are_complementary():
    for cycle in range(len(ezmargin.SEQUENCE)):
        levels = ezmargin.input_levels(cycle)
        assert all(levels[f"{name}_N"] == 1 - levels[name] for name in levels if not name.endswith("_N"))


def test_bench_lists_every_cell_that_it_instantiates(monkeypatch):
    monkeypatch.setattr(ezmargin.keepers, "KEEPERS", LIBRARY_KEEPERS)
    placed = ezmargin.harness(ezmargin.views.read_description(ROOT / "char" / "cells.toml"))
    config = tomllib.loads((ROOT / "signoff" / "zgs.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "ezmargin")
    shape = [(-50.0, 0.0), (0.0, 0.5), (50.0, 1.0)]
    text = ezmargin.deck_text(placed, shape, 0.0) + ezmargin.threshold_text(ezmargin.variants(placed))
    text += ezmargin.driver_text()
    used = set(re.findall(r"(?m)^X\S*\s.*\s(zgs_\w+)\s*$", text))
    assert used == set(bench["cell"])
    assert bench["command"] == "$PYTHON_EXE benches/ezmargin.py"


def test_every_raw_node_carries_its_own_keeper(placed):
    text = ezmargin.deck_text(placed, [(-50.0, 0.0), (0.0, 0.5), (50.0, 1.0)], 0.0)
    found = dict(re.findall(r"(?m)^X(\S+)_keeper \1 \1_out VDD VSS (zgs_\w+)$", text))
    assert found == {f"{prefix}_{pin}": ezmargin.keepers.keeper(name, pin) for prefix, name, pins in
                     [("gen10", ezmargin.GEN, ("G0_N", "EG1_N")), ("gen32", ezmargin.GEN, ("G0_N", "EG1_N")),
                      ("prop10", ezmargin.PROP, ("P0_N", "EP1_N")), ("prop32", ezmargin.PROP, ("P0_N", "EP1_N")),
                      ("rgg", ezmargin.READER, ("F1_N",)), ("rgp", ezmargin.READER, ("F1_N",))] for pin in pins}
    assert found["prop10_EP1_N"] == "zgs_kpinv_4" and found["rgg_F1_N"] == "zgs_kpinv_2"
    assert ezmargin.variants(placed) == ["zgs_kpinv_1", "zgs_kpinv_2", "zgs_kpinv_4"]
    assert not re.search(r"(?m)^X(gg|gp)_\S+_keeper", text)


def test_threshold_deck_sweeps_each_variant_once(placed):
    text = ezmargin.threshold_text(ezmargin.variants(placed))
    assert re.findall(r"(?m)^dc (\S+) ", text) == ["Vshare_kpinv_1", "Vshare_kpinv_2", "Vshare_kpinv_4"]
    assert re.findall(r"(?m)^wrdata (\S+) ", text) == [f"ezmargin_threshold_kpinv_{n}.txt" for n in (1, 2, 4)]


def test_raw_node_without_a_keeper_fails(monkeypatch):
    monkeypatch.delitem(ezmargin.keepers.KEEPERS, (ezmargin.GEN, "EG1_N"))
    cells = ezmargin.views.read_description(ROOT / "char" / "cells.toml")
    with pytest.raises(waveforms.MeasureError, match="zgs_modl_gen2_1: no keeper inverter is chosen for raw node EG1_N"):
        ezmargin.harness(cells)


def test_clock_takes_the_shape_at_each_edge():
    shape = [(-60.0, 0.0), (-10.0, 0.3), (0.0, 0.5), (40.0, 1.0)]
    text = ezmargin.clock_pwl([1000.0, 2000.0], shape, False)
    words = " ".join(text.replace("PWL(", "").replace(")", "").replace("+", "").split()).split()
    points = list(zip(words[0::2], words[1::2]))
    assert points[:5] == [("0.000p", "0"), ("940.000p", "0"), ("990.000p", "{0.3000*vdd}"), ("1000.000p", "{0.5000*vdd}"),
                          ("1040.000p", "{vdd}")]
    assert points[5:] == [("1940.000p", "{vdd}"), ("1990.000p", "{0.7000*vdd}"), ("2000.000p", "{0.5000*vdd}"), ("2040.000p", "0")]


def test_inputs_change_only_in_the_middle_of_the_low_phase():
    for cycle, (rise, _, _, _) in enumerate(ezmargin.clock_edges()):
        at = ezmargin.input_change(cycle)
        assert rise - at == pytest.approx((1 - ezmargin.RATED_DUTY) * ezmargin.RATED_PERIOD_PS / 2)


def test_skew_moves_both_ckb_edges():
    for (rise, fall, ckb_fall, ckb_rise), (_, _, early_fall, early_rise) in zip(ezmargin.clock_edges(0.0), ezmargin.clock_edges(-37.5)):
        assert (ckb_fall, ckb_rise) == (rise, fall)
        assert (early_fall, early_rise) == (rise - 37.5, fall - 37.5)


def test_earliest_ckb_fall_and_latest_ckb_rise_lie_inside_the_run():
    assert ezmargin.clock_edges(-HALF)[0][2] - EDGE > 0
    assert ezmargin.clock_edges(HALF)[-1][3] + EDGE < ezmargin.stop_time()


# the driver's edge

@pytest.mark.parametrize("widths, name", [((80, 80, 80, 120), "CKB rise"), ((80, 130, 80, 120), "CK fall"),
                                          ((150, 80, 80, 120), "CK rise"), ((80, 80, 160, 120), "CKB fall")])
def test_slowest_edge_in_each_place(widths, name):
    found, slew, shape = ezmargin.slowest_edge(driver_waves(widths=widths), VDD)
    assert found == name
    assert slew == pytest.approx(0.6 * max(widths), abs=0.05)
    assert shape[0][1] == 0.0 and shape[-1][1] == 1.0
    assert shape[0][0] == pytest.approx(-max(widths) / 2, abs=0.05) and shape[-1][0] == pytest.approx(max(widths) / 2, abs=0.05)


def test_missing_driver_edge_fails():
    data = driver_waves()
    data["v(ckb)"] = np.full_like(data["time"], VDD)
    with pytest.raises(waveforms.MeasureError, match="CKB"):
        ezmargin.slowest_edge(data, VDD)


# judgement of one run

@pytest.mark.parametrize("skew_ps", [0.0, 300.0, -300.0, EARLY_BOUND * -0.99, LATE_BOUND * 0.99])
def test_ideal_run_passes(placed, skew_ps):
    waves = synthetic(placed, skew_ps)
    ezmargin.check_run(waves, placed, skew_ps, VDD)
    assert ezmargin.judge(waves, placed, skew_ps, VDD, THRESHOLDS) is None


def test_early_ckb_cuts_the_evaluation(placed):
    skew_ps = -EARLY_BOUND * 1.01
    failure = ezmargin.judge(synthetic(placed, skew_ps), placed, skew_ps, VDD, THRESHOLDS)
    assert failure.startswith("cycle 1: gg_GG3 is at") and failure.endswith("as CKB starts to rise, where it must be high")


def test_late_precharge_discharges_the_reader(placed):
    skew_ps = LATE_BOUND * 1.01
    failure = ezmargin.judge(synthetic(placed, skew_ps), placed, skew_ps, VDD, THRESHOLDS)
    assert re.match(r"cycle 2: rgg_F1_N falls to \S+ V while CK is high, below the 0.620 V threshold of zgs_kpinv_2",
                    failure)


def test_precharge_too_late_for_the_next_evaluation(placed):
    # The output is still high as CKB falls again, so it stays high into a cycle where it must be low.
    failure = ezmargin.judge(synthetic(placed, -500.0, precharge=600.0), placed, -500.0, VDD, THRESHOLDS)
    assert failure == "cycle 2: gg_GG3 is at 1.200 V as CKB starts to rise, where it must be low"


@pytest.mark.parametrize("share, passes", [(0.899, False), (0.901, True)])
def test_p_output_either_side_of_ninety_percent(placed, share, passes):
    waves = synthetic(placed)
    waves["v(gp_gp3)"] = np.minimum(waves["v(gp_gp3)"], share * VDD)
    failure = ezmargin.judge(waves, placed, 0.0, VDD, THRESHOLDS)
    assert (failure is None) == passes
    if not passes:
        assert failure.startswith("cycle 5: gp_GP3 is at 1.079 V")


@pytest.mark.parametrize("share, passes", [(0.101, False), (0.099, True)])
def test_p_output_either_side_of_ten_percent(placed, share, passes):
    waves = synthetic(placed)
    waves["v(gg_gg3)"] = np.maximum(waves["v(gg_gg3)"], share * VDD)
    failure = ezmargin.judge(waves, placed, 0.0, VDD, THRESHOLDS)
    if passes:
        assert failure is None
    else:
        assert failure.startswith("cycle 0: gg_GG3 is at 0.121 V") and failure.endswith("where it must be low")


@pytest.mark.parametrize("offset, passes", [(-0.001, False), (0.001, True)])
def test_stage_one_node_either_side_of_the_threshold(placed, offset, passes):
    # prop10_EP1_N carries zgs_kpinv_4, at 0.65 V
    waves = synthetic(placed)
    dip = (waves["time"] > 3700 * PS) & (waves["time"] < 3800 * PS)
    waves["v(prop10_ep1_n)"] = np.where(dip, THRESHOLDS["zgs_kpinv_4"] + offset, waves["v(prop10_ep1_n)"])
    failure = ezmargin.judge(waves, placed, 0.0, VDD, THRESHOLDS)
    assert (failure is None) == passes
    if not passes:
        assert failure == ("cycle 1: prop10_EP1_N falls to 0.649 V while CK is high, below the 0.650 V threshold of "
                           "zgs_kpinv_4")


# gen10_EG1_N (zgs_kpinv_2) and prop10_EP1_N (zgs_kpinv_4) both dip to 0.63 V in cycle 1, where both must
# stay high. Only the node whose own inverter switches above that fails, whichever it is.
@pytest.mark.parametrize("thresholds, failing", [
    ({"zgs_kpinv_2": 0.60, "zgs_kpinv_4": 0.66}, "prop10_EP1_N"),
    ({"zgs_kpinv_2": 0.66, "zgs_kpinv_4": 0.60}, "gen10_EG1_N"),
])
def test_stage_one_nodes_against_their_own_thresholds_in_both_orders(placed, thresholds, failing):
    waves = synthetic(placed)
    dip = (waves["time"] > 3700 * PS) & (waves["time"] < 3800 * PS)
    for net in ("gen10_eg1_n", "prop10_ep1_n"):
        waves[f"v({net})"] = np.where(dip, 0.63, waves[f"v({net})"])
    failure = ezmargin.judge(waves, placed, 0.0, VDD, THRESHOLDS | thresholds)
    assert failure.startswith(f"cycle 1: {failing} falls to 0.630 V while CK is high, below the 0.660 V threshold")


def test_missing_threshold_of_a_variant_fails(placed):
    thresholds = {variant: level for variant, level in THRESHOLDS.items() if variant != "zgs_kpinv_4"}
    with pytest.raises(waveforms.MeasureError, match="no threshold of zgs_kpinv_4"):
        ezmargin.judge(synthetic(placed), placed, 0.0, VDD, thresholds)


@pytest.mark.parametrize("share, passes", [(0.101, False), (0.099, True)])
def test_reader_either_side_of_discharged(placed, share, passes):
    waves = synthetic(placed)
    waves["v(rgp_f1_n)"] = np.maximum(waves["v(rgp_f1_n)"], share * VDD)
    failure = ezmargin.judge(waves, placed, 0.0, VDD, THRESHOLDS)
    assert (failure is None) == passes
    if not passes:
        assert failure == "cycle 5: rgp_F1_N is at 0.121 V as CK starts to fall, where it must be discharged"


# the run is what it claims

def test_input_against_the_sequence(placed):
    waves = synthetic(placed)
    waves["v(b2)"] = np.zeros_like(waves["time"])
    with pytest.raises(waveforms.MeasureError, match="cycle 3: B2 reads 0, where the sequence has 1"):
        ezmargin.check_run(waves, placed, 0.0, VDD)


def test_input_changing_while_ck_is_high(placed):
    waves = synthetic(placed)
    late = (waves["time"] > 3600 * PS) & (waves["time"] < 3700 * PS)
    waves["v(a0)"] = np.where(late, VDD, waves["v(a0)"])
    with pytest.raises(waveforms.MeasureError, match="A0 rises at 3.*while CK is not low"):
        ezmargin.check_run(waves, placed, 0.0, VDD)


@pytest.mark.parametrize("shift, passes", [(0.9, True), (1.1, False)])
def test_ckb_edges_either_side_of_the_tolerance(placed, shift, passes):
    waves = synthetic(placed, 200.0 + shift)
    if passes:
        ezmargin.check_run(waves, placed, 200.0, VDD)
    else:
        with pytest.raises(waveforms.MeasureError, match="cycle 0: CKB falls through half the supply at 1701.1 ps, where the bench puts it at 1700.0"):
            ezmargin.check_run(waves, placed, 200.0, VDD)


def test_missing_ckb_crossing_fails(placed):
    waves = synthetic(placed)
    waves["v(ckb)"] = np.where(waves["time"] > 20000 * PS, VDD, waves["v(ckb)"])
    with pytest.raises(waveforms.MeasureError, match="CKB falls through half the supply 10 times, where the bench has 13 such edges"):
        ezmargin.check_run(waves, placed, 0.0, VDD)


def test_missing_p_output_crossing_fails(placed):
    waves = synthetic(placed)
    waves["v(gg_gg3)"] = np.zeros_like(waves["time"])
    with pytest.raises(waveforms.MeasureError, match="gg_GG3 does not rise"):
        ezmargin.phase_times(waves, placed, VDD)


def test_phase_times_of_the_synthetic_harness(placed):
    evaluate, precharge = ezmargin.phase_times(synthetic(placed), placed, VDD)
    assert evaluate == pytest.approx(EVALUATE + 45, abs=0.5)
    assert precharge == pytest.approx(PRECHARGE + 45, abs=0.5)


# the search

def fake_judge(bound, calls):
    def judge_at(skew_ps):
        calls.append(skew_ps)
        return None if abs(skew_ps) <= bound else f"fails at {skew_ps}"
    return judge_at


@pytest.mark.parametrize("sign", [1, -1])
def test_bisection_brackets_the_bound_in_a_fixed_count(sign):
    calls = []
    bound, failing, trail = ezmargin.bisect(fake_judge(613.7, calls), sign * 1000.0, 8)
    assert (bound, failing) == (613.28125, 617.1875)
    assert len(calls) == 9 and calls[0] == sign * 1000.0 and calls[1:3] == [sign * 500.0, sign * 750.0]
    assert [skew_ps for skew_ps, _ in trail] == calls


def test_far_end_that_passes_is_the_bound():
    calls = []
    assert ezmargin.bisect(fake_judge(2000.0, calls), -1000.0, 8)[:2] == (1000.0, 1000.0)
    assert calls == [-1000.0]


@pytest.mark.parametrize("late, early, smaller", [(800.0, 210.0, 210.0), (210.0, 800.0, 210.0)])
def test_smaller_direction_is_the_tolerated_skew(late, early, smaller):
    figures = ezmargin.figures_of({"worst_skew_ps": -3.0}, ("CK rise", 50.0, []), THRESHOLDS, (700.0, 250.0),
                                  (late, late + 4, []), (early, early + 4, []))
    assert figures["tolerated_ps"] == smaller
    assert figures["margin_ps"] == smaller - 3.0
    assert (figures["late_tolerated_ps"], figures["early_tolerated_ps"]) == (late, early)


@pytest.mark.parametrize("tolerated, met", [(30.1, True), (29.9, False)])
def test_margin_either_side_of_the_limit(tolerated, met):
    limits = tomllib.loads((ROOT / "signoff" / "zgs.limits.toml").read_text())
    row = next(row for row in limits["spec"] if row["name"] == "ezmodl_skew_margin")
    assert row["figure"] == "ezmargin.margin_ps"
    figures = ezmargin.figures_of({"worst_skew_ps": -10.0}, ("CK rise", 50.0, []), THRESHOLDS, (700.0, 250.0),
                                  (500.0, 504.0, []), (tolerated, tolerated + 4, []))
    assert figures["margin_ps"] == pytest.approx(tolerated - 10.0)
    assert (figures["margin_ps"] >= row["min"]) == met


# the whole bench on the synthetic harness

def test_main_prints_figures_and_writes_the_report(tmp_path, placed, capsys):
    simulator = FakeSimulator(placed)
    assert ezmargin.main(environment(tmp_path), simulator) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["rated_period_ps"] == PERIOD and figures["rated_duty_pct"] == 50
    assert figures["driver_skew_ps"] == pytest.approx(-8, abs=0.05)
    assert figures["early_tolerated_ps"] == 613.28
    assert figures["late_tolerated_ps"] == 972.66
    assert figures["tolerated_ps"] == 613.28 and figures["margin_ps"] == pytest.approx(605.28, abs=0.01)
    for variant, threshold in THRESHOLDS.items():
        assert figures[f"threshold_{droop.tag(variant)}_mv"] == pytest.approx(threshold * 1e3, abs=0.5)
    assert "threshold_mv" not in figures

    # driver and threshold, zero, then 9 runs in each direction
    assert len(simulator.decks) == 2 + 1 + 18
    lines = (tmp_path / ezmargin.REPORT_FILE).read_text().splitlines()
    steps = [line for line in lines if not line.startswith("#")]
    assert steps[0] == "zero +0.00000 pass"
    assert steps[1].startswith("late +1000.00000 cycle ") and steps[10].startswith("early -1000.00000 cycle 1: gg_GG3")
    assert "late -" not in "\n".join(steps) and len(steps) == 19
    assert "# early: passes at 613.28125 ps, fails at 617.18750 ps" in lines


@pytest.mark.parametrize("variant", list(THRESHOLDS))
def test_main_fails_without_the_sweep_of_a_variant(tmp_path, placed, capsys, variant):
    simulator = FakeSimulator(placed, unswept=(variant,))
    assert ezmargin.main(environment(tmp_path), simulator) == 1
    captured = capsys.readouterr()
    assert f"ezmargin_threshold_{droop.tag(variant)}.txt: no such file" in captured.err
    assert printed(captured.out) == {}
    assert len(simulator.decks) == 2


def test_main_fails_at_zero_skew(tmp_path, placed, capsys):
    assert ezmargin.main(environment(tmp_path), FakeSimulator(placed, evaluate=1100.0)) == 1
    captured = capsys.readouterr()
    assert "the bench fails at zero skew: cycle 1: gg_GG3 is at" in captured.err
    assert printed(captured.out) == {}
    assert (tmp_path / ezmargin.REPORT_FILE).read_text().splitlines()[2].startswith("zero +0.00000 cycle 1: gg_GG3")


@pytest.mark.parametrize("tran, complaint", [
    ("none", "no such file"),
    (CASES / "missing_column.txt", r"no column for v\(gp_gp3\)"),
    (CASES / "garbled_number.txt", "not a number"),
])
def test_main_fails_on_unreadable_waveforms(tmp_path, placed, capsys, tran, complaint):
    assert ezmargin.main(environment(tmp_path), FakeSimulator(placed, tran=tran)) == 1
    captured = capsys.readouterr()
    assert re.search(complaint, captured.err)
    assert printed(captured.out) == {}


def test_main_fails_on_a_missing_crossing(tmp_path, placed, capsys):
    class NoCkbEdge(FakeSimulator):
        def run(self, folder, text):
            super().run(folder, text)
            path = folder / ezmargin.TRAN_FILE
            if path.is_file():
                waves = waveforms.read_waveforms(path, [])
                waves["v(ckb)"] = np.full_like(waves["time"], VDD)
                write(path, waves)

    assert ezmargin.main(environment(tmp_path), NoCkbEdge(placed)) == 1
    assert "CKB falls through half the supply 0 times, where the bench has 13 such edges" in capsys.readouterr().err


@pytest.mark.parametrize("drop, complaint", [("SIGNOFF_DIR", "SIGNOFF_DIR is not set"),
                                             ("SIGNOFF_NETLIST", "SIGNOFF_NETLIST is not set"),
                                             ("SIGNOFF_VDD", "SIGNOFF_VDD is not set")])
def test_main_fails_without_its_environment(tmp_path, placed, capsys, drop, complaint):
    environ = environment(tmp_path)
    del environ[drop]
    assert ezmargin.main(environ, FakeSimulator(placed)) == 1
    assert complaint in capsys.readouterr().err


def test_main_fails_on_a_missing_netlist_file(tmp_path, placed, capsys):
    environ = environment(tmp_path)
    Path(environ["SIGNOFF_NETLIST"]).unlink()
    assert ezmargin.main(environ, FakeSimulator(placed)) == 1
    assert "which is no file" in capsys.readouterr().err


def test_script_exits_non_zero_outside_signoff():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ezmargin.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.2"})
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert not re.search(r"(?m)^\w+\s*=", done.stdout + done.stderr)


def test_progress_lines_read_as_no_figure(tmp_path, placed, capsys):
    ezmargin.main(environment(tmp_path), FakeSimulator(placed))
    err = capsys.readouterr().err
    assert err and all(line.startswith("ezmargin.py: ") for line in err.splitlines())
    assert not re.search(r"(?m)^\s*\w+\s*=", err)
    assert not re.search(r"(?mi)^\s*(error|fatal)\b", err)
