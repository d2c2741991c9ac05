import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import fingers  # noqa: E402

RECORD = ("cell = {cell}\nfirst_sites = 5\nfirst_routed = 0\nfinal_sites = 7\nrouted = {routed}\ncompacted = 1\n"
          "least_width_nm = 2550\nattempts = {attempts}\nsearch_steps = 1200\nunrouted = {nets}\nseconds = 0.02\n")


def fake_zgs(tmp_path, code, routed, nets="", attempts="3", vary=False):
    """A stand-in zgs that writes one record; with vary, every second run counts one attempt more."""
    script = tmp_path / "zgs"
    lines = ["#!/usr/bin/env python3", "import sys", "from pathlib import Path",
             "report = Path(sys.argv[sys.argv.index('--report') + 1])",
             "count = Path(str(report) + '.count')",
             "n = int(count.read_text()) + 1 if count.is_file() else 1", "count.write_text(str(n))",
             f"attempts = {attempts!r} if not {vary!r} or n % 2 else '9'",
             f"report.write_text({RECORD!r}.format(cell='x', routed={routed!r}, attempts=attempts, nets={nets!r}))",
             f"sys.exit({code})"]
    script.write_text("\n".join(lines) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


def test_record_is_read(tmp_path):
    path = tmp_path / "r"
    path.write_text(RECORD.format(cell="x", routed=0, attempts=240, nets="F1_N foot"))
    assert fingers.read_record(path) == {"routed": False, "sites": 7, "attempts": 240, "search_steps": 1200,
                                         "unrouted": ["F1_N", "foot"]}


@pytest.mark.parametrize("text", ["", RECORD.replace("attempts = {attempts}\n", ""),
                                  RECORD.replace("final_sites = 7", "final_sites = seven"),
                                  RECORD + "a line without its sign\n"])
def test_missing_or_garbled_record_fails(tmp_path, text):
    path = tmp_path / "r"
    path.write_text(text.format(cell="x", routed=1, attempts=3, nets=""))
    with pytest.raises(fingers.BenchError):
        fingers.read_record(path)
    with pytest.raises(fingers.BenchError):
        fingers.read_record(tmp_path / "none")


def test_case_row(tmp_path):
    row = fingers.measure(fake_zgs(tmp_path, 1, 0, "n1 C"), "ao21_16", tmp_path, 2, 0)
    assert (row["fingers"], row["routed"], row["attempts"], row["unrouted"], row["runs"]) == (80, False, 3, ["n1", "C"], 2)
    text = (tmp_path / "ao21_16.cdl").read_text()
    assert "MN3 foot CK VSS VSS sg13_lv_nmos m=1 w=11840n l=130.00n ng=16" in text
    assert "MP0 F1_N CK VDD VDD sg13_lv_pmos m=1 w=8000n l=130.00n ng=16" in text
    assert text.splitlines()[0] == ".SUBCKT ao21_16 A B C CK F1_N VDD VSS"


def test_schematic_that_cannot_be_widened(tmp_path, monkeypatch):
    (tmp_path / "odd.cdl").write_text(".SUBCKT odd A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=1u l=130n ng=2\n.ENDS\n")
    monkeypatch.setattr(fingers, "ROOT", tmp_path)
    monkeypatch.setitem(fingers.CASES, "odd_2", ("odd.cdl", 2))
    with pytest.raises(fingers.BenchError, match="cannot widen"):
        fingers.write_case("odd_2", tmp_path)


@pytest.mark.parametrize("code, routed, vary", [(3, 1, False), (0, 0, False), (1, 1, False), (0, 1, True)])
def test_crash_contradiction_or_drift_fails(tmp_path, code, routed, vary):
    with pytest.raises(fingers.BenchError):
        fingers.measure(fake_zgs(tmp_path, code, routed, vary=vary), "ao21_1", tmp_path, 2, 0)


# GNU time against figures known beforehand: 200 MiB touched, one CPU second spun, one second asleep

def test_peak_memory_against_a_known_allocation(tmp_path):
    command = [sys.executable, "-c", "b = bytearray(200 * 1024 * 1024); b[::4096] = b'x' * len(b[::4096])"]
    _, _, peak, code, _ = fingers.timed_run(command, 0, tmp_path / "run")
    assert code == 0
    assert 200 * 1024 <= peak <= 240 * 1024


def test_cpu_and_wall_against_known_work(tmp_path):
    spin = "import time\nt = time.process_time()\nwhile time.process_time() - t < 1.0:\n    pass\n"
    wall, cpu, _, _, _ = fingers.timed_run([sys.executable, "-c", spin], 0, tmp_path / "spin")
    assert 0.95 <= cpu <= 1.4 and wall >= cpu * 0.9
    wall, cpu, _, _, _ = fingers.timed_run(["sleep", "1"], 0, tmp_path / "sleep")
    assert 0.95 <= wall <= 1.5 and cpu < 0.2


def test_exit_status_is_passed_on(tmp_path):
    assert fingers.timed_run(["sh", "-c", "exit 1"], 0, tmp_path / "one")[3] == 1


def row(case, fingers_count, wall, peak):
    return {"case": case, "fingers": fingers_count, "wall": wall, "peak_mib": peak}


def test_over_target_just_past_each_limit():
    rows = [row("late", 128, 20.01, 10), row("in_time", 128, 20.0, 10), row("large", 100, 1, 1024.1),
            row("small", 100, 1, 1024.0), row("beyond", 129, 90, 2000)]
    assert fingers.over_target(rows, 128, 20.0, 1024.0) == ["late", "large"]
    assert fingers.over_target(list(reversed(rows)), 128, 20.0, 1024.0) == ["large", "late"]


def test_unknown_case_or_missing_zgs(tmp_path, capsys):
    assert fingers.main(["--zgs", str(tmp_path / "none"), "ao21_1"]) == 2
    assert fingers.main(["--zgs", sys.executable, "--out", str(tmp_path), "nand9"]) == 2
    assert "nand9" in capsys.readouterr().err
