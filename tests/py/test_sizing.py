import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import sizing  # noqa: E402
from waveforms import MeasureError  # noqa: E402

VDD = 1.2
PS = 1e-12
EDGE = 60.0
DELAY = 150.0
PRECHARGE = 250.0
LOW = 1.15


@pytest.fixture(scope="module")
def placed():
    return sizing.harness(sizing.views.read_description(ROOT / "char" / "cells.toml"))


def ramp(time, points):
    moments, levels = zip(*points)
    return np.interp(time, np.array(moments) * PS, levels)


def clock_centres():
    """50% times in ps of each cycle's CK rise and fall, as the bench places CLK."""
    return [(sizing.START + k * sizing.PERIOD + sizing.PERIOD / 2, sizing.START + (k + 1) * sizing.PERIOD)
            for k in range(len(sizing.SEQUENCE))]


def node_wave(time, active, high_first, delay, precharge, lowest=None):
    """A node that leaves its precharge level delay ps after CK rises in every active cycle and is back
    precharge ps after CK falls; a raw node that holds dips to lowest while CK is high."""
    rest, moved = (VDD, 0.0) if high_first else (0.0, VDD)
    points = [(0.0, rest)]
    for cycle, (rise, fall) in enumerate(clock_centres()):
        if active[cycle]:
            at = rise + delay(cycle)
            back = fall + precharge
            points += [(at - EDGE / 2, rest), (at + EDGE / 2, moved), (back - EDGE / 2, moved), (back + EDGE / 2, rest)]
        elif lowest is not None:
            points += [(rise + 200, rest), (rise + 400, lowest), (rise + 600, rest)]
    return ramp(time, points)


def synthetic(placed, delays=None, precharge=PRECHARGE, lowest=LOW, step=5.0):
    """Waveforms of every probe of the bench as an ideal slice would give them, with delays[net](cycle) in ps."""
    delays = delays or {}
    stop = sizing.START + len(sizing.SEQUENCE) * sizing.PERIOD + sizing.STOP_AFTER
    time = np.arange(0.0, stop, step) * PS
    values = sizing.expected(placed)
    clock = [(0.0, 0.0)]
    for rise, fall in clock_centres():
        clock += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    waves = {"time": time, "v(ck)": ramp(time, clock), "v(ckb)": VDD - ramp(time, clock)}
    for net in sizing.input_nets():
        points, level = [(0.0, VDD * sizing.input_levels(0)[net])], sizing.input_levels(0)[net]
        for cycle in range(1, len(sizing.SEQUENCE)):
            new = sizing.input_levels(cycle)[net]
            if new != level:
                at = sizing.input_change(cycle)
                points += [(at, VDD * level), (at + EDGE, VDD * new)]
                level = new
        waves[sizing.droop.probe(net)] = ramp(time, points)
    for net, direction in sizing.switching(placed):
        active = [values[cycle][net] == (1 if direction == "rise" else 0) for cycle in range(len(sizing.SEQUENCE))]
        delay = delays.get(net, lambda cycle: DELAY)
        raw = direction == "fall"
        waves[sizing.droop.probe(net)] = node_wave(time, active, raw, delay, precharge, lowest if raw else None)
    return waves


def measured(placed, waves, thresholds=None):
    thresholds = thresholds or {"zgs_kpinv_1": 0.62, "zgs_kpinv_2": 0.60, "zgs_kpinv_4": 0.60}
    level_in = np.linspace(0, VDD, 2001)
    sweeps = {}
    for name, level in thresholds.items():
        columns = sizing.droop.sweep_columns(name)
        sweeps[name] = {"v-sweep": level_in / VDD, columns[0]: level_in, columns[1]: np.where(level_in < level, VDD, 0.0)}
    return sizing.measure(waves, sweeps, placed, VDD)


def test_harness_holds_every_stage(placed):
    nets = {net for entry in placed for net in entry["nets"].values()}
    assert {"EG1_N", "EP3_N", "zmodl_GG3", "ezmodl_GP3", "modl_GG3_N", "modl_C8_N", "zmodl_EGP7_N"} <= nets
    assert len(placed) == 8 + 3 * 6


def test_expected_values_follow_the_equations(placed):
    values = sizing.expected(placed)
    for cycle, (_, a, b, c0) in enumerate(sizing.SEQUENCE):
        carry = ((a + b + c0) >> 8) & 1
        g = [(a >> i) & (b >> i) & 1 for i in range(8)]
        p = [((a ^ b) >> i) & 1 for i in range(8)]
        gg3 = g[3] | p[3] & g[2] | p[3] & p[2] & (g[1] | p[1] & g[0])
        for copy in sizing.COPIES:
            assert values[cycle][f"{copy}_C8"] == carry, (cycle, copy)
            assert values[cycle][f"{copy}_GG3"] == gg3, (cycle, copy)


def test_shared_nets_get_the_longer_wire(placed):
    reading = sizing.readers(placed)
    assert sizing.wire("EP5", reading) == sizing.SHARED_WIRE_FF
    assert sizing.wire("EP3_N", reading) == sizing.SHARED_WIRE_FF
    assert sizing.wire("EG1", reading) == sizing.LOCAL_WIRE_FF
    assert sizing.wire("zmodl_X5", reading) == sizing.LOCAL_WIRE_FF
    assert sizing.wire("CK", reading) == sizing.CLOCK_WIRE_FF["CK"]


