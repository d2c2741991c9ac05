import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import router  # noqa: E402

GOOD = ("cell = {cell}\nfirst_sites = 6\nfirst_routed = {first}\nfinal_sites = {sites}\nrouted = {routed}\n"
        "compacted = {compacted}\nleast_width_nm = 2550\nattempts = 3\nsearch_steps = 1000\nunrouted = {nets}\nseconds = 0.02\n")


def fake_zgs(tmp_path, outcomes):
    """A stand-in zgs that writes a record per cell: outcomes[cell] = (first, routed, exit, nets)."""
    script = tmp_path / "zgs"
    lines = ["#!/usr/bin/env python3", "import sys", f"outcomes = {outcomes!r}",
             "cell = sys.argv[1].rsplit('/', 1)[-1][:-4]", "report = sys.argv[sys.argv.index('--report') + 1]",
             "first, routed, code, nets = outcomes[cell]",
             "centred = '--no-compaction' in sys.argv",
             f"text = {GOOD!r}.format(cell=cell, first=first, routed=routed, nets=nets, sites=9 if centred else 7,"
             " compacted=0 if centred else 1)",
             "open(report, 'w').write(text) if code in (0, 1) else None", "sys.exit(code)"]
    script.write_text("\n".join(lines) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    cells = tmp_path / "cells"
    cells.mkdir()
    for cell in outcomes:
        (cells / f"{cell}.cdl").write_text("* test\n")
    return script, cells


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


ROW = '[[spec]]\nname = "router_completion"\nfigure = "router.completed_cells"\nmin = {least}\n'


def run(tmp_path, outcomes, least, capsys):
    script, cells = fake_zgs(tmp_path, outcomes)
    args = ["--zgs", str(script), "--cells-dir", str(cells), "--out", str(tmp_path / "out"),
            "--limits", str(limits(tmp_path, ROW.format(least=least)))] + list(outcomes)
    code = router.main(args)
    return code, capsys.readouterr()


def test_counts_routed_and_first_pass(tmp_path, capsys):
    outcomes = {"a": (1, 1, 0, ""), "b": (0, 1, 0, ""), "c": (0, 0, 1, "X Y")}
    code, out = run(tmp_path, outcomes, 2, capsys)
    assert code == 0
    assert "completed_cells = 2" in out.out
    assert "first_pass_cells = 1" in out.out
    assert "MISS" in out.out and "X Y" in out.out


def test_one_below_the_bar_fails(tmp_path, capsys):
    outcomes = {"a": (1, 1, 0, ""), "b": (0, 0, 1, "N")}
    code, out = run(tmp_path, outcomes, 2, capsys)
    assert code == 1
    assert "below 2" in out.err


def test_at_the_bar_passes(tmp_path, capsys):
    outcomes = {"a": (1, 1, 0, ""), "b": (0, 0, 1, "N")}
    assert run(tmp_path, outcomes, 1, capsys)[0] == 0


def test_crash_is_an_error(tmp_path, capsys):
    code, out = run(tmp_path, {"a": (1, 1, 0, ""), "b": (1, 1, 139, "")}, 1, capsys)
    assert code == 2
    assert "crashed" in out.err


def test_failure_after_routing_is_an_error(tmp_path, capsys):
    code, out = run(tmp_path, {"a": (1, 1, 1, "")}, 1, capsys)
    assert code == 2


def test_missing_schematic_is_an_error(tmp_path, capsys):
    script, cells = fake_zgs(tmp_path, {"a": (1, 1, 0, "")})
    code = router.main(["--zgs", str(script), "--cells-dir", str(cells), "--out", str(tmp_path / "o"), "a", "nocell"])
    assert code == 2


@pytest.mark.parametrize("text", ["", "cell = a\n", "cell = a\nfirst_sites = six\nfirst_routed = 1\nfinal_sites = 7\n"
                                  "routed = 1\nunrouted = \nseconds = 0.1\n", "cell a\n",
                                  GOOD.format(cell="a", first=1, routed=1, nets="", sites=7, compacted=1) + "extra = 1\n",
                                  GOOD.format(cell="a", first=1, routed=1, nets="", sites=7, compacted="yes")])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "r.txt"
    path.write_text(text)
    with pytest.raises(router.ReportError):
        router.read_report(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(router.ReportError):
        router.read_report(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = \"other\"\nmin = 1\n", ROW.format(least='"ten"'), "[[spec\n"])
def test_unusable_limits_fail(tmp_path, text):
    with pytest.raises(router.ReportError):
        router.bar(limits(tmp_path, text), "router_completion")


def test_bar_of_the_locked_limits():
    root = Path(__file__).resolve().parents[2]
    assert router.bar(root / "signoff" / "zgs.limits.toml", "router_completion") == 10
    assert router.bar(root / "signoff" / "zgs.limits.toml", "router_all") == 11


# the site-centred builds beside the compacted ones, each cell of unequal width in both orders
@pytest.mark.parametrize("cells", [["a", "b"], ["b", "a"]])
def test_compare_gives_both_widths(tmp_path, capsys, cells):
    script, folder = fake_zgs(tmp_path, {"a": (1, 1, 0, ""), "b": (1, 1, 0, "")})
    code = router.main(["--zgs", str(script), "--cells-dir", str(folder), "--out", str(tmp_path / "o"), "--compare", *cells])
    out = capsys.readouterr().out
    assert code == 0
    assert "sites_site_centred = 18" in out and "sites_compacted = 14" in out


def test_compare_of_other_cells_fails():
    record = {"cell": "a", "first_routed": True, "first_sites": 6, "routed": True, "final_sites": 7,
              "compacted": True, "unrouted": [], "seconds": 0.1}
    with pytest.raises(router.ReportError):
        router.summary([record], [dict(record, cell="b")])
