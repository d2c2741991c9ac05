import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from router import read_report as record  # noqa: E402

ZGS = ROOT / "build" / "cmake" / "zgs"
CASES = ROOT / "tests" / "cases" / "bad_input"
AO21 = ROOT / "cells" / "zgs_domino_ao21_1.cdl"
VIEWS = ("gds/{cell}.gds", "lef/{cell}.lef", "pins/{cell}.txt")


def run(cdl, out, *options):
    assert ZGS.is_file(), f"{ZGS} is not built: run make first"
    return subprocess.run([str(ZGS), str(cdl), "--out", str(out), *map(str, options)], capture_output=True, text=True)


def error_line(result):
    lines = [line for line in result.stderr.splitlines() if line.startswith("zgs: error: ")]
    assert len(lines) == 1, result.stderr
    return lines[0]


def written(out, cell):
    """Every view or temporary file of the cell under out."""
    return sorted(str(p.relative_to(out)) for p in out.rglob(f"{cell}.*")) if out.is_dir() else []


# file-system failures

def test_output_folder_on_a_virtual_file_system():
    out = Path("/proc/zgs_test_out")
    result = run(AO21, out)
    assert result.returncode == 1
    assert str(out / "gds") in error_line(result)
    assert "attempt" not in result.stderr, "the folder must fail before placement"
    assert not out.exists()


def test_output_folder_is_a_file(tmp_path):
    out = tmp_path / "out"
    out.write_text("in the way\n")
    result = run(AO21, out)
    assert result.returncode == 1
    assert str(out / "gds") in error_line(result)
    assert out.read_text() == "in the way\n"


@pytest.mark.parametrize("view", VIEWS)
def test_view_blocked_leaves_no_view(tmp_path, view):
    cell = "zgs_domino_ao21_1"
    out = tmp_path / "out"
    blocked = out / view.format(cell=cell)
    blocked.mkdir(parents=True)
    result = run(AO21, out)
    assert result.returncode == 1
    assert str(blocked) in error_line(result)
    assert written(out, cell) == [view.format(cell=cell)], "only the folder in the way may remain"
    assert blocked.is_dir() and not any(blocked.iterdir())


def test_failed_run_keeps_earlier_views(tmp_path):
    cell = "zgs_domino_ao21_1"
    out = tmp_path / "out"
    assert run(AO21, out).returncode == 0
    before = {view: (out / view.format(cell=cell)).read_bytes() for view in VIEWS}
    (out / "pins" / f"{cell}.txt").unlink()
    (out / "pins" / f"{cell}.txt").mkdir()
    result = run(AO21, out)
    assert result.returncode == 1
    for view in VIEWS[:2]:
        assert (out / view.format(cell=cell)).read_bytes() == before[view]
    assert not [p for p in out.rglob("*.part*")]


def test_report_on_a_virtual_file_system(tmp_path):
    out = tmp_path / "out"
    report = Path("/proc/zgs_test_report/record.txt")
    result = run(AO21, out, "--report", report)
    assert result.returncode == 1
    assert str(report) in error_line(result)
    assert written(out, "zgs_domino_ao21_1") == []


# netlists that cannot be drawn as meant

def test_floating_gate(tmp_path):
    out = tmp_path / "out"
    result = run(CASES / "floating_gate.cdl", out)
    assert result.returncode == 1
    line = error_line(result)
    assert "net G" in line and "MN1" in line and "floats" in line
    assert not out.exists()


def test_port_that_reaches_nothing(tmp_path):
    out = tmp_path / "out"
    result = run(CASES / "unused_port.cdl", out)
    assert result.returncode == 1
    assert "port B reaches no device" in error_line(result)
    assert not out.exists()


# work bounded by count

def test_ao21_at_20_um_ends_within_its_counts(tmp_path):
    cell = "zgs_domino_ao21_1"
    out, report = tmp_path / "out", tmp_path / "record.txt"
    result = run(CASES / "ao21_20um.cdl", out, "--cell", cell, "--report", report)
    fields = record(report)
    assert fields["attempts"] <= 240
    assert fields["search_steps"] <= 12000000
    if result.returncode == 0:
        assert fields["routed"]
        assert written(out, cell) == sorted(view.format(cell=cell) for view in VIEWS)
    else:
        assert result.returncode == 1
        assert "unrouted nets: " in error_line(result) and fields["unrouted"]
        assert written(out, cell) == []


def test_ao21_at_740_um_is_refused_by_its_fingers(tmp_path):
    out = tmp_path / "out"
    result = run(CASES / "ao21_740um.cdl", out, "--cell", "zgs_domino_ao21_1")
    assert result.returncode == 1
    assert "3577 fingers, more than the 256" in error_line(result)
    assert written(out, "zgs_domino_ao21_1") == []


# The footed domino AO21 at its first sizes routes on its fourth attempt with 24406 search steps; one
# less of either is a miss that names its nets and writes no view. The case keeps the first sizes, so
# that its counts do not follow the library's sizing.
FIRST_SIZES = ROOT / "tests" / "cases" / "cells" / "ao21_first_sizes.cdl"
BOUNDS = [("--attempts", "attempts", 4, "the limit of 3 attempts"),
          ("--search-steps", "search_steps", 24406, "the limit of 24405 search steps")]


@pytest.mark.parametrize("option, field, count, _", BOUNDS)
def test_bound_at_the_count_that_routes(tmp_path, option, field, count, _):
    report = tmp_path / "record.txt"
    result = run(FIRST_SIZES, tmp_path / "out", "--cell", "zgs_domino_ao21_1", option, count, "--report", report)
    assert result.returncode == 0
    assert record(report)[field] == count


@pytest.mark.parametrize("option, field, count, stop", BOUNDS)
def test_bound_one_short(tmp_path, option, field, count, stop):
    report = tmp_path / "record.txt"
    result = run(FIRST_SIZES, tmp_path / "out", "--cell", "zgs_domino_ao21_1", option, count - 1, "--report", report)
    assert result.returncode == 1
    line = error_line(result)
    assert "not routed in " in line and stop in line
    fields = record(report)
    assert fields[field] == count - 1 and not fields["routed"] and fields["unrouted"]
    assert written(tmp_path / "out", "zgs_domino_ao21_1") == []


def test_fingers_at_the_count(tmp_path):
    assert run(FIRST_SIZES, tmp_path / "out", "--cell", "zgs_domino_ao21_1", "--fingers", 5).returncode == 0


def test_fingers_one_short(tmp_path):
    result = run(FIRST_SIZES, tmp_path / "out", "--cell", "zgs_domino_ao21_1", "--fingers", 4)
    assert result.returncode == 1
    assert "5 fingers, more than the 4" in error_line(result)


@pytest.mark.parametrize("option, value", [("--attempts", "0"), ("--attempts", "many"), ("--fingers", "-1"),
                                           ("--search-steps", "1e6"), ("--search-steps", "")])
def test_garbled_count(tmp_path, option, value):
    result = run(AO21, tmp_path / "out", option, value)
    assert result.returncode == 1
    assert option in error_line(result)
    assert not (tmp_path / "out").exists()
