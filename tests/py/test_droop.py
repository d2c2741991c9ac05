import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import droop  # noqa: E402

VDD = 1.2
PS = 1e-12
CASES = ROOT / "tests" / "cases" / "droop"


@pytest.fixture(scope="module")
def cells():
    return droop.read_cells(CASES / "cells.toml", CASES, {"tst_two_1": "tst"})


def ramp(time, at, width, low, high):
    return low + (high - low) * np.clip((time - at) / width, 0, 1)


def synthetic(cells, lows, vdd=VDD, ck_high=None, inner_start=0.0, input_level=None, cycles=None):
    """Waveforms of an ideal run: CK 100 ps after CLK, inputs as the deck drives them, raw nodes that dip
    to lows[node] in the tests that keep them high, and inner nodes at inner_start."""
    entry = cells["tst_two_1"]
    cell, schedule = entry["cell"], entry["schedule"]
    count = len(schedule) if cycles is None else cycles
    time = np.arange(0, count * droop.PERIOD + droop.CLK_RISE / 2, 1.0) * PS
    ck = np.zeros_like(time)
    for cycle in range(count):
        base = cycle * droop.PERIOD
        up = ramp(time, (base + droop.CLK_RISE + 100) * PS, 50 * PS, 0, 1)
        down = ramp(time, (base + droop.PERIOD + 100) * PS, 50 * PS, 0, 1)
        ck += (ck_high or vdd) * np.clip(up - down, 0, 1)
    waves = {"time": time, "v(ck)": ck}

    for pin in droop.cell_inputs(cell)[0]:
        if pin == cell["clock"]:
            continue
        wave = np.zeros_like(time)
        for cycle, (values, role) in enumerate(schedule[:count]):
            if values[pin]:
                rise = cycle * droop.PERIOD + droop.INPUT_RISE
                fall = cycle * droop.PERIOD + (droop.TEST_FALL if role == "test" else droop.DISCHARGE_FALL)
                wave += ramp(time, rise * PS, droop.RAMP * PS, 0, 1) - ramp(time, fall * PS, droop.RAMP * PS, 0, 1)
        waves[droop.probe(f"tst_{pin}")] = (input_level or vdd) * wave

    for pin in droop.outputs(cell):
        wave = np.full_like(time, vdd)
        for cycle, (values, role) in enumerate(schedule[:count]):
            at = (cycle * droop.PERIOD + droop.INPUT_RISE + 100) * PS
            if droop.views.evaluate(pin["tree"], values):
                dip = np.clip(1 - np.abs(time - at) / (50 * PS), 0, 1)
                wave -= (vdd - lows[pin["name"]]) * dip
            else:
                wave = np.where((time > at) & (time < (cycle + 1) * droop.PERIOD * PS + 150 * PS), 0.0, wave)
        waves[droop.probe(f"tst_{pin['name']}")] = wave
    for inner in entry["inner"]:
        waves[droop.probe(f"xtst.{inner}")] = np.full_like(time, inner_start)
    return waves


def sweep(threshold, vdd=VDD):
    x = np.linspace(0, vdd, 1201)
    y = vdd / (1 + np.exp((x - threshold) / 0.02))
    return {"v-sweep": x, "v(threshold_in)": x, "v(threshold_out)": y}


def write(path, columns, axis="time"):
    names = [axis] + [name for name in columns if name != axis]
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


# sequence

def test_sequence_of_the_case(cells):
    entry = cells["tst_two_1"]
    assert entry["inner"] == ["n1", "n2"]
    roles = [role for _, role in entry["schedule"]]
    assert roles == ["discharge", "test"] * 3
    tests = [(values["A"], values["B"]) for values, role in entry["schedule"] if role == "test"]
    assert tests == [(0, 0), (0, 1), (1, 0)]


