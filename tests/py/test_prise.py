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
import prise  # noqa: E402
import run_study  # noqa: E402
import test_droop  # noqa: E402

VDD = 1.2
PS = 1e-12
CASES = ROOT / "tests" / "cases" / "prise"
DROOP_CASES = ROOT / "tests" / "cases" / "droop"

# the droop case's raw nodes drive the case cells, at these lowest levels
DRIVE = {"A_N": "tst_X_N", "B_N": "tst_Y_N"}
LEVELS = {"tst_X_N": 1.16, "tst_Y_N": 1.18}
READER_LEVELS = {"A": 0.60, "B": 0.62, "C": 0.63}
# the reader's keeper inverter, and the thresholds of the driving nodes' inverters, which must not reach it
READER_KEEPER = "zgs_kpinv_2"
KEEPER_THRESHOLD = 0.6
DRIVER_THRESHOLDS = (0.55, 0.66)

# CKB edges of the synthetic runs, 50% points in ps after the start of a cycle
CKB_FALL = prise.CLK_RISE + 150
CKB_RISE = prise.PERIOD // 2 + prise.CLK_RISE + 170
CKB_RAMP = 100


@pytest.fixture(scope="module")
def cells():
    return prise.read_cells(CASES / "cells.toml", CASES, {"tst_head_1": "hd", "tst_foot_1": "ft"})


def ramp(time, at, width):
    return np.clip((time - at) / width, 0, 1)


def edge(time, at, width=CKB_RAMP * PS):
    """0 before and 1 after a linear edge whose 50% point lies at at."""
    return np.clip((time - at) / width + 0.5, 0, 1)


def synthetic(cells, highs, levels=LEVELS, vdd=VDD, ckb_fall=CKB_FALL, charged=1.0, risen=1.0, late=0, cycles=None,
              worst=None, spike=0.0):
    """Waveforms of an ideal run: CKB from the clock, inputs as the deck drives them, outputs that rise in the
    charging cycles and bump to highs[prefix] in the test given by worst (default the last), to half of it in
    the others, and inner nodes charged to charged times the supply in the charging cycles. A test output
    spikes by spike 40 ps after its inputs return, before CKB rises."""
    count = max(len(entry["schedule"]) for entry in cells.values()) if cycles is None else cycles
    time = np.arange(0, count * prise.PERIOD + prise.CLK_RISE / 2, 1.0) * PS
    ckb = np.ones_like(time)
    for cycle in range(count):
        base = cycle * prise.PERIOD
        ckb -= edge(time, (base + ckb_fall) * PS) - edge(time, (base + CKB_RISE) * PS)
    waves = {"time": time, "v(ckb)": vdd * ckb}

    for name, entry in cells.items():
        cell, prefix, schedule = entry["cell"], entry["prefix"], entry["schedule"][:count]
        back = prise.returns(entry) + late
        for pin in prise.inputs(cell):
            wave = np.ones_like(time)
            for cycle, (values, _) in enumerate(schedule):
                if not values[pin]:
                    base = cycle * prise.PERIOD
                    wave -= ramp(time, (base + prise.INPUT_FALL) * PS, prise.RAMP * PS)
                    wave += ramp(time, (base + back) * PS, prise.RAMP * PS)
            waves[prise.probe(prise.net(prefix, pin))] = levels[DRIVE[pin]] * wave

        tests = [cycle for cycle, (_, role) in enumerate(schedule) if role == "test"]
        for pin in prise.outputs(cell):
            wave = np.zeros_like(time)
            for cycle, (values, role) in enumerate(schedule):
                base = cycle * prise.PERIOD
                if role == "charge":
                    wave += risen * vdd * (ramp(time, (base + prise.INPUT_FALL + 100) * PS, 100 * PS)
                                           - edge(time, (base + CKB_RISE + 30) * PS))
                else:
                    height = highs[prefix] * (1 if cycle == (tests[-1] if worst is None else worst) else 0.5)
                    wave += height * np.clip(1 - np.abs(time - (base + 2000) * PS) / (50 * PS), 0, 1)
                    if not all(values[pin] for pin in prise.inputs(cell)):
                        wave += spike * np.clip(1 - np.abs(time - (base + back + 40) * PS) / (20 * PS), 0, 1)
            waves[prise.probe(prise.net(prefix, pin["name"]))] = wave
        for inner in entry["inner"]:
            wave = np.zeros_like(time)
            for cycle, (_, role) in enumerate(schedule):
                if role == "charge":
                    base = cycle * prise.PERIOD
                    wave += charged * vdd * (ramp(time, (base + prise.INPUT_FALL + 100) * PS, 100 * PS)
                                             - edge(time, (base + CKB_RISE + 30) * PS))
            waves[prise.probe(f"x{prefix}.{inner}")] = wave
    return waves


