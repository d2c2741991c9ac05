import json
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import arcs  # noqa: E402
import characterise  # noqa: E402
import deck  # noqa: E402
import run_study  # noqa: E402
import views  # noqa: E402
import window  # noqa: E402
import window_check  # noqa: E402
import window_views  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TYPICAL = "typ_1p20V_25C"
VDD = 1.2
PS = 1e-12


def described(name):
    return views.read_description(ROOT / "char" / "cells.toml")[name]


def cell_windows(name):
    legal = arcs.read_signoff_cells(ROOT / "signoff" / "zgs.toml").get(name, {}).get("legal")
    return window.cell_windows(described(name), arcs.cell_arcs(described(name), legal))


# the search

def edge_at(knee_ps, later_is_better):
    """A trial whose excess changes sign at knee_ps, failing on the side that is not better."""
    def trial(lag):
        distance = (lag - knee_ps * PS) / PS
        return -distance * 0.01 if later_is_better else distance * 0.01
    return trial


@pytest.mark.parametrize("later_is_better", [True, False])
@pytest.mark.parametrize("knee_ps", [-137.0, 0.0, 42.5])
def test_knee_is_found_on_the_working_side(later_is_better, knee_ps):
    trial = edge_at(knee_ps, later_is_better)
    found = window.knee(trial, later_is_better, 400 * PS)
    assert trial(found) <= 0
    assert found == pytest.approx(knee_ps * PS, abs=window.TOLERANCE)
    # just past the knee by the tolerance, the cell fails
    assert trial(found + (-1 if later_is_better else 1) * window.TOLERANCE * 1.01) > 0


def test_a_cell_that_fails_at_the_good_end_fails():
    with pytest.raises(window.WindowError, match="fails even"):
        window.knee(lambda lag: 0.5, True, 400 * PS)


def test_a_cell_that_works_at_the_bad_end_fails():
    with pytest.raises(window.WindowError, match="no knee"):
        window.knee(lambda lag: -0.5, True, 400 * PS)


