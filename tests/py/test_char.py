import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import arcs  # noqa: E402
import characterise  # noqa: E402
import compare_kit  # noqa: E402
import deck  # noqa: E402
import measure  # noqa: E402
import run_study  # noqa: E402
import views  # noqa: E402
from measure import Edge, Thresholds  # noqa: E402
from waveforms import MeasureError  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TYPICAL = "typ_1p20V_25C"
VDD = 1.2
NS = 1e-9


def described(name):
    return views.read_description(ROOT / "char" / "cells.toml")[name]


def legal(name):
    return arcs.read_signoff_cells(ROOT / "signoff" / "zgs.toml").get(name, {}).get("legal")


def figures(build_dir, cell, corner=TYPICAL):
    path = build_dir / "char" / corner / f"{cell}.json"
    assert path.is_file(), f"{path} is missing; make characterise builds it"
    return json.loads(path.read_text())


def the_arc(found, related, output, edge=None):
    matches = [arc for arc in found["arcs"] if arc["related"] == related and arc["output"] == output
               and (edge is None or arc["edge"] == edge)]
    assert len(matches) == 1
    return matches[0]


# a second simulation of one point, measured by ngspice's own .meas

def hand_deck(tmp_path, build_dir, template, when, driven, corner_name=TYPICAL, **extra):
    """Runs a deck of tests/cases/char with the side pins of a when held at their levels; pins that the deck
    drives itself are left out."""
    corner = characterise.read_corner(ROOT / "signoff" / "zgs.limits.toml", corner_name, ROOT / "signoff" / "zgs.toml")
    vdd = corner["vdd"]
    terms = [term.strip() for term in when.split("&")]
    levels = {term.lstrip("!"): not term.startswith("!") for term in terms if term.lstrip("!") not in driven}
    sources = "\n".join(f"v{pin.lower()} {pin} 0 {{vdd}}" if high else f"v{pin.lower()} {pin} 0 0"
                        for pin, high in levels.items())
    extracted = build_dir / "extracted"
    text = (ROOT / "tests" / "cases" / "char" / template).read_text().format(
        header="\n".join(deck.header(corner, PDK_ROOT)), gen2=extracted / "zgs_modl_gen2_1.spice",
        kpinv=extracted / "zgs_kpinv_1.spice", gg4=extracted / "zgs_zmodl_gg4_1.spice", levels=sources,
        half=0.5 * vdd, upper=0.8 * vdd, lower=0.2 * vdd, **extra)
    run_study.prepare(tmp_path, PDK_ROOT)
    (tmp_path / "run.sp").write_text(text)
    log = run_study.simulate(tmp_path, PDK_ROOT)
    found = dict(re.findall(r"^(delay|slew)\s*=\s*(\S+)\s*$", log, re.M))
    assert set(found) == {"delay", "slew"}, log[-2000:]
    return float(found["delay"]) / NS, float(found["slew"]) / NS


def test_evaluate_delay_and_slew_match_a_hand_written_deck(tmp_path, build_dir):
    arc = the_arc(figures(build_dir, "zgs_modl_gen2_1"), "CK", "G0_N")
    assert arc["edge"] == "rise" and set(arc["tables"]) == {"fall", "rise"}
    delay, slew = hand_deck(tmp_path, build_dir, "evaluate.sp", arc["when"], {"CK"})
    table = arc["tables"]["fall"]
    assert table["delay"][1][1] == pytest.approx(delay, rel=0.03, abs=0.002)
    assert table["transition"][1][1] == pytest.approx(slew, rel=0.03, abs=0.002)
    # the precharge edge differs by far more than the bar, so a swapped edge would fail above
    other = arc["tables"]["rise"]
    assert abs(other["delay"][1][1] - delay) > 0.1 * delay
    assert abs(other["transition"][1][1] - slew) > 0.1 * slew