def sweep(levels=READER_LEVELS, vdd=VDD, threshold=KEEPER_THRESHOLD, keeper=READER_KEEPER):
    """The sweeps of the reader deck: the reader's keeper inverter at threshold, by its name, and for each input
    pin a reader raw node that falls through it at levels[pin]."""
    x = np.linspace(0, vdd, 2001)
    given, found = prise.droop.sweep_columns(keeper)
    sweeps = {keeper: {"v-sweep": x / vdd, given: x, found: np.clip(threshold - 20 * (x - threshold), 0, vdd)}}
    for pin, level in levels.items():
        sweeps[pin] = {"v-sweep": x / vdd, f"v(read_{pin.lower()}_in)": x,
                       f"v(read_{pin.lower()}_raw)": vdd / (1 + np.exp((x - level) / 0.005))}
    return sweeps


def measure(cells, waves, reader=None, keeper=READER_KEEPER):
    return prise.measure(waves, sweep() if reader is None else reader, keeper, cells, DRIVE, LEVELS, VDD)


# sequences

def test_sequences_of_the_case(cells):
    head, foot = cells["tst_head_1"], cells["tst_foot_1"]
    assert (head["inner"], head["footless"], foot["inner"], foot["footless"]) == (["top"], False, ["mid"], True)
    assert [role for _, role in head["schedule"]] == ["charge", "test"]
    assert [role for _, role in foot["schedule"]] == ["charge", "test"] * 3
    tests = [(values["A_N"], values["B_N"]) for values, role in foot["schedule"] if role == "test"]
    assert tests == [(0, 1), (1, 0), (1, 1)]


def test_sequences_of_the_p_blocks():
    cells = prise.read_cells()
    # the group generate has five vectors that take GG3 high and three that keep it low
    assert [len(entry["schedule"]) for entry in cells.values()] == [18, 6, 18, 6]
    assert [entry["footless"] for entry in cells.values()] == [False, False, True, True]
    assert cells["zgs_zmodl_gg4_1"]["inner"] == ["mid", "top"] and cells["zgs_ezmodl_gp4_1"]["inner"] == ["mid"]
    for entry in cells.values():
        assert all(values["CKB"] == 0 for values, _ in entry["schedule"])


# measurement

@pytest.mark.parametrize("highs, worst", [({"hd": 0.05, "ft": 0.08}, "ft_z"), ({"hd": 0.08, "ft": 0.05}, "hd_y")])
def test_worst_output_in_both_orders(cells, highs, worst):
    figures, _ = measure(cells, synthetic(cells, highs))
    assert figures["reader_threshold_mv"] == pytest.approx(600, abs=0.5)
    assert figures["hd_y_high_mv"] == pytest.approx(highs["hd"] * 1e3, abs=0.1)
    assert figures["ft_z_high_mv"] == pytest.approx(highs["ft"] * 1e3, abs=0.1)
    assert figures["margin_mv"] == pytest.approx(520, abs=0.5)
    assert figures[f"{worst}_margin_mv"] == figures["margin_mv"]


def test_highest_cycle_is_the_test_with_the_bump(cells):
    foot = cells["tst_foot_1"]
    _, highest = measure(cells, synthetic(cells, {"hd": 0.05, "ft": 0.08}, worst=3))
    high, cycle, values = highest["ft_Z"]
    assert (high, cycle) == (pytest.approx(0.08), 3) and values == foot["schedule"][3][0]
    assert (values["A_N"], values["B_N"]) == (1, 0)


@pytest.mark.parametrize("margin_mv", [99.9, 100.1])
def test_output_either_side_of_the_limit(cells, margin_mv):
    high = READER_LEVELS["A"] - margin_mv * 1e-3
    figures, _ = measure(cells, synthetic(cells, {"hd": 0.05, "ft": high}))
    assert figures["margin_mv"] == pytest.approx(margin_mv, abs=0.02)
    assert (figures["margin_mv"] >= 100) == (margin_mv > 100)


