import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import droop  # noqa: E402
import keepers  # noqa: E402

VDD = 1.2
PS = 1e-12
CASES = ROOT / "tests" / "cases" / "droop"

# the case's raw nodes carry different keeper inverters
FIRST, SECOND = "zgs_kpinv_1", "zgs_kpinv_2"
CASE_KEEPERS = {("tst_two_1", "X_N"): FIRST, ("tst_two_1", "Y_N"): SECOND}


def case_keeper(cell, pin):
    if (cell, pin) not in CASE_KEEPERS:
        raise droop.MeasureError(f"{cell}: no keeper inverter is chosen for raw node {pin}")
    return CASE_KEEPERS[(cell, pin)]


@pytest.fixture(scope="module")
def cells():
    return droop.read_cells(CASES / "cells.toml", CASES, {"tst_two_1": "tst"}, case_keeper)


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


def sweep(threshold, variant=FIRST, vdd=VDD):
    """An inverter with a gain of 20 whose output equals its input at threshold."""
    x = np.linspace(0, vdd, 1201)
    y = np.clip(threshold - 20 * (x - threshold), 0, vdd)
    given, found = droop.sweep_columns(variant)
    return {"v-sweep": x, given: x, found: y}


def sweeps(first=0.6, second=0.6):
    """Sweeps of the case's two keeper inverters at these thresholds."""
    return {FIRST: sweep(first, FIRST), SECOND: sweep(second, SECOND)}


def write_sweeps(folder, found, stem=droop.DC_STEM):
    for variant, columns in found.items():
        write(folder / droop.sweep_file(stem, variant), columns, axis="v-sweep")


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


def test_deck_gives_every_raw_node_its_own_keeper_and_sweeps_each_variant():
    cells = droop.read_cells()
    text = droop.DECK.read_text()
    for name, entry in cells.items():
        for pin in droop.outputs(entry["cell"]):
            node = droop.net(entry["prefix"], pin["name"])
            assert f"\nX{node}_keeper {node} {node}_out VDD VSS {keepers.keeper(name, pin['name'])}\n" in text
    assert droop.variants(cells) == keepers.used()
    assert len(keepers.used()) > 1
    for variant in keepers.used():
        tag = droop.tag(variant)
        assert text.count(f"\ndc Vshare_{tag} ") == 1
        assert f"\nwrdata droop_dc_{tag}.txt v(threshold_{tag}_in) v(threshold_{tag}_out)\n" in text
        assert f"\nXthreshold_{tag} threshold_{tag}_in threshold_{tag}_out VDD VSS {variant}\n" in text


def test_bench_lists_every_cell_that_it_instantiates():
    config = tomllib.loads((ROOT / "signoff" / "zgs.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "droop")
    used = set(re.findall(r"(?m)^X\S*\s.*\s(zgs_\w+)\s*$", droop.DECK.read_text()))
    assert used == set(bench["cell"])


def test_raw_node_without_a_keeper_fails():
    # the case cell is in no table of the library
    with pytest.raises(droop.MeasureError, match="tst_two_1: no keeper inverter is chosen for raw node X_N"):
        droop.read_cells(CASES / "cells.toml", CASES, {"tst_two_1": "tst"})


def test_unknown_variant_fails():
    cells = droop.read_cells(CASES / "cells.toml", CASES, {"tst_two_1": "tst"}, lambda cell, pin: "zgs_kpinv_3")
    with pytest.raises(droop.MeasureError, match="zgs_kpinv_3 is no keeper inverter"):
        droop.deck_text(cells)


# measurement

@pytest.mark.parametrize("lows, worst_node", [({"X_N": 1.00, "Y_N": 1.10}, "tst_x_n"), ({"X_N": 1.10, "Y_N": 1.00}, "tst_y_n")])
def test_worst_node_in_both_orders(cells, lows, worst_node):
    figures, lowest = droop.measure(synthetic(cells, lows), sweeps(), cells, VDD)
    assert figures["threshold_kpinv_1_mv"] == pytest.approx(600, abs=1)
    assert figures["threshold_kpinv_2_mv"] == pytest.approx(600, abs=1)
    assert figures["tst_x_n_low_mv"] == pytest.approx(lows["X_N"] * 1e3, abs=1)
    assert figures["tst_y_n_low_mv"] == pytest.approx(lows["Y_N"] * 1e3, abs=1)
    assert figures["margin_mv"] == pytest.approx(400, abs=1)
    assert figures[f"{worst_node}_margin_mv"] == figures["margin_mv"]


# The node with the lower voltage has the lower threshold, so the other node has the smaller margin.
@pytest.mark.parametrize("lows, thresholds, worst_node, lowest_node", [
    ({"X_N": 1.00, "Y_N": 1.05}, (0.45, 0.70), "tst_y_n", "tst_x_n"),
    ({"X_N": 1.05, "Y_N": 1.00}, (0.70, 0.45), "tst_x_n", "tst_y_n"),
])
def test_worst_node_by_its_own_threshold_in_both_orders(cells, lows, thresholds, worst_node, lowest_node):
    figures, _ = droop.measure(synthetic(cells, lows), sweeps(*thresholds), cells, VDD)
    assert figures["threshold_kpinv_1_mv"] == pytest.approx(thresholds[0] * 1e3, abs=1)
    assert figures["threshold_kpinv_2_mv"] == pytest.approx(thresholds[1] * 1e3, abs=1)
    assert figures["tst_x_n_margin_mv"] == pytest.approx((lows["X_N"] - thresholds[0]) * 1e3, abs=1)
    assert figures["tst_y_n_margin_mv"] == pytest.approx((lows["Y_N"] - thresholds[1]) * 1e3, abs=1)
    assert figures["margin_mv"] == pytest.approx(350, abs=1)
    assert figures[f"{worst_node}_margin_mv"] == figures["margin_mv"]
    assert figures[f"{lowest_node}_low_mv"] < figures[f"{worst_node}_low_mv"]


def test_lowest_cycle_is_the_test_with_the_dip(cells):
    _, lowest = droop.measure(synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}), sweeps(), cells, VDD)
    low, cycle, values = lowest["tst_X_N"]
    assert cells["tst_two_1"]["schedule"][cycle][1] == "test" and values["A"] == 0