# signoff does not simulate the data arcs of dual-rail pins (no monotonic sequence moves a pair), so one of
# them is simulated a second time here
def test_dual_rail_arc_matches_a_hand_written_deck(tmp_path, build_dir):
    arc = the_arc(figures(build_dir, "zgs_modl_gen2_1"), "A1", "EG1_N")
    assert arc["partner"] == "A1_N" and arc["edge"] == "rise" and list(arc["tables"]) == ["fall"]
    delay, slew = hand_deck(tmp_path, build_dir, "dual_rail.sp", arc["when"], {"CK", "A1", "A1_N"})
    table = arc["tables"]["fall"]
    assert table["delay"][1][1] == pytest.approx(delay, rel=0.03, abs=0.002)
    assert table["transition"][1][1] == pytest.approx(slew, rel=0.03, abs=0.002)


# Stands in for signoff at the points of this arc that signoff/pending lists: there signoff lets EG1_N fall with
# EG3_N, while the arc's when has EG1_N low before the edge, as our run has it, falling early in evaluation.
@pytest.mark.parametrize("corner, row", [(TYPICAL, 6), ("slow_1p08V_125C", 6), ("fast_1p32V_m40C", 5)])
def test_p_block_points_that_signoff_starts_otherwise_match_a_hand_written_deck(tmp_path, build_dir, corner, row):
    found = figures(build_dir, "zgs_zmodl_gg4_1", corner)
    arc = the_arc(found, "EG3_N", "GG3")
    assert arc["when"] == "EP3_N & !EG1_N & !CKB"
    ramp = found["index_1"][row] / 0.6
    delay, slew = hand_deck(tmp_path, build_dir, "p_block_bend.sp", arc["when"], {"CKB", "EG3_N", "EG1_N"}, corner,
                            ramp_end=1 + ramp, ramp=ramp, stop=2 + 2 * ramp)
    table = arc["tables"]["rise"]
    assert table["delay"][row][0] == pytest.approx(delay, rel=0.05, abs=0.002)
    assert table["transition"][row][0] == pytest.approx(slew, rel=0.05, abs=0.002)


# the slowest side state

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_is_picked_in_either_order(order):
    entries = [({"B0": 1}, [{"delay": 0.31}]), ({"B0": 0}, [{"delay": 0.29}])]
    picked = characterise.slowest([entries[index] for index in order])
    assert picked[0] == {"B0": 1}


def test_slowest_of_none_fails():
    with pytest.raises(characterise.CharError):
        characterise.slowest([])


# index range and table shape

def kit_lib_text(index_1):
    path = PDK_ROOT / characterise.KIT_LIB.format(corner=TYPICAL)
    text = path.read_text()
    return re.sub(r'(lu_table_template \(TIMING_DELAY_7x7ds1\) \{.*?index_1 \(")[^"]*', rf"\g<1>{index_1}", text,
                  count=1, flags=re.S)


def test_kit_grid_is_read_with_its_thresholds():
    slews, loads, levels = characterise.kit_grid(PDK_ROOT / characterise.KIT_LIB.format(corner=TYPICAL))
    assert slews[0] == 0.0186 and slews[-1] == 2.5074 and loads == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert (levels.delay, levels.lower, levels.upper) == (0.5, 0.2, 0.8)


def test_a_slew_index_of_eight_points_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(kit_lib_text("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074, 5.0"))
    with pytest.raises(characterise.CharError, match="7 rising"):
        characterise.kit_grid(path)


def test_a_garbled_index_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(kit_lib_text("0.0186, 0.0966, fast, 0.3294, 0.6408, 1.263, 2.5074"))
    with pytest.raises(characterise.CharError, match="numeric"):
        characterise.kit_grid(path)


def small_figures():
    table = [[0.1] * 7 for _ in range(7)]
    return {"cell": "zgs_kpinv_1", "corner": TYPICAL, "index_1": list(range(1, 8)), "index_2": list(range(1, 8)),
            "thresholds": dict(views.THRESHOLDS),
            "capacitance": {"X": {"rise": 0.004, "fall": 0.005}}, "leakage": [{"when": "!X", "power": 1.0}],
            "arcs": [{"output": "Y", "related": "X", "tables": {"fall": {"delay": table, "transition": table,
                                                                         "energy": table}}}]}


