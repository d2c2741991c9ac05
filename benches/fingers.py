#!/usr/bin/env python3
"""Time and memory of zgs against the finger count of a cell. Each case is a CDL written into the run
folder, built several times on one core, and reported with its outcome, attempts and search steps,
the median wall and CPU seconds and the largest peak memory of the runs."""

import argparse
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import router

ROOT = Path(__file__).resolve().parents[1]

# name: (schematic, fingers per device); each device of the schematic is one finger of its width. The AO21
# keeps the first sizes of the library, the cell that the bench's table was measured on.
AO21 = "tests/cases/cells/ao21_first_sizes.cdl"
CASES = {
    **{f"ao21_{k}": (AO21, k) for k in (1, 2, 4, 8, 16, 25, 32)}, "inv_64": ("tests/cases/compact/inv.cdl", 64),
}
DEVICE = re.compile(r"^(M\S+\s.*\sw=)([0-9.]+)(n|u)(\s.*\sng=)1(\s.*)?$", re.IGNORECASE)


class BenchError(Exception):
    pass


def write_case(name, folder):
    """The schematic of a case with every device widened to its fingers, as a cell of the case's name,
    and the count of fingers."""
    schematic, k = CASES[name]
    lines, fingers = [], 0
    for line in (ROOT / schematic).read_text().splitlines():
        device = DEVICE.match(line)
        if line.upper().startswith(".SUBCKT"):
            line = " ".join([".SUBCKT", name] + line.split()[2:])
        elif line[:1].upper() == "M":
            if not device:
                raise BenchError(f"{schematic}: cannot widen '{line}'")
            width = float(device.group(2)) * (1000 if device.group(3).lower() == "u" else 1)
            line = f"{device.group(1)}{round(width * k)}n{device.group(4)}{k}{device.group(5) or ''}"
            fingers += k
        lines.append(line)
    cdl = folder / f"{name}.cdl"
    cdl.write_text("\n".join(lines) + "\n")
    return cdl, fingers


def read_record(path):
    """The fields of a zgs --report record that the table shows, read as the router bench reads them."""
    try:
        record = router.read_report(path)
    except router.ReportError as error:
        raise BenchError(str(error)) from None
    return {"routed": record["routed"], "sites": record["final_sites"], "attempts": record["attempts"],
            "search_steps": record["search_steps"], "unrouted": record["unrouted"]}


def timed_run(command, core, scratch):
    """One run held to one core: wall seconds, CPU seconds, peak memory in KiB and exit status. GNU time
    measures it, because a child forked from Python would count Python's own memory as its peak."""
    figures = scratch.with_suffix(".time")
    figures.unlink(missing_ok=True)
    result = subprocess.run(["/usr/bin/time", "-f", "%e %U %S %M %x", "-o", str(figures), "taskset", "-c", str(core),
                             *command], stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    words = figures.read_text().split() if figures.is_file() else []
    try:
        wall, user, system, peak, code = float(words[-5]), float(words[-4]), float(words[-3]), int(words[-2]), int(words[-1])
    except (IndexError, ValueError):
        raise BenchError(f"cannot read the figures of GNU time for {command[0]}: {' '.join(words) or 'none'}") from None
    return wall, user + system, peak, code, result.stderr


def measure(zgs, name, folder, runs, core):
    """Every run of one case; a crash or a run that differs from the first in outcome is an error."""
    cdl, fingers = write_case(name, folder)
    walls, cpus, peaks, outcome = [], [], [], None
    for run in range(runs):
        out, report = folder / name, folder / f"{name}.record"
        report.unlink(missing_ok=True)
        wall, cpu, peak, code, stderr = timed_run([str(zgs), str(cdl), "--out", str(out), "--report", str(report)], core,
                                                  report)
        if code not in (0, 1):
            raise BenchError(f"zgs ended {name} with exit {code}: {stderr.strip()[-400:]}")
        record = read_record(report)
        if record["routed"] != (code == 0):
            raise BenchError(f"{name}: exit {code} but the record says routed = {int(record['routed'])}")
        if outcome is not None and record != outcome:
            raise BenchError(f"{name}: run {run + 1} ended otherwise than run 1")
        outcome = record
        walls.append(wall)
        cpus.append(cpu)
        peaks.append(peak)
    return {"case": name, "fingers": fingers, **outcome, "wall": statistics.median(walls),
            "cpu": statistics.median(cpus), "peak_mib": max(peaks) / 1024, "runs": runs}


def table(rows):
    lines = ["# case      fingers  sites  outcome  attempts  search steps  wall s  cpu s  peak MiB  unrouted"]
    for r in rows:
        lines.append("# {:<9} {:>7}  {:>5}  {:<7}  {:>8}  {:>12}  {:>6.2f}  {:>5.2f}  {:>8.1f}  {}".format(
            r["case"], r["fingers"], r["sites"], "routed" if r["routed"] else "miss", r["attempts"],
            r["search_steps"], r["wall"], r["cpu"], r["peak_mib"], " ".join(r["unrouted"]) or "-"))
    for r in rows:
        lines.append(f"fingers.{r['case']}.seconds = {r['wall']:.3f}")
        lines.append(f"fingers.{r['case']}.peak_mib = {r['peak_mib']:.1f}")
    return lines


def over_target(rows, fingers, seconds, mib):
    """The cases of up to that many fingers that took longer or more memory than the target."""
    return [r["case"] for r in rows if r["fingers"] <= fingers and (r["wall"] > seconds or r["peak_mib"] > mib)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--zgs", default="build/cmake/zgs")
    parser.add_argument("--out", default="build/fingers", help="the run folder, emptied of earlier cases")
    parser.add_argument("--runs", type=int, default=3)
    parser.add_argument("--core", type=int, default=0, help="the processor that every run is held to")
    parser.add_argument("cases", nargs="*", default=list(CASES))
    args = parser.parse_args(argv)
    zgs = Path(args.zgs)
    if not os.access(zgs, os.X_OK):
        print(f"fingers: {zgs} is not built; run make first", file=sys.stderr)
        return 2
    unknown = [c for c in args.cases if c not in CASES]
    if unknown or args.runs < 1:
        print(f"fingers: unknown case {' '.join(unknown)}" if unknown else "fingers: --runs must be 1 or more",
              file=sys.stderr)
        return 2
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    try:
        for name in args.cases:
            print(f"fingers: {name}, {args.runs} run(s) on processor {args.core}", file=sys.stderr, flush=True)
            rows.append(measure(zgs, name, folder, args.runs, args.core))
    except BenchError as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 2
    print("\n".join(table(rows)))
    late = over_target(rows, 128, 20.0, 1024.0)
    print(f"over_target = {' '.join(late) or '-'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