def test_dual_rail_partners_are_complementary():
    entry = droop.read_cells()["zgs_modl_gen2_1"]
    for values, _ in entry["schedule"]:
        assert values["A1_N"] == 1 - values["A1"] and values["B1_N"] == 1 - values["B1"]
    # 16 legal vectors: three take both outputs low, and each of the 13 others is one test
    assert sum(role == "test" for _, role in entry["schedule"]) == 13


def test_sequences_of_the_stage_three_and_sum_cells():
    cells = droop.read_cells()
    tests = {name: [values for values, role in entry["schedule"] if role == "test"] for name, entry in cells.items()}
    # F1_N = !(A + B C): three vectors keep it high
    assert len(tests["zgs_domino_ao21_1"]) == 3
    # F2_N = !(D (A + B C)): the five vectors with D and A + B C discharge both nodes, the other 11 are tests
    assert len(tests["zgs_modl_ao21d_1"]) == 11
    assert {(v["P"], v["C"]) for v in tests["zgs_dxor2_1"]} == {(0, 0), (1, 1)}


def test_committed_deck_matches_generator():
    assert droop.DECK.read_text() == droop.deck_text(droop.read_cells())


# measurement

@pytest.mark.parametrize("lows, worst_node", [({"X_N": 1.00, "Y_N": 1.10}, "tst_x_n"), ({"X_N": 1.10, "Y_N": 1.00}, "tst_y_n")])
def test_worst_node_in_both_orders(cells, lows, worst_node):
    figures, lowest = droop.measure(synthetic(cells, lows), sweep(0.6), cells, VDD)
    assert figures["threshold_mv"] == pytest.approx(600, abs=1)
    assert figures["tst_x_n_low_mv"] == pytest.approx(lows["X_N"] * 1e3, abs=1)
    assert figures["tst_y_n_low_mv"] == pytest.approx(lows["Y_N"] * 1e3, abs=1)
    assert figures["margin_mv"] == pytest.approx(400, abs=1)
    assert figures[f"{worst_node}_margin_mv"] == figures["margin_mv"]


def test_lowest_cycle_is_the_test_with_the_dip(cells):
    _, lowest = droop.measure(synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}), sweep(0.6), cells, VDD)
    low, cycle, values = lowest["tst_X_N"]
    assert cells["tst_two_1"]["schedule"][cycle][1] == "test" and values["A"] == 0


@pytest.mark.parametrize("margin_mv", [99.9, 100.1])
def test_node_either_side_of_the_limit(cells, margin_mv):
    low = 0.6 + margin_mv * 1e-3
    figures, _ = droop.measure(synthetic(cells, {"X_N": low, "Y_N": 1.1}), sweep(0.6), cells, VDD)
    assert figures["margin_mv"] == pytest.approx(margin_mv, abs=0.5)


@pytest.mark.parametrize("share, passes", [(droop.DISCHARGED - 0.002, True), (droop.DISCHARGED + 0.002, False)])
def test_inner_node_either_side_of_discharged(cells, share, passes):
    waves = synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}, inner_start=share * VDD)
    if passes:
        droop.measure(waves, sweep(0.6), cells, VDD)
    else:
        with pytest.raises(droop.MeasureError, match="does not start from discharged inner nodes"):
            droop.measure(waves, sweep(0.6), cells, VDD)


@pytest.mark.parametrize("share, passes", [(0.96, True), (0.85, False)])
def test_ck_settled_before_the_inputs_rise(cells, share, passes):
    # CK stops short of the supply, so at the input edge it is below or above 90% of it
    waves = synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}, ck_high=share * VDD)
    if passes:
        droop.measure(waves, sweep(0.6), cells, VDD)
    else:
        with pytest.raises(droop.MeasureError, match="before CK has reached"):
            droop.measure(waves, sweep(0.6), cells, VDD)


def test_input_without_a_logic_level_fails(cells):
    waves = synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}, input_level=0.85 * VDD)
    with pytest.raises(droop.MeasureError, match="no logic level"):
        droop.measure(waves, sweep(0.6), cells, VDD)


