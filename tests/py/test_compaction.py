import json
import subprocess
from pathlib import Path

import pytest

from built import read_case, read_report
from kit_deck import KIT, run_deck

ROOT = Path(__file__).resolve().parents[2]
ZGS = ROOT / "build" / "cmake" / "zgs"
COMPACT = ROOT / "tests" / "cases" / "compact"
TECH = KIT / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
DEFAULT = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
SITE = 480

# sites of hand-drawn cells with the same netlists: NAND2 and NOR2 in 4, the inverter in 3
HAND_DRAWN = {"compact_nand2": 4, "compact_nor2": 4, "compact_inv": 3, "compact_wide_nmos": 3}


def nm(rules, key):
    return int(round(rules[key] * 1000))


def kit_rules():
    rules = json.loads(DEFAULT.read_text())["drc_rules"]
    rules.update(json.loads(TECH.read_text())["drc_rules"])
    return rules


def build(cdl, cell, out, *options):
    assert ZGS.is_file(), f"{ZGS} is not built: run make first"
    report = out / f"{cell}.txt"
    result = subprocess.run([str(ZGS), str(cdl), "--cell", cell, "--out", str(out), "--report", str(report), *options],
                            capture_output=True, text=True)
    assert result.returncode in (0, 1), result.stderr
    return result, read_report(report)


# each case as `make cases` built it with the kit's rules
@pytest.mark.parametrize("cell", sorted(HAND_DRAWN))
def test_as_narrow_as_hand_drawn(cell, cases_dir):
    case = read_case(cases_dir, cell)
    assert case.record["routed"], case.output[-2000:]
    assert case.record["compacted"]
    assert case.record["final_sites"] == HAND_DRAWN[cell]


def hand_width(rules, gates):
    """Least width of a row of contacted gates: end contacts at half Act_b from each edge."""
    end = -(-nm(rules, "Act_b") // 2) + nm(rules, "Cnt_c") + nm(rules, "Cnt_a") // 2
    step = nm(rules, "Cnt_a") // 2 + nm(rules, "Cnt_f") + nm(rules, "Gat_a") // 2
    return 2 * end + 2 * gates * step


# stress_nand4's P row holds four parallel gates with a contact beside each, which sets the width
def test_stress_nand4_width_by_hand(cases_dir):
    rules = kit_rules()
    by_hand = hand_width(rules, 4)
    assert by_hand == 2550
    case = read_case(cases_dir, "stress_nand4")
    assert case.record["routed"], case.output[-2000:]
    assert case.record["least_width_nm"] == by_hand
    assert case.record["first_sites"] == -(-by_hand // SITE)


def cnt_f_copy(tmp_path, value):
    data = json.loads(TECH.read_text())
    data["drc_rules"]["Cnt_f"] = value
    path = tmp_path / "tech_cnt_f.json"
    path.write_text(json.dumps(data, indent=1))
    return path


# a wider Cnt_f moves each of the NAND2's four contact-to-gate steps by the change, and the
# layout passes the kit's deck with the same copy
def test_compaction_follows_a_changed_spacing(tmp_path, cases_dir):
    rules = kit_rules()
    copy = cnt_f_copy(tmp_path, 0.15)
    kit = read_case(cases_dir, "compact_nand2").record
    result, wider = build(COMPACT / "nand2.cdl", "compact_nand2", tmp_path / "wider", "--rules", str(copy))
    assert kit["routed"] and wider["routed"], result.stderr[-2000:]
    assert kit["least_width_nm"] == hand_width(rules, 2)
    assert wider["least_width_nm"] - kit["least_width_nm"] == 4 * (150 - nm(rules, "Cnt_f"))
    gds = tmp_path / "wider" / "gds" / "compact_nand2.gds"
    assert run_deck(gds, "compact_nand2", tmp_path / "deck", copy) == {}


def test_site_centred_grid_is_wider(tmp_path, cases_dir):
    compacted = read_case(cases_dir, "compact_nand2").record
    _, centred = build(COMPACT / "nand2.cdl", "compact_nand2", tmp_path / "b", "--no-compaction")
    assert not centred["compacted"]
    assert centred["final_sites"] > compacted["final_sites"]