def test_a_search_that_runs_out_of_trials_fails():
    with pytest.raises(window.WindowError, match="after 4 runs"):
        window.knee(edge_at(10.0, True), True, 400 * PS, limit=4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_constraint_is_picked_in_either_order(order):
    entries = [(0.031, {"B": 1}), (0.029, {"B": 0})]
    assert window.worst([entries[index] for index in order]) == (0.031, {"B": 1})


def test_worst_of_none_fails():
    with pytest.raises(window.WindowError):
        window.worst([])


def test_setup_counts_before_the_clock_and_hold_after_it_each_with_its_guard():
    setup, hold = cell_windows("zgs_domino_ao21_1")[:2]
    assert (setup.timing_type, hold.timing_type) == ("setup_rising", "hold_rising")
    assert window.constraint_value(setup, -20 * PS) == pytest.approx(21 * PS)
    assert window.constraint_value(hold, 20 * PS) == pytest.approx(21 * PS)
    assert window.constraint_value(hold, -20.04 * PS) == pytest.approx(-19.0 * PS)
    assert window.constraint_value(setup, 20.04 * PS) == pytest.approx(-19.0 * PS)


@pytest.mark.parametrize("value, short", [(0.1, 0.07), (-0.1, -0.13), (0.001, -0.004), (-0.001, -0.006)])
def test_thirty_percent_short_moves_towards_failing_by_a_floor_at_least(value, short):
    assert window_check.short_of(value) == pytest.approx(short)


# the judge

def waves_of(**columns):
    time = np.linspace(0, 4e-9, 5)
    return {"time": time, **{f"v({name})": np.array(values) * VDD for name, values in columns.items()}}


NODES = [("F1_N", "f1")]


@pytest.mark.parametrize("peak, expected", [(0.11, 0.01), (0.09, -0.01)])
def test_a_restored_output_that_leaves_its_rail_by_more_than_the_margin_fails(peak, expected):
    waves = waves_of(f1_n=[1, 1, 0.8, 0.9, 1], f1=[0, 0, peak, 0, 0])
    assert window.excess(waves, NODES, "keeps", "n_stack", 0, VDD) == pytest.approx(expected)


def test_an_evaluation_left_short_of_its_level_fails_and_an_undershoot_does_not():
    short = waves_of(f1_n=[1, 1, 0.5, 0.2, 0.15], f1=[0, 0, 0.5, 1, 1])
    under = waves_of(f1_n=[1, 1, 0.5, 0.0, -0.1], f1=[0, 0, 0.5, 1, 1])
    assert window.excess(short, NODES, "evaluates", "n_stack", 0, VDD) == pytest.approx(0.05)
    assert window.excess(under, NODES, "evaluates", "n_stack", 0, VDD) < 0


def test_a_bump_after_the_node_reached_its_level_is_no_failure_but_a_low_restorer_is():
    bump = waves_of(f1_n=[1, 1, 0.05, 0.15, 0.15], f1=[0, 0, 1, 1, 1])
    low = waves_of(f1_n=[1, 1, 0.05, 0.05, 0.05], f1=[0, 0, 1, 0.85, 0.85])
    assert window.excess(bump, NODES, "evaluates", "n_stack", 0, VDD) < 0
    assert window.excess(low, NODES, "evaluates", "n_stack", 0, VDD) == pytest.approx(0.05)


@pytest.mark.parametrize("peak, expected", [(0.30, 0.05), (0.20, -0.05)])
def test_a_p_block_output_is_judged_itself_against_a_quarter_of_the_swing(peak, expected):
    waves = waves_of(gg3=[0, 0, peak, 0.05, 0])
    assert window.excess(waves, [("GG3", None)], "keeps", "p_block", 0, VDD) == pytest.approx(expected)


def test_an_evaluated_node_must_stay_evaluated_until_the_clock_and_its_sibling_precharged():
    schedule = window.Schedule({}, clock_middle=3.5e-9, first_edge=0, stop=4e-9)
    nodes, keeping = [("EG1_N", "eg1")], [("G0_N", "g0")]
    held = waves_of(eg1=[0, 1, 1, 0.95, 0], g0=[0, 0, 0.05, 0, 0])
    dropped = waves_of(eg1=[0, 1, 1, 0.8, 0], g0=[0, 0, 0.05, 0, 0])
    sibling = waves_of(eg1=[0, 1, 1, 1, 0], g0=[0, 0, 0.3, 0, 0])
    never = waves_of(eg1=[0, 0.5, 0.6, 0.7, 0], g0=[0, 0, 0, 0, 0])
    assert window.stays_excess(held, nodes, keeping, schedule, VDD) == pytest.approx(-0.05)
    assert window.stays_excess(dropped, nodes, keeping, schedule, VDD) == pytest.approx(0.1)
    assert window.stays_excess(sibling, nodes, keeping, schedule, VDD) == pytest.approx(0.2)
    assert window.stays_excess(never, nodes, keeping, schedule, VDD) == pytest.approx(1.0)


def test_a_missing_waveform_fails():
    with pytest.raises(window.WindowError, match="no waveform v\\(f1\\)"):
        window.excess(waves_of(f1_n=[1, 1, 1, 1, 1]), NODES, "keeps", "n_stack", 0, VDD)


def test_a_raw_node_that_the_fixture_does_not_restore_fails():
    with pytest.raises(window.WindowError, match="restores no F1_N"):
        window.judged_nodes(described("zgs_domino_ao21_1"), "csibling0 F1_N 0 16f", ["F1_N"])


# which constraints a cell has

def test_an_n_stack_has_three_constraints_per_data_input():
    found = [(entry.pin, entry.timing_type, entry.edge) for entry in cell_windows("zgs_domino_ao21_1")]
    assert found == [(pin, kind, edge) for pin in "ABC" for kind, edge in
                     (("setup_rising", "fall"), ("hold_rising", "fall"), ("hold_falling", "rise"))]


def test_a_headed_p_block_has_two_and_a_footless_one_none():
    found = {(entry.pin, entry.timing_type, entry.edge) for entry in cell_windows("zgs_zmodl_gp4_1")}
    assert found == {(pin, kind, "rise") for pin in ("EP3_N", "EP1_N") for kind in ("setup_falling", "hold_falling")}
    assert cell_windows("zgs_ezmodl_gp4_1") == [] and cell_windows("zgs_kpinv_1") == []


def test_the_sensitive_outputs_are_those_that_the_edge_moves():
    gen2 = described("zgs_modl_gen2_1")
    state = {"B0": 1, "A1": 0, "A1_N": 1, "B1": 0, "B1_N": 1, "CK": 1}
    assert window.sensitive_outputs(gen2, "A0", None, "rise", state) == ["G0_N"]
    state |= {"B1": 1, "B1_N": 0}
    assert window.sensitive_outputs(gen2, "A0", None, "rise", state) == ["G0_N", "EG1_N"]


# Liberty and Verilog of the held raw nodes

def expected_next(cell, values):
    outputs = [pin for pin in cell["pins"] if pin["direction"] == "output"]
    if not values[cell["clock"]]:
        return tuple("H" for _ in outputs)
    return tuple("L" if views.evaluate(pin["tree"], values) == 0 else "N" for pin in outputs)


@pytest.mark.parametrize("name", ["zgs_domino_ao21_1", "zgs_modl_gen2_1", "zgs_modl_ao21d_1"])
def test_statetable_gives_every_input_vector_exactly_its_next_state(name):
    cell = described(name)
    inputs = [pin["name"] for pin in cell["pins"] if pin["direction"] == "input"]
    rows = window_views.statetable_rows(cell)
    for number in range(2 ** len(inputs)):
        values = {pin: (number >> index) & 1 for index, pin in enumerate(inputs)}
        levels = ["H" if values[pin] else "L" for pin in inputs]
        matching = {nexts for row, nexts in rows if all(want in ("-", got) for want, got in zip(row, levels))}
        assert matching == {expected_next(cell, values)}, values


def test_rows_that_differ_in_one_input_are_merged():
    rows = {(("L", "H"), ("N",)), (("H", "H"), ("N",)), (("L", "L"), ("L",))}
    assert window_views.merged(rows) == {(("-", "H"), ("N",)), (("L", "L"), ("L",))}


def test_the_state_model_of_an_n_stack_precharges_and_holds():
    text = "\n".join(window_views.state_model(described("zgs_domino_ao21_1")))
    assert "if (~CK) begin" in text and "q_f1_n = 1'b1;" in text
    assert "if (!(~(CK & (A | (B & C))))) q_f1_n = 1'b0;" in text and "assign F1_N = q_f1_n;" in text


def test_timing_checks_take_the_largest_value_and_the_right_edges():
    windows = {"windows": [
        {"pin": "A", "related": "CK", "timing_type": "setup_rising", "edge": "fall", "values": [[-0.03, 0.01], [0.02, -0.1]]},
        {"pin": "A", "related": "CK", "timing_type": "hold_falling", "edge": "rise", "values": [[0.05, 0.07], [0.06, 0.01]]},
        {"pin": "EP3_N", "related": "CKB", "timing_type": "setup_falling", "edge": "rise", "values": [[0.1, 0.2], [0.3, 0.4]]}]}
    assert window_views.timing_checks(windows) == ["    $setup(negedge A, posedge CK, 0.02);",
                                                   "    $hold(negedge CK, posedge A, 0.07);",
                                                   "    $setup(posedge EP3_N, negedge CKB, 0.4);"]


def test_a_window_file_of_another_cell_fails(tmp_path):
    folder = tmp_path / TYPICAL
    folder.mkdir()
    (folder / "zgs_domino_ao21_1.window.json").write_text(json.dumps({"cell": "zgs_dxor2_1", "corner": TYPICAL}))
    with pytest.raises(window_views.WindowViewsError, match="not the input window"):
        window_views.read_windows(tmp_path, TYPICAL, described("zgs_domino_ao21_1"))


def test_a_missing_window_file_fails(tmp_path):
    with pytest.raises(window_views.WindowViewsError, match="no input window"):
        window_views.read_windows(tmp_path, TYPICAL, described("zgs_domino_ao21_1"))


def test_a_garbled_window_table_fails(tmp_path):
    folder = tmp_path / TYPICAL
    folder.mkdir()
    entry = {"pin": "A", "related": "CK", "timing_type": "setup_rising", "edge": "fall", "values": [[0.1, "x"], [0, 0]]}
    (folder / "zgs_domino_ao21_1.window.json").write_text(json.dumps(
        {"cell": "zgs_domino_ao21_1", "corner": TYPICAL, "index_1": [1, 2], "index_2": [1, 2], "windows": [entry]}))
    with pytest.raises(window_views.WindowViewsError, match="2 by 2"):
        window_views.read_windows(tmp_path, TYPICAL, described("zgs_domino_ao21_1"))


# a second simulation of one constraint that signoff does not simulate: the hold of A to the end of the
# evaluation of zgs_domino_ao21_1, at the table's first point, by a hand-written deck

def committed_constraint(pin, timing_type, edge, corner=TYPICAL, lib=None, cell="zgs_domino_ao21_1"):
    path = lib or ROOT / "lib" / f"zgs_{corner}.lib"
    found = [entry for entry in window_check.library_constraints(path, cell)
             if entry[0] == pin and entry[2] == timing_type and entry[3] == edge]
    assert len(found) == 1, f"{path} has no {timing_type} {edge} of {pin}"
    return found[0]


def side_levels(build_dir, pin, timing_type):
    """Sources of the side pins at the worst state that the characteriser chose, clock and pin left out."""
    found = json.loads((build_dir / "char" / TYPICAL / "zgs_domino_ao21_1.window.json").read_text())
    entry = next(entry for entry in found["windows"] if entry["pin"] == pin and entry["timing_type"] == timing_type)
    terms = [term.strip() for term in entry["when"].split("&")]
    levels = {term.lstrip("!"): not term.startswith("!") for term in terms if term.lstrip("!") not in ("CK", pin)}
    return "\n".join(f"v{name.lower()} {name} 0 {{vdd}}" if high else f"v{name.lower()} {name} 0 0"
                     for name, high in levels.items())


def hold_end_deck(tmp_path, build_dir, lag_ns, slews):
    corner = run_study.corners()[TYPICAL]
    extracted = build_dir / "extracted"
    ramps = [slew / 0.6 for slew in slews]
    clock_fall = 2.0
    text = (ROOT / "tests" / "cases" / "char" / "hold_end.sp").read_text().format(
        header="\n".join(deck.header(corner, PDK_ROOT)), ao21=extracted / "zgs_domino_ao21_1.spice",
        levels=side_levels(build_dir, "A", "hold_falling"),
        kpinv=extracted / "zgs_kpinv_2.spice", fall_start=clock_fall - ramps[1] / 2,
        fall_end=clock_fall + ramps[1] / 2, rise_start=clock_fall + lag_ns - ramps[0] / 2,
        rise_end=clock_fall + lag_ns + ramps[0] / 2)
    run_study.prepare(tmp_path, PDK_ROOT)
    (tmp_path / "run.sp").write_text(text)
    log = run_study.simulate(tmp_path, PDK_ROOT)
    found = re.findall(r"^peak\s*=\s*(\S+)\s*$", log, re.M)
    assert len(found) == 1, log[-2000:]
    return float(found[0]) / VDD


def test_hold_to_the_end_of_evaluation_matches_a_hand_written_deck(tmp_path, build_dir):
    _, related, _, _, slews, value = committed_constraint("A", "hold_falling", "rise")
    assert related == "CK"
    assert hold_end_deck(tmp_path / "at", build_dir, value, slews) <= window.MARGIN + 0.01
    assert hold_end_deck(tmp_path / "short", build_dir, window_check.short_of(value), slews) > window.MARGIN


# A constraint of the committed Liberty searched again with a largest step of 1 ps, at which the knee has
# converged, must lie within the band of signoff's arcs check: 5% or 2 ps, whichever is larger.
REFERENCE_STEP = 1e-12
BAND = 0.05
BAND_FLOOR = 2e-3


def searched_again(tmp_path, build_dir, cell_name, pin, timing_type, slews, step):
    """The constraint in ns at the given slews (ns), searched over every side state with this largest step."""
    cell = described(cell_name)
    found = [entry for entry in cell_windows(cell_name) if entry.pin == pin and entry.timing_type == timing_type]
    assert len(found) == 1
    corner = characterise.read_corner(ROOT / "signoff" / "zgs.limits.toml", TYPICAL, ROOT / "signoff" / "zgs.toml")
    paths = {"config": ROOT / "signoff" / "zgs.toml", "extracted": build_dir / "extracted", "pdk_root": PDK_ROOT}
    context = characterise.context_for(cell, corner, paths, tmp_path)
    ramps = [context["levels"].ramp(slew * 1e-9) for slew in slews]
    session = window.Session(tmp_path / "window", context["deck"](None), PDK_ROOT)
    try:
        value, _ = window.measure_window(session, cell, found[0], found[0].states, ramps, context, step=step)
    finally:
        session.close()
    return value * 1e9


def test_a_hold_searched_again_with_a_1_ps_step_matches_the_liberty(tmp_path, build_dir):
    _, related, _, _, slews, value = committed_constraint("C_N", "hold_rising", "fall", cell="zgs_dxor2_1")
    assert related == "CK"
    reference = searched_again(tmp_path, build_dir, "zgs_dxor2_1", "C_N", "hold_rising", slews, REFERENCE_STEP)
    assert abs(value - reference) <= max(BAND * abs(reference), BAND_FLOOR), (value, reference)


def test_the_knee_has_converged_at_the_largest_step(tmp_path, build_dir):
    _, _, _, _, slews, _ = committed_constraint("C_N", "hold_rising", "fall", cell="zgs_dxor2_1")
    found = [searched_again(tmp_path / f"step_{index}", build_dir, "zgs_dxor2_1", "C_N", "hold_rising", slews, step)
             for index, step in enumerate((window.MAX_STEP, window.MAX_STEP / 2))]
    assert abs(found[0] - found[1]) < 0.5e-3, found


# the stand-in check, on the committed Liberty and on copies with a planted edge

def planted(tmp_path, corner, factor, offset_ns):
    """A copy of the committed Liberty with the first value of the hold to the end of evaluation of A moved."""
    _, _, _, _, _, value = committed_constraint("A", "hold_falling", "rise", corner)
    text = (ROOT / "lib" / f"zgs_{corner}.lib").read_text()
    start = text.index("cell (zgs_domino_ao21_1)")
    group = re.compile(r'(timing_type : hold_falling;\s*rise_constraint \(\w+\) \{.*?values \( \\\s*")([^,"]+)', re.S)
    moved = value * factor + offset_ns
    text = text[:start] + group.sub(lambda match: match[1] + f"{moved:.5f}", text[start:], count=1)
    path = tmp_path / f"zgs_{corner}.lib"
    path.write_text(text)
    return path


def check(tmp_path, lib_dir):
    return window_check.main(["--corner", TYPICAL, "--cell", "zgs_domino_ao21_1", "--lib-dir", str(lib_dir),
                              "--work", str(tmp_path / "work")])


def test_stand_in_check_passes_the_committed_constraints(tmp_path, capsys):
    assert check(tmp_path, ROOT / "lib") == 0
    assert "works" in capsys.readouterr().out


def test_stand_in_check_flags_a_data_edge_planted_too_early(tmp_path, capsys):
    planted(tmp_path, TYPICAL, 1.0, -0.08)
    assert check(tmp_path, tmp_path) == 1
    assert "fails at its constraint" in capsys.readouterr().err


def test_stand_in_check_flags_a_constraint_with_room_to_spare(tmp_path, capsys):
    planted(tmp_path, TYPICAL, 1.0, 0.08)
    assert check(tmp_path, tmp_path) == 1
    assert "still works 30% short" in capsys.readouterr().err


def test_stand_in_check_of_a_library_without_the_constraint_fails(tmp_path, capsys):
    text = (ROOT / "lib" / f"zgs_{TYPICAL}.lib").read_text().replace("hold_falling", "hold_rising_removed")
    (tmp_path / f"zgs_{TYPICAL}.lib").write_text(text)
    assert check(tmp_path, tmp_path) == 1
    assert "no such constraint" in capsys.readouterr().err


def test_a_knee_beyond_the_first_width_is_found_by_widening():
    trial = edge_at(500.0, True)
    found = window.widening_knee(lambda lag, width: trial(lag), True, 200 * PS)
    assert found == pytest.approx(500 * PS, abs=window.TOLERANCE)


def test_a_knee_beyond_every_widening_fails():
    trial = edge_at(5000.0, True)
    with pytest.raises(window.WindowError, match="fails even"):
        window.widening_knee(lambda lag, width: trial(lag), True, 200 * PS, widenings=2)


def test_a_knee_beyond_the_bad_end_of_the_first_width_is_found_by_widening():
    trial = edge_at(-500.0, True)
    found = window.widening_knee(lambda lag, width: trial(lag), True, 200 * PS)
    assert found == pytest.approx(-500 * PS, abs=window.TOLERANCE)


def test_an_input_held_to_the_end_of_evaluation_gets_a_hold_to_the_clocks_fall_on_both_edges():
    found = {(entry.pin, entry.timing_type, entry.edge, entry.outcome) for entry in cell_windows("zgs_modl_gen2_1")
             if entry.pin == "A1"}
    assert found == {("A1", "setup_rising", "fall", "keeps"), ("A1", "hold_falling", "fall", "stays"),
                     ("A1", "hold_falling", "rise", "keeps")}


def test_a_cell_with_a_late_input_into_its_inner_node_keeps_its_outputs_as_functions():
    assert window_views.holds_state(described("zgs_domino_ao21_1"))
    assert not window_views.holds_state(described("zgs_modl_ao21d_1"))
    assert not window_views.holds_state(described("zgs_zmodl_gg4_1"))


# Why A1 of zgs_modl_gen2_1 holds to the end of evaluation: once EG1_N has fallen through A1 and B1 with A0
# and B0 low, A1 swapping with A1_N joins EG1_N to the precharged G0_N through the XOR, and EG1_N comes back up
def test_a1_swapping_during_evaluation_brings_eg1_n_back_up(tmp_path, build_dir):
    corner = run_study.corners()[TYPICAL]
    extracted = build_dir / "extracted"
    text = (ROOT / "tests" / "cases" / "char" / "modl_sneak.sp").read_text().format(
        header="\n".join(deck.header(corner, PDK_ROOT)), gen2=extracted / "zgs_modl_gen2_1.spice",
        kpinv=extracted / "zgs_kpinv_1.spice")
    run_study.prepare(tmp_path, PDK_ROOT)
    (tmp_path / "run.sp").write_text(text)
    log = run_study.simulate(tmp_path, PDK_ROOT)
    found = dict(re.findall(r"^(evaluated|after)\s*=\s*(\S+)\s*$", log, re.M))
    assert set(found) == {"evaluated", "after"}, log[-2000:]
    assert float(found["evaluated"]) < window.MARGIN * VDD
    assert float(found["after"]) > 0.4 * VDD