# Y_N is judged against the 0.65 V of its own inverter; against the 0.55 V of X_N's it would have 50 mV more.
@pytest.mark.parametrize("margin_mv", [99.9, 100.1])
def test_node_either_side_of_the_limit(cells, margin_mv):
    low = 0.65 + margin_mv * 1e-3
    figures, _ = droop.measure(synthetic(cells, {"X_N": 1.1, "Y_N": low}), sweeps(0.55, 0.65), cells, VDD)
    assert figures["margin_mv"] == pytest.approx(margin_mv, abs=0.5)
    assert figures["tst_y_n_margin_mv"] == figures["margin_mv"]
    assert (figures["margin_mv"] >= 100) == (margin_mv > 100)


@pytest.mark.parametrize("share, passes", [(droop.DISCHARGED - 0.002, True), (droop.DISCHARGED + 0.002, False)])
def test_inner_node_either_side_of_discharged(cells, share, passes):
    waves = synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}, inner_start=share * VDD)
    if passes:
        droop.measure(waves, sweeps(), cells, VDD)
    else:
        with pytest.raises(droop.MeasureError, match="does not start from discharged inner nodes"):
            droop.measure(waves, sweeps(), cells, VDD)


@pytest.mark.parametrize("share, passes", [(0.96, True), (0.85, False)])
def test_ck_settled_before_the_inputs_rise(cells, share, passes):
    # CK stops short of the supply, so at the input edge it is below or above 90% of it
    waves = synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}, ck_high=share * VDD)
    if passes:
        droop.measure(waves, sweeps(), cells, VDD)
    else:
        with pytest.raises(droop.MeasureError, match="before CK has reached"):
            droop.measure(waves, sweeps(), cells, VDD)


def test_input_without_a_logic_level_fails(cells):
    waves = synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}, input_level=0.85 * VDD)
    with pytest.raises(droop.MeasureError, match="no logic level"):
        droop.measure(waves, sweeps(), cells, VDD)


def test_missing_ck_fall_fails(cells):
    waves = synthetic(cells, {"X_N": 1.0, "Y_N": 1.1})
    waves["v(ck)"] = np.where(waves["time"] > 10500 * PS, VDD, waves["v(ck)"])
    with pytest.raises(droop.MeasureError, match="does not fall"):
        droop.measure(waves, sweeps(), cells, VDD)


def test_missing_cycle_fails(cells):
    waves = synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}, cycles=5)
    with pytest.raises(droop.MeasureError, match="5 evaluation phases where the sequence has 6"):
        droop.measure(waves, sweeps(), cells, VDD)


def test_sweep_without_a_crossing_fails(cells):
    flat = sweeps()
    flat[SECOND]["v(threshold_kpinv_2_out)"] = np.zeros_like(flat[SECOND]["v-sweep"])
    with pytest.raises(droop.MeasureError, match="threshold sweep of zgs_kpinv_2 has 0 points where output equals input"):
        droop.measure(synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}), flat, cells, VDD)


