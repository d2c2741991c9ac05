#!/usr/bin/env python3
"""Router completion over the core cells: builds each with zgs, compacted and on site centres, and
prints completed_cells with the sites and build time of both."""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

CORE_CELLS = [
    "zgs_ckdrv_4", "zgs_kpinv_1", "zgs_modl_gen2_1", "zgs_modl_prop2_1", "zgs_zmodl_gg4_1",
    "zgs_domino_ao21_1", "zgs_modl_ao21d_1", "zgs_zmodl_gp4_1", "zgs_ezmodl_gg4_1",
    "zgs_ezmodl_gp4_1", "zgs_dxor2_1",
]
FIELDS = ("cell", "first_sites", "first_routed", "final_sites", "routed", "compacted", "least_width_nm", "attempts",
          "search_steps", "unrouted", "seconds")


class ReportError(Exception):
    pass


def read_report(path):
    """The key = value record that zgs --report writes."""
    if not path.is_file():
        raise ReportError(f"{path}: no completion record")
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, sep, value = line.partition(" = ")
        if not sep and line.endswith(" ="):
            key, sep, value = line[:-2], " =", ""
        if not sep or key not in FIELDS or key in record:
            raise ReportError(f"{path}:{number}: cannot read '{line}'")
        record[key] = value.strip()
    missing = [f for f in FIELDS if f not in record]
    if missing:
        raise ReportError(f"{path}: missing {', '.join(missing)}")
    try:
        return {
            "cell": record["cell"],
            "first_sites": int(record["first_sites"]),
            "first_routed": bool(int(record["first_routed"])),
            "final_sites": int(record["final_sites"]),
            "routed": bool(int(record["routed"])),
            "compacted": bool(int(record["compacted"])),
            "least_width_nm": int(record["least_width_nm"]),
            "attempts": int(record["attempts"]),
            "search_steps": int(record["search_steps"]),
            "unrouted": record["unrouted"].split(),
            "seconds": float(record["seconds"]),
        }
    except ValueError as error:
        raise ReportError(f"{path}: {error}") from None


def build(zgs, cell, cells_dir, out, *options):
    """Runs zgs on one cell; a clean miss leaves a record, anything else is an error."""
    cdl = cells_dir / f"{cell}.cdl"
    if not cdl.is_file():
        raise ReportError(f"{cdl}: no schematic")
    report = out / "reports" / f"{cell}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    result = subprocess.run([str(zgs), str(cdl), "--out", str(out), "--report", str(report), *options],
                            capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise ReportError(f"zgs crashed on {cell} (exit {result.returncode}): {result.stderr.strip()}")
    record = read_report(report)
    if record["cell"] != cell:
        raise ReportError(f"{report}: record of {record['cell']}, expected {cell}")
    if result.returncode == 1 and record["routed"]:
        raise ReportError(f"zgs failed on {cell} after routing: {result.stderr.strip()}")
    return record


def summary(records, centred=None):
    """The completion table; with centred, the site-centred builds of the same cells beside it."""
    lines = ["# cell                 first  sites  final  sites  compacted  unrouted          seconds"]
    for r in records:
        lines.append("# {:<20} {:<6} {:>5}  {:<6} {:>5}  {:<9}  {:<17} {:.3f}".format(
            r["cell"], "yes" if r["first_routed"] else "no", r["first_sites"],
            "yes" if r["routed"] else "MISS", r["final_sites"], "yes" if r["compacted"] else "no",
            " ".join(r["unrouted"]) or "-", r["seconds"]))
    completed = sum(1 for r in records if r["routed"])
    lines.append(f"completed_cells = {completed}")
    lines.append(f"first_pass_cells = {sum(1 for r in records if r['first_routed'])}")
    lines.append(f"seconds_total = {sum(r['seconds'] for r in records):.3f}")
    lines.append(f"seconds_max = {max((r['seconds'] for r in records), default=0):.3f}")
    if centred is not None:
        by_cell = {r["cell"]: r for r in centred}
        if set(by_cell) != {r["cell"] for r in records}:
            raise ReportError("the site-centred builds are not of the same cells")
        lines.append("# cell                 site-centred  seconds  compacted  seconds")
        for r in records:
            c = by_cell[r["cell"]]
            lines.append("# {:<20} {:>12}  {:>7.3f}  {:>9}  {:>7.3f}".format(
                r["cell"], c["final_sites"] if c["routed"] else "MISS", c["seconds"],
                r["final_sites"] if r["routed"] else "MISS", r["seconds"]))
        routed = [r for r in records if r["routed"] and by_cell[r["cell"]]["routed"]]
        lines.append(f"sites_site_centred = {sum(by_cell[r['cell']]['final_sites'] for r in routed)}")
        lines.append(f"sites_compacted = {sum(r['final_sites'] for r in routed)}")
    return lines


def bar(limits, row):
    """The min of a specification row in the limits file."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{limits}: {error}") from None
    for spec in data.get("spec", []):
        if spec.get("name") == row:
            if not isinstance(spec.get("min"), int):
                raise ReportError(f"{limits}: row {row} has no whole-number min")
            return spec["min"]
    raise ReportError(f"{limits}: no row {row}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--zgs", default="build/cmake/zgs")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/router"))
    parser.add_argument("--limits", help="fail below the min of --row in this limits file")
    parser.add_argument("--row", default="router_completion")
    parser.add_argument("--compare", action="store_true", help="build every cell on site centres too")
    parser.add_argument("cells", nargs="*", default=CORE_CELLS)
    args = parser.parse_args(argv)
    zgs = Path(args.zgs)
    if not os.access(zgs, os.X_OK):
        print(f"router: {zgs} is not built; run make first", file=sys.stderr)
        return 2
    out = Path(args.out)
    try:
        least = bar(args.limits, args.row) if args.limits else None
        records = [build(zgs, cell, Path(args.cells_dir), out) for cell in args.cells]
        centred = None
        if args.compare:
            centred = [build(zgs, cell, Path(args.cells_dir), out / "site_centred", "--no-compaction")
                       for cell in args.cells]
        lines = summary(records, centred)
    except ReportError as error:
        print(f"router: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    completed = sum(1 for r in records if r["routed"])
    if least is not None and completed < least:
        print(f"router: {completed} cells routed, below {least} ({args.row})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