@pytest.mark.parametrize("levels, lowest", [
    ({"A": 0.64, "B": 0.61, "C": 0.62}, "b"),
    ({"A": 0.62, "B": 0.63, "C": 0.58}, "c"),
])
def test_reader_threshold_is_its_lowest_input(cells, levels, lowest):
    figures, _ = measure(cells, synthetic(cells, {"hd": 0.05, "ft": 0.08}), sweep(levels))
    for pin, level in levels.items():
        assert figures[f"reader_{pin.lower()}_mv"] == pytest.approx(level * 1e3, abs=0.5)
    assert figures["reader_threshold_mv"] == figures[f"reader_{lowest}_mv"]
    assert figures["threshold_kpinv_2_mv"] == pytest.approx(KEEPER_THRESHOLD * 1e3, abs=0.5)


def test_reader_keeper_comes_from_the_table():
    assert prise.reader_keeper(prise.read_reader()) == keepers.keeper(prise.READER, "F1_N") == READER_KEEPER
    with pytest.raises(prise.MeasureError, match="no keeper inverter is chosen for raw node F1_N"):
        prise.reader_keeper(prise.read_reader(), lambda cell, pin: keepers.keeper("zgs_zmodl_gg4_1", pin))


# The reader's raw node falls linearly over 0.2 V of input, so the level at which it reaches its keeper's
# threshold moves with that threshold: 0.55 V at a threshold of 0.9 V, 0.65 V at 0.3 V.
@pytest.mark.parametrize("threshold, level", [(0.9, 0.55), (0.3, 0.65)])
def test_reader_level_is_where_the_raw_node_reaches_its_keeper_threshold(threshold, level):
    sweeps = sweep(threshold=threshold)
    x = sweeps["A"]["v(read_a_in)"]
    sweeps["A"]["v(read_a_raw)"] = np.clip(VDD * (1 - (x - 0.5) / 0.2), 0, VDD)
    switching, found = prise.reader_levels(sweeps, READER_KEEPER, VDD)
    assert switching == pytest.approx(threshold, abs=1e-3)
    assert found["A"] == pytest.approx(level, abs=1e-3)


def test_reader_sweep_of_another_keeper_fails():
    sweeps = sweep(keeper="zgs_kpinv_1")
    with pytest.raises(prise.MeasureError, match="the reader run has no sweep of zgs_kpinv_2"):
        prise.reader_levels(sweeps, READER_KEEPER, VDD)
    sweeps[READER_KEEPER] = sweeps.pop("zgs_kpinv_1")
    with pytest.raises(prise.MeasureError, match="sweep of zgs_kpinv_2 has no column"):
        prise.reader_levels(sweeps, READER_KEEPER, VDD)


@pytest.mark.parametrize("pin", ["A", "B", "C"])
def test_reader_without_the_sweep_of_an_input_fails(pin):
    sweeps = sweep()
    del sweeps[pin]
    with pytest.raises(prise.MeasureError, match=f"the reader run has no sweep of {pin}"):
        prise.reader_levels(sweeps, READER_KEEPER, VDD)


def test_reader_sweep_of_another_input_fails():
    sweeps = sweep()
    sweeps["B"] = sweeps["C"]
    with pytest.raises(prise.MeasureError, match=r"the sweep of zgs_domino_ao21_1 input B has no column v\(read_b_in\)"):
        prise.reader_levels(sweeps, READER_KEEPER, VDD)


def test_reader_sweep_starting_low_fails(cells):
    low = sweep()
    low["B"]["v(read_b_raw)"] = np.zeros_like(low["B"]["v-sweep"])
    with pytest.raises(prise.MeasureError, match="input B swept: its raw node starts at 0.000 V"):
        measure(cells, synthetic(cells, {"hd": 0.05, "ft": 0.08}), low)


def test_reader_sweep_without_a_crossing_fails(cells):
    high = sweep()
    high["C"]["v(read_c_raw)"] = np.full_like(high["C"]["v-sweep"], VDD)
    with pytest.raises(prise.MeasureError, match="input C swept: its raw node falls through the threshold 0 times"):
        measure(cells, synthetic(cells, {"hd": 0.05, "ft": 0.08}), high)


def test_keeper_sweep_without_a_crossing_fails(cells):
    flat = sweep()
    flat[READER_KEEPER]["v(threshold_kpinv_2_out)"] = np.zeros_like(flat[READER_KEEPER]["v-sweep"])
    with pytest.raises(prise.MeasureError, match="threshold sweep of zgs_kpinv_2 has 0 points where output equals input"):
        measure(cells, synthetic(cells, {"hd": 0.05, "ft": 0.08}), flat)