def test_missing_sweep_of_a_variant_fails(cells):
    with pytest.raises(droop.MeasureError, match="no threshold sweep of zgs_kpinv_2"):
        droop.measure(synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}), {FIRST: sweep(0.6)}, cells, VDD)


def test_sweep_of_another_variant_fails(cells):
    # the sweep of zgs_kpinv_1 filed as that of zgs_kpinv_2
    with pytest.raises(droop.MeasureError, match="sweep of zgs_kpinv_2 has no column v\\(threshold_kpinv_2_in\\)"):
        droop.measure(synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}), {FIRST: sweep(0.6), SECOND: sweep(0.6)}, cells, VDD)


def test_inputs_against_the_sequence(cells):
    waves = synthetic(cells, {"X_N": 1.0, "Y_N": 1.1})
    waves["v(tst_a)"] = np.zeros_like(waves["time"])
    with pytest.raises(droop.MeasureError, match="not the sequence's"):
        droop.measure(waves, sweeps(), cells, VDD)


# the post script

def run_main(folder, cells, vdd="1.2"):
    environ = {"SIGNOFF_DIR": str(folder)}
    if vdd is not None:
        environ["SIGNOFF_VDD"] = vdd
    return droop.main([], environ, cells)


def test_main_prints_figures_and_node_report(tmp_path, cells, capsys):
    write(tmp_path / droop.TRAN_FILE, synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}))
    write_sweeps(tmp_path, sweeps(0.6, 0.7))
    assert run_main(tmp_path, cells) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["margin_mv"]) == pytest.approx(400, abs=1)
    assert set(printed) == {"threshold_kpinv_1_mv", "threshold_kpinv_2_mv", "tst_x_n_low_mv", "tst_x_n_margin_mv",
                            "tst_y_n_low_mv", "tst_y_n_margin_mv", "margin_mv"}
    lines = (tmp_path / droop.REPORT_FILE).read_text().splitlines()
    assert lines[0] == "# node keeper threshold_mv lowest_mv margin_mv cycle inputs"
    assert lines[1].startswith("tst_X_N zgs_kpinv_1 600.0 1000.0 400.0 1 ")
    assert lines[2].startswith("tst_Y_N zgs_kpinv_2 700.0 1100.0 400.0 ")


@pytest.mark.parametrize("variant", [FIRST, SECOND])
def test_main_fails_without_the_sweep_of_a_variant(tmp_path, cells, capsys, variant):
    write(tmp_path / droop.TRAN_FILE, synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}))
    write_sweeps(tmp_path, {name: columns for name, columns in sweeps().items() if name != variant})
    assert run_main(tmp_path, cells) == 1
    assert f"{droop.sweep_file(droop.DC_STEM, variant)}: no such file" in capsys.readouterr().err
    assert not (tmp_path / droop.REPORT_FILE).exists()


@pytest.mark.parametrize("text, complaint", [
    ("", "empty"),
    ("v-sweep v(threshold_kpinv_2_in)\n0 0\n1 1\n", "no column"),
    ("v-sweep v(threshold_kpinv_2_in) v(threshold_kpinv_2_out)\n0 0 1.2\n0.5 0.6 x\n", "not a number"),
])
def test_main_fails_on_a_garbled_sweep(tmp_path, cells, capsys, text, complaint):
    write(tmp_path / droop.TRAN_FILE, synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}))
    write_sweeps(tmp_path, sweeps())
    (tmp_path / droop.sweep_file(droop.DC_STEM, SECOND)).write_text(text)
    assert run_main(tmp_path, cells) == 1
    assert re.search(complaint, capsys.readouterr().err)


@pytest.mark.parametrize("text, complaint", [
    ("", "empty"),
    ("time v(ck)\n0 0\n1e-12 0\n", "no column"),
    ("time v(ck) v(tst_x_n) v(tst_y_n) v(tst_a) v(tst_b) v(xtst.n1) v(xtst.n2)\n0 0 x 0 0 0 0 0\n", "not a number"),
])
def test_main_fails_on_a_garbled_file(tmp_path, cells, capsys, text, complaint):
    (tmp_path / droop.TRAN_FILE).write_text(text)
    write_sweeps(tmp_path, sweeps())
    assert run_main(tmp_path, cells) == 1
    assert re.search(complaint, capsys.readouterr().err)


@pytest.mark.parametrize("vdd", [None, "one", "-1.2"])
def test_main_fails_on_a_bad_supply(tmp_path, cells, vdd):
    write(tmp_path / droop.TRAN_FILE, synthetic(cells, {"X_N": 1.0, "Y_N": 1.1}))
    write_sweeps(tmp_path, sweeps())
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