def test_a_table_point_past_the_index_range_fails():
    found = small_figures()
    found["arcs"][0]["tables"]["fall"]["delay"] = [[0.1] * 8 for _ in range(7)]
    with pytest.raises(views.ViewsError, match="7 by 7"):
        views.check_figures(described("zgs_kpinv_1"), found)


def test_a_seven_by_seven_table_passes():
    views.check_figures(described("zgs_kpinv_1"), small_figures())


def test_an_input_without_capacitance_fails():
    found = small_figures()
    del found["capacitance"]["X"]
    with pytest.raises(views.ViewsError, match="capacitances"):
        views.check_figures(described("zgs_kpinv_1"), found)


def test_missing_figures_fail(tmp_path):
    with pytest.raises(views.ViewsError, match="no figures"):
        views.read_figures(tmp_path, TYPICAL, "zgs_kpinv_1")


def test_garbled_figures_fail(tmp_path):
    (tmp_path / TYPICAL).mkdir()
    (tmp_path / TYPICAL / "zgs_kpinv_1.json").write_text('{"cell": "zgs_kpinv_1", "corner": ')
    with pytest.raises(views.ViewsError):
        views.read_figures(tmp_path, TYPICAL, "zgs_kpinv_1")


# measurements on waveforms made here

def ramp(time, start, length, rising):
    share = np.clip((time - start) / length, 0, 1)
    return VDD * (share if rising else 1 - share)


def edge_waves(out_start, out_length=0.2 * NS, settle=True):
    time = np.linspace(0, 3 * NS, 3001)
    output = ramp(time, out_start, out_length, rising=False)
    if not settle:
        output = np.maximum(output, 0.5 * VDD)
    return {"time": time, "v(ck)": ramp(time, 0.5 * NS, 0.1 * NS, rising=True), "v(y)": output,
            "i(v_dut)": np.zeros_like(time)}


def test_delay_and_transition_of_straight_ramps():
    edge = Edge(0.5 * NS, 0.1 * NS, "rise", "fall", 3 * NS)
    delay, transition = measure.delay_and_transition(edge_waves(0.8 * NS), "CK", "Y", edge, VDD, Thresholds())
    # input 50% at 0.55 ns, output 50% at 0.9 ns; 80% to 20% of a 0.2 ns ramp takes 0.12 ns
    assert delay == pytest.approx(0.35 * NS, abs=1e-13)
    assert transition == pytest.approx(0.12 * NS, abs=1e-13)