def test_inputs_returning_end_the_judged_span(cells):
    # the raw nodes return behind CK, when the reader no longer evaluates
    figures, _ = measure(cells, synthetic(cells, {"hd": 0.05, "ft": 0.08}, spike=0.3))
    assert figures["ft_z_high_mv"] == pytest.approx(80, abs=0.1)


def test_uncharged_inner_node_fails(cells):
    with pytest.raises(prise.MeasureError, match="does not follow charged inner nodes"):
        measure(cells, synthetic(cells, {"hd": 0.05, "ft": 0.08}, charged=0.85))


def test_charging_cycle_without_a_rise_fails(cells):
    with pytest.raises(prise.MeasureError, match="does not rise to 90% of the supply"):
        measure(cells, synthetic(cells, {"hd": 0.05, "ft": 0.08}, risen=0.85))


def test_input_falling_before_ckb_settles_fails(cells):
    # CKB is halfway down as the inputs fall
    waves = synthetic(cells, {"hd": 0.05, "ft": 0.08}, ckb_fall=prise.INPUT_FALL + 20)
    with pytest.raises(prise.MeasureError, match="before CKB has settled below 10% of the supply"):
        measure(cells, waves)


def test_footless_input_returning_after_ckb_rises_fails(cells):
    late = CKB_RISE - prise.FOOTLESS_RETURN
    with pytest.raises(prise.MeasureError, match="footless cell sees CKB high with an input low"):
        measure(cells, synthetic(cells, {"hd": 0.05, "ft": 0.08}, late=late))


def test_input_off_its_driving_level_fails(cells):
    waves = synthetic(cells, {"hd": 0.05, "ft": 0.08}, levels={"tst_X_N": VDD, "tst_Y_N": 1.18})
    with pytest.raises(prise.MeasureError, match="not at its driving level 1.1600 V"):
        measure(cells, waves)


def test_inputs_against_the_sequence(cells):
    waves = synthetic(cells, {"hd": 0.05, "ft": 0.08})
    waves["v(ft_b_n)"] = np.full_like(waves["time"], LEVELS["tst_Y_N"])
    with pytest.raises(prise.MeasureError, match="not the sequence's"):
        measure(cells, waves)


def test_output_not_discharged_as_a_test_starts_fails(cells):
    waves = synthetic(cells, {"hd": 0.05, "ft": 0.08})
    waves["v(hd_y)"] = waves["v(hd_y)"] + 0.15
    with pytest.raises(prise.MeasureError, match="as the evaluation starts, not discharged"):
        measure(cells, waves)


def test_missing_cycle_fails(cells):
    with pytest.raises(prise.MeasureError, match="5 evaluation phases where the sequence has 6"):
        measure(cells, synthetic(cells, {"hd": 0.05, "ft": 0.08}, cycles=5))


# decks

def test_deck_loads_every_output_on_the_reader_input():
    cells = prise.read_cells()
    levels = {"gen_EG1_N": 1.18, "prop_EP1_N": 1.17}
    text = prise.deck_text(cells, levels, prise.DRIVE, prise.read_reader(), "B", READER_KEEPER)
    assert text.splitlines()[1] == "* Generated by benches/prise.py; do not edit."
    for node in ("zgg_GG3", "zgp_GP3", "ezgg_GG3", "ezgp_GP3"):
        assert f"X{node}_reader 0 {node} VDD CK {node}_read VDD VSS zgs_domino_ao21_1" in text
        assert f"\nX{node}_keeper {node}_read {node}_read_out VDD VSS zgs_kpinv_2\n" in text
        assert f"C{node}_wire {node} 0 5f" in text
    assert "zgs_kpinv_1" not in text and "zgs_kpinv_4" not in text
    assert "Bzgg_EP3_N zgg_EP3_N 0 V = {level_prop_ep1_n} * v(zgg_EP3_N_pattern)" in text
    assert ".param level_gen_eg1_n = 1.180000" in text


def test_deck_without_a_driving_level_fails():
    with pytest.raises(prise.MeasureError, match="no driving level for input EP3_N"):
        prise.deck_text(prise.read_cells(), {"gen_EG1_N": 1.18}, prise.DRIVE, prise.read_reader(), "A", READER_KEEPER)