def test_missing_ck_fall_fails(cells):
    waves = synthetic(cells, {"X_N": 1.0, "Y_N": 1.1})
    waves["v(ck)"] = np.where(waves["time"] > 10500 * PS, VDD, waves["v(ck)"])
    with pytest.raises(droop.MeasureError, match="does not fall"):
        droop.measure(waves, sweep(0.6), cells, VDD)


def test_missing_cycle_fails(cells):
    waves = synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}, cycles=5)
    with pytest.raises(droop.MeasureError, match="5 evaluation phases where the sequence has 6"):
        droop.measure(waves, sweep(0.6), cells, VDD)


def test_sweep_without_a_crossing_fails(cells):
    flat = sweep(0.6)
    flat["v(threshold_out)"] = np.zeros_like(flat["v-sweep"])
    with pytest.raises(droop.MeasureError, match="0 points where output equals input"):
        droop.measure(synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}), flat, cells, VDD)


def test_inputs_against_the_sequence(cells):
    waves = synthetic(cells, {"X_N": 1.0, "Y_N": 1.1})
    waves["v(tst_a)"] = np.zeros_like(waves["time"])
    with pytest.raises(droop.MeasureError, match="not the sequence's"):
        droop.measure(waves, sweep(0.6), cells, VDD)


# the post script

def run_main(folder, cells, vdd="1.2"):
    environ = {"SIGNOFF_DIR": str(folder)}
    if vdd is not None:
        environ["SIGNOFF_VDD"] = vdd
    return droop.main([], environ, cells)


def test_main_prints_figures_and_node_report(tmp_path, cells, capsys):
    write(tmp_path / droop.TRAN_FILE, synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}))
    write(tmp_path / droop.DC_FILE, sweep(0.6), axis="v-sweep")
    assert run_main(tmp_path, cells) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["margin_mv"]) == pytest.approx(400, abs=1)
    assert set(printed) == {"threshold_mv", "tst_x_n_low_mv", "tst_x_n_margin_mv", "tst_y_n_low_mv", "tst_y_n_margin_mv", "margin_mv"}
    assert (tmp_path / droop.REPORT_FILE).read_text().splitlines()[1].startswith("tst_X_N 1000.0 400.0 1 ")


def test_main_fails_without_the_sweep(tmp_path, cells, capsys):
    write(tmp_path / droop.TRAN_FILE, synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}))
    assert run_main(tmp_path, cells) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("text, complaint", [
    ("", "empty"),
    ("time v(ck)\n0 0\n1e-12 0\n", "no column"),
    ("time v(ck) v(tst_x_n) v(tst_y_n) v(tst_a) v(tst_b) v(xtst.n1) v(xtst.n2)\n0 0 x 0 0 0 0 0\n", "not a number"),
])
def test_main_fails_on_a_garbled_file(tmp_path, cells, capsys, text, complaint):
    (tmp_path / droop.TRAN_FILE).write_text(text)
    write(tmp_path / droop.DC_FILE, sweep(0.6), axis="v-sweep")
    assert run_main(tmp_path, cells) == 1
    assert re.search(complaint, capsys.readouterr().err)


@pytest.mark.parametrize("vdd", [None, "one", "-1.2"])
def test_main_fails_on_a_bad_supply(tmp_path, cells, vdd):
    write(tmp_path / droop.TRAN_FILE, synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}))
    write(tmp_path / droop.DC_FILE, sweep(0.6), axis="v-sweep")
    assert run_main(tmp_path, cells, vdd) == 1


def test_unknown_argument_fails(capsys):
    assert droop.main(["decks"], {}) == 1
    assert "unknown arguments" in capsys.readouterr().err


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(droop.MeasureError, match="tst_two_1.cdl"):
        droop.read_cells(CASES / "cells.toml", tmp_path, {"tst_two_1": "tst"})


def test_script_exits_non_zero_outside_signoff(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "droop.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.2"})
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