def test_an_output_that_never_moves_fails():
    edge = Edge(0.5 * NS, 0.1 * NS, "rise", "fall", 3 * NS)
    waves = edge_waves(0.8 * NS)
    waves["v(y)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(MeasureError):
        measure.delay_and_transition(waves, "CK", "Y", edge, VDD, Thresholds())


def test_an_output_short_of_its_rail_fails():
    edge = Edge(0.5 * NS, 0.1 * NS, "rise", "fall", 3 * NS)
    with pytest.raises(MeasureError, match="short of its fall"):
        measure.delay_and_transition(edge_waves(0.8 * NS, settle=False), "CK", "Y", edge, VDD, Thresholds())


def test_a_missing_waveform_fails():
    edge = Edge(0.5 * NS, 0.1 * NS, "rise", "fall", 3 * NS)
    waves = edge_waves(0.8 * NS)
    del waves["v(y)"]
    with pytest.raises(MeasureError, match="no waveform"):
        measure.delay_and_transition(waves, "CK", "Y", edge, VDD, Thresholds())


def test_energy_against_a_hand_calculation():
    # 2 nA of leakage throughout, 100 uA more for 50 ps during the edge, and a rising output on 10 fF:
    # the supply gives 1.2 V x 100 uA x 50 ps = 6 fJ beyond leakage, of which C V^2 = 14.4 fJ is not the cell's
    time = np.linspace(0, 2 * NS, 20001)
    current = -2e-9 - np.where((time >= 1.0 * NS) & (time < 1.05 * NS), 100e-6, 0.0)
    waves = {"time": time, "i(v_dut)": current}
    rising = Edge(0.9 * NS, 0.05 * NS, "fall", "rise", 2 * NS)
    falling = Edge(0.9 * NS, 0.05 * NS, "rise", "fall", 2 * NS)
    assert measure.energy(waves, ["v_dut"], falling, VDD, 0.0) == pytest.approx(6e-15, rel=0.01)
    assert measure.energy(waves, ["v_dut"], rising, VDD, 10e-15) == pytest.approx(6e-15 - 14.4e-15, rel=0.01)


def test_energy_adds_the_fixture_supply():
    time = np.linspace(0, 2 * NS, 20001)
    pulse = np.where((time >= 1.0 * NS) & (time < 1.05 * NS), 100e-6, 0.0)
    waves = {"time": time, "i(v_dut)": -pulse, "i(v_fix)": -0.5 * pulse}
    falling = Edge(0.9 * NS, 0.05 * NS, "rise", "fall", 2 * NS)
    assert measure.energy(waves, ["v_dut", "v_fix"], falling, VDD, 0.0) == pytest.approx(9e-15, rel=0.01)


def test_leakage_counts_every_source_that_gives_power():
    waves = {"time": np.array([0.0, 1e-9]), "i(v_dut)": np.array([-1e-9, -2.5e-11]),
             "i(v_fix)": np.array([0.0, -1.0e-11]), "i(v_x)": np.array([0.0, -5e-12]), "i(v_a)": np.array([0.0, 7e-12])}
    currents = characterise.settled_currents(waves)
    # read at the end of the run; X is held at the supply and gives 5 pA, A is low and gives no power
    assert characterise.leakage_power(currents, {"X": 1, "A": 0}, VDD) == pytest.approx(1.2 * 4e-11)
    with pytest.raises(MeasureError, match="v_b"):
        characterise.leakage_power(currents, {"B": 1}, VDD)


def test_a_garbled_waveform_file_fails(tmp_path):
    run = deck.Run("table_0_0_0", {}, {}, 1e-9, ["v(ck)", "v(g0_n)", "i(v_dut)"])
    (tmp_path / "table_0_0_0.txt").write_text("time v(ck) v(g0_n) i(v_dut)\n0 0 1.2 x\n")
    with pytest.raises(MeasureError):
        characterise.read_run(tmp_path, run)


# arcs by cell type

def test_gen2_complement_rail_arcs_fall():
    found = {(arc.related, arc.output): arc for arc in arcs.cell_arcs(described("zgs_modl_gen2_1"),
                                                                     legal("zgs_modl_gen2_1"))}
    assert (found["A1", "EG1_N"].edge, found["A1", "EG1_N"].sense) == ("rise", "negative_unate")
    assert (found["A1_N", "EG1_N"].edge, found["A1_N", "EG1_N"].sense) == ("fall", "positive_unate")
    assert ("A1", "G0_N") not in found
    assert found["CK", "G0_N"].role == "clock" and len(found["CK", "EG1_N"].states) == 6


def test_footless_blocks_have_no_clock_arc_and_their_sides_rest_high():
    found = {arc.related: arc for arc in arcs.cell_arcs(described("zgs_ezmodl_gg4_1"), legal("zgs_ezmodl_gg4_1"))}
    assert {(arc.related, arc.edge, arc.out_edge) for arc in found.values()} == {
        ("EG3_N", "fall", "rise"), ("EP3_N", "fall", "rise"), ("EG1_N", "fall", "rise")}
    # legal lets CKB be high only with every input high, so a side input cannot rest low in precharge
    assert found["EG3_N"].states == [{"EP3_N": 1, "EG1_N": 1, "CKB": 0}] and not found["EG3_N"].late_sides
    # the series branch needs its other input low, which it reaches in evaluation
    assert found["EP3_N"].states == [{"EG3_N": 1, "EG1_N": 0, "CKB": 0}] and found["EP3_N"].late_sides


def test_footless_sides_without_the_legal_set():
    found = arcs.cell_arcs(described("zgs_ezmodl_gg4_1"))
    assert len(next(arc for arc in found if arc.related == "EG3_N").states) == 3


def test_a_headed_block_has_a_clock_arc():
    found = arcs.cell_arcs(described("zgs_zmodl_gp4_1"))
    clock = [arc for arc in found if arc.role == "clock"]
    assert len(clock) == 1 and (clock[0].edge, clock[0].out_edge) == ("fall", "rise")


def test_a_static_cell_that_is_not_unate_fails():
    cell = {"name": "tst_xor2", "clock": None, "precharge": None, "head": True, "pins": [
        {"name": "A", "direction": "input", "function": None}, {"name": "B", "direction": "input", "function": None},
        {"name": "Y", "direction": "output", "function": "A ^ B", "tree": views.parse_function("A ^ B")}]}
    with pytest.raises(arcs.ArcError, match="not unate"):
        arcs.cell_arcs(cell)


def test_a_legal_set_naming_no_input_fails():
    with pytest.raises(arcs.ArcError, match="no input"):
        arcs.cell_arcs(described("zgs_dxor2_1"), "(P ^ P_N) & (Q ^ Q_N)")


def test_the_command_fails_on_an_unknown_cell(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "char" / "characterise.py"), "nokit_cell", "--corner", TYPICAL,
                           "--out", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1 and "describes no cell nokit_cell" in done.stderr
    assert not any(tmp_path.iterdir())


# the comparison with the kit's cells

def test_kit_table_is_interpolated_between_points():
    values = [[1.0, 3.0], [5.0, 7.0]]
    assert compare_kit.interpolate([0.1, 0.3], [0.01, 0.03], values, 0.1, 0.01) == pytest.approx(1.0)
    assert compare_kit.interpolate([0.1, 0.3], [0.01, 0.03], values, 0.2, 0.02) == pytest.approx(4.0)
    assert compare_kit.interpolate([0.1, 0.3], [0.01, 0.03], values, 0.3, 0.02) == pytest.approx(6.0)


def test_a_point_just_past_the_kit_index_fails():
    with pytest.raises(compare_kit.CompareError, match="outside"):
        compare_kit.interpolate([0.1, 0.3], [0.01, 0.03], [[1.0, 3.0], [5.0, 7.0]], 0.2, 0.0301)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slowest_kit_arc_is_taken_in_either_order(order):
    tables = ['cell_rise (T) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1, 1", "1, 1"); }',
              'cell_fall (T) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("2, 2", "2, 2"); }']
    text = "cell (tst_inv_1) {\n" + "\n".join(tables[index] for index in order) + "\n}\n"
    assert compare_kit.kit_slowest(text, "tst_inv_1", 0.2, 0.02) == pytest.approx(2.0)


def test_comparison_fails_without_figures(tmp_path):
    assert compare_kit.main(["--char-dir", str(tmp_path)]) == 1


def test_figures_with_other_thresholds_fail(tmp_path):
    cells = [described("zgs_kpinv_1"), described("zgs_kpinv_2")]
    (tmp_path / TYPICAL).mkdir()
    for cell, lower in zip(cells, (0.2, 0.1)):
        found = small_figures() | {"cell": cell["name"]}
        found["thresholds"]["lower"] = lower
        (tmp_path / TYPICAL / f"{cell['name']}.json").write_text(json.dumps(found))
    with pytest.raises(views.ViewsError, match="thresholds"):
        views.corner_figures(tmp_path, {"name": TYPICAL}, cells)