def test_reader_deck_starts_every_sweep_high():
    text = prise.reader_deck_text(prise.read_reader(), READER_KEEPER)
    for pin in "ABC":
        assert f".nodeset v(read_{pin}_raw)={{vdd}} v(read_{pin}_out)=0" in text
    assert "Xread_C 0 VDD read_C_in VDD read_C_raw VDD VSS zgs_domino_ao21_1" in text


def test_reader_deck_sweeps_the_keeper_and_each_input_on_its_own():
    text = prise.reader_deck_text(prise.read_reader(), READER_KEEPER)
    for pin in "ABC":
        assert f"\nXread_{pin}_keeper read_{pin}_raw read_{pin}_out VDD VSS zgs_kpinv_2\n" in text
        assert f"\nBread_{pin}_in read_{pin}_in 0 V = {{vdd}} * v(read_{pin}_share)\n" in text
    assert "\nXthreshold_kpinv_2 threshold_kpinv_2_in threshold_kpinv_2_out VDD VSS zgs_kpinv_2\n" in text
    assert re.findall(r"(?m)^dc (\S+) ", text) == ["Vshare_kpinv_2", "Vread_A_share", "Vread_B_share", "Vread_C_share"]
    assert re.findall(r"(?m)^wrdata (\S+) ", text) == ["prise_reader_kpinv_2.txt", "prise_reader_input_A.txt",
                                                       "prise_reader_input_B.txt", "prise_reader_input_C.txt"]
    assert "zgs_kpinv_1" not in text and "zgs_kpinv_4" not in text


def test_bench_lists_every_cell_that_it_instantiates():
    config = tomllib.loads((ROOT / "signoff" / "zgs.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "prise")
    setup = prise.setup()
    levels = {node: 1.1 for node in set(prise.DRIVE.values())}
    text = "\n".join([prise.droop.deck_text(setup["drivers"]), prise.reader_deck_text(setup["reader"], setup["keeper"]),
                      prise.deck_text(setup["cells"], levels, prise.DRIVE, setup["reader"], "A", setup["keeper"])])
    used = set(re.findall(r"(?m)^X\S*\s.*\s(zgs_\w+)\s*$", text))
    assert used == set(bench["cell"])
    # the driving nodes carry their own inverters
    for prefix, cell, pin in (("gen", "zgs_modl_gen2_1", "EG1_N"), ("prop", "zgs_modl_prop2_1", "EP1_N")):
        node = f"{prefix}_{pin}"
        assert f"\nX{node}_keeper {node} {node}_out VDD VSS {prise.keepers.keeper(cell, pin)}\n" in text


# the command

@pytest.fixture(scope="module")
def bench(cells):
    drivers = droop.read_cells(DROOP_CASES / "cells.toml", DROOP_CASES, {"tst_two_1": "tst"}, test_droop.case_keeper)
    return {"drivers": drivers, "cells": cells, "reader": prise.read_reader(), "keeper": READER_KEEPER, "drive": DRIVE}


def fake_run(bench, skip=(), garble=None):
    """A stand-in for ngspice that writes each deck's synthetic waveforms into its folder."""
    lows = {"X_N": LEVELS["tst_X_N"], "Y_N": LEVELS["tst_Y_N"]}

    def run(text, folder, environ):
        folder.mkdir(parents=True, exist_ok=True)
        if folder.name == "droop":
            test_droop.write(folder / "droop_tran.txt", test_droop.synthetic(bench["drivers"], lows))
            test_droop.write_sweeps(folder, test_droop.sweeps(*DRIVER_THRESHOLDS))
        elif folder.name == "reader":
            for name, columns in sweep().items():
                path = prise.reader_file(name) if name in prise.READER_SIDES else droop.sweep_file(prise.DC_STEM, name)
                test_droop.write(folder / path, columns, axis="v-sweep")
        elif folder.name not in skip:
            test_droop.write(folder / prise.TRAN_FILE, synthetic(bench["cells"], {"hd": 0.05, "ft": 0.08}))
            if garble is not None:
                (folder / prise.TRAN_FILE).write_text(garble)
    return run


def run_main(folder, bench, run, vdd="1.2"):
    return prise.main([], {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}, bench, run)


def test_main_prints_figures_and_cell_report(tmp_path, bench, capsys):
    assert run_main(tmp_path, bench, fake_run(bench)) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["margin_mv"]) == pytest.approx(520, abs=0.5)
    assert float(printed["tst_x_n_drive_mv"]) == pytest.approx(1160, abs=0.1)
    assert float(printed["threshold_kpinv_2_mv"]) == pytest.approx(KEEPER_THRESHOLD * 1e3, abs=0.5)
    assert set(printed) == {"tst_x_n_drive_mv", "tst_y_n_drive_mv", "threshold_kpinv_2_mv", "reader_a_mv", "reader_b_mv",
                            "reader_c_mv", "reader_threshold_mv", "hd_y_high_mv", "hd_y_margin_mv", "ft_z_high_mv",
                            "ft_z_margin_mv", "margin_mv"}
    lines = (tmp_path / prise.REPORT_FILE).read_text().splitlines()
    assert lines[0] == "# outputs on input A of zgs_domino_ao21_1 with zgs_kpinv_2; reader threshold 600.0 mV"
    assert lines[3] == "tst_foot_1 Z 80.0 520.0 5 CKB=0 A_N=1 B_N=1"


def test_main_fails_without_the_transient(tmp_path, bench, capsys):
    assert run_main(tmp_path, bench, fake_run(bench, skip=("prise",))) == 1
    assert "prise_tran.txt: no such file" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["prise_reader_kpinv_2.txt", "prise_reader_input_B.txt"])