def test_synthetic_slice_reads_its_delays(placed):
    found = measured(placed, synthetic(placed))
    assert found["delays"]["EG1_N"][0] == pytest.approx(DELAY, abs=1.0)
    assert found["delays"]["zmodl_C8"][0] == pytest.approx(DELAY, abs=1.0)
    # a raw node is back at 90% of the supply 0.4 of an edge after its 50% point
    assert found["precharges"]["zmodl_C8_N"][0] == pytest.approx(PRECHARGE + 0.4 * EDGE, abs=1.0)
    assert found["holding"]["EG1_N"][0] == pytest.approx(LOW, abs=1e-6)


def test_planted_slower_stage_reads_slower(placed):
    base = measured(placed, synthetic(placed))
    slow = measured(placed, synthetic(placed, {"zmodl_X5_N": lambda cycle: DELAY + 200}))
    assert slow["delays"]["zmodl_X5_N"][0] == pytest.approx(base["delays"]["zmodl_X5_N"][0] + 200, abs=1.0)
    assert slow["delays"]["zmodl_EGG7_N"][0] == pytest.approx(base["delays"]["zmodl_EGG7_N"][0], abs=1.0)


@pytest.mark.parametrize("order", ["ripple first", "propagate first"])
def test_worst_cycle_is_picked_in_both_orders(placed, order):
    # EP3_N falls in the ripple (cycle 1) and the propagate cycle (cycle 3)
    slower = 1 if order == "ripple first" else 3
    waves = synthetic(placed, {"EP3_N": lambda cycle: DELAY + (300 if cycle == slower else 100)})
    delay, cycle = measured(placed, waves)["delays"]["EP3_N"]
    assert cycle == slower
    assert delay == pytest.approx(DELAY + 300, abs=1.0)


@pytest.mark.parametrize("first, second", [(0.55, 0.65), (0.65, 0.55)])
def test_holding_margin_uses_each_node_own_threshold(placed, first, second):
    by_keeper = {}
    for node, cell, pin in sizing.raw_nodes(placed):
        by_keeper.setdefault(sizing.keepers.keeper(cell, pin), node)
    assert {"zgs_kpinv_1", "zgs_kpinv_2"} <= set(by_keeper)
    found = measured(placed, synthetic(placed), {"zgs_kpinv_1": first, "zgs_kpinv_2": second, "zgs_kpinv_4": second})
    assert found["holding"][by_keeper["zgs_kpinv_1"]][2] == pytest.approx(first, abs=0.01)
    assert found["holding"][by_keeper["zgs_kpinv_2"]][2] == pytest.approx(second, abs=0.01)
    # every raw node dips to the same level, so the worst margin is that of the higher threshold
    margin = sizing.figures_of(found)["keeper_margin_mv"]
    assert margin == pytest.approx((LOW - max(first, second)) * 1e3, abs=1.0)


def test_missing_crossing_fails(placed):
    waves = synthetic(placed)
    waves[sizing.droop.probe("EG5_N")] = np.full_like(waves["time"], VDD)
    with pytest.raises(MeasureError, match="EG5_N"):
        measured(placed, waves)


def test_wrong_level_fails(placed):
    waves = synthetic(placed)
    waves[sizing.droop.probe("zmodl_C8")] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="zmodl_C8"):
        measured(placed, waves)


def test_input_moving_while_ck_high_fails(placed):
    waves = synthetic(placed)
    rise, fall = clock_centres()[2]
    probe = sizing.droop.probe("C0")
    waves[probe] = np.where((waves["time"] > (rise + 500) * PS) & (waves["time"] < (rise + 900) * PS), VDD, waves[probe])
    with pytest.raises(MeasureError, match="C0"):
        measured(placed, waves)


def test_bench_fails_without_environment(capsys):
    assert sizing.main(environ={}) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("late_rise, late_fall", [(30.0, -50.0), (-50.0, 30.0)])
def test_clock_skew_keeps_the_worst_edge_with_its_sign(placed, late_rise, late_fall):
    waves = synthetic(placed)
    edges = [(0.0, VDD)]
    for rise, fall in clock_centres():
        edges += [(rise + late_rise - EDGE / 2, VDD), (rise + late_rise + EDGE / 2, 0.0),
                  (fall + late_fall - EDGE / 2, 0.0), (fall + late_fall + EDGE / 2, VDD)]
    waves["v(ckb)"] = ramp(waves["time"], edges)
    clock = measured(placed, waves)["clock"]
    assert clock["ckb_skew_ps"] == pytest.approx(-50.0, abs=0.5)
    # a 0 to 100% edge of EDGE ps takes 0.6 of it from 20% to 80%
    assert clock["ck_rise_slew_ps"] == pytest.approx(0.6 * EDGE, abs=0.5)


def test_missing_sweep_of_a_variant_fails(placed):
    with pytest.raises(MeasureError, match="no threshold sweep of zgs_kpinv_2"):
        measured(placed, synthetic(placed), {"zgs_kpinv_1": 0.6})