def test_main_fails_without_a_reader_sweep(tmp_path, bench, capsys, name):
    def run(text, folder, environ):
        fake_run(bench)(text, folder, environ)
        if folder.name == "reader":
            (folder / name).unlink()
    assert run_main(tmp_path, bench, run) == 1
    assert f"{name}: no such file" in capsys.readouterr().err
    assert not (tmp_path / prise.REPORT_FILE).exists()


def test_main_fails_without_the_sweep_of_a_driving_keeper(tmp_path, bench, capsys):
    def run(text, folder, environ):
        fake_run(bench)(text, folder, environ)
        if folder.name == "droop":
            (folder / droop.sweep_file(droop.DC_STEM, test_droop.SECOND)).unlink()
    assert run_main(tmp_path, bench, run) == 1
    assert "droop_dc_kpinv_2.txt: no such file" in capsys.readouterr().err


@pytest.mark.parametrize("text, complaint", [
    ("", "empty"),
    ("time v(ckb)\n0 0\n1e-12 0\n", "no column for v\\(hd_y\\)"),
    ("time v(ckb) v(hd_y) v(hd_a_n) v(xhd.top) v(ft_z) v(ft_a_n) v(ft_b_n) v(xft.mid)\n0 1.2 0 1.16 x 0 1.16 1.18 0\n",
     "not a number"),
])
def test_main_fails_on_a_garbled_transient(tmp_path, bench, capsys, text, complaint):
    assert run_main(tmp_path, bench, fake_run(bench, garble=text)) == 1
    assert re.search(complaint, capsys.readouterr().err)


def test_main_fails_when_ngspice_fails(tmp_path, bench, capsys):
    def run(text, folder, environ):
        raise run_study.RunError(f"ngspice failed in {folder}: Error: no such vector")
    assert run_main(tmp_path, bench, run) == 1
    assert "ngspice failed" in capsys.readouterr().err


@pytest.mark.parametrize("vdd", [None, "one", "-1.2"])
def test_main_fails_on_a_bad_supply(tmp_path, bench, vdd):
    environ = {"SIGNOFF_DIR": str(tmp_path)} | ({} if vdd is None else {"SIGNOFF_VDD": vdd})
    assert prise.main([], environ, bench, fake_run(bench)) == 1


def test_simulate_needs_the_header_and_netlist(tmp_path):
    with pytest.raises(prise.MeasureError, match="SIGNOFF_HEADER is not set"):
        prise.simulate("title\n.end\n", tmp_path / "run", {"SIGNOFF_DIR": str(tmp_path)})


def test_unknown_argument_fails(capsys):
    assert prise.main(["deck"], {}) == 1
    assert "unknown arguments" in capsys.readouterr().err


def test_script_exits_non_zero_outside_signoff():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "prise.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.2"})
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr


def test_footless_reads_a_garbled_device_line_as_a_failure(tmp_path):
    cdl = tmp_path / "tst_head_1.cdl"
    cdl.write_text(".SUBCKT tst_head_1 A CKB Y VDD VSS\nMP0 top CKB VDD\n.ENDS\n")
    with pytest.raises(prise.MeasureError, match="cannot read device line"):
        prise.footless(cdl, {"name": "tst_head_1", "clock": "CKB"})
