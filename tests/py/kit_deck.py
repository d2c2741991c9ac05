"""The kit's DRC deck run on one layout, with its findings read back per cell."""

import os
import subprocess
from collections import Counter
from pathlib import Path

import klayout.rdb as rdb

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RUN_DRC = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
PASSED = "No DRC violations"
FAILED = "Violated rules"


class DeckError(Exception):
    pass


def run_deck(gds, topcell, run_dir, rules=None):
    """Runs run_drc.py and returns {cell: Counter(rule: count)} of every violation it reports.

    The deck runs as one process (--mp=1). With --mp=2 every table starts its own KLayout,
    which takes about four times as long on a layout of a few cells.
    """
    command = [os.environ.get("PYTHON_EXE", "python3"), str(RUN_DRC), f"--path={gds}", f"--topcell={topcell}",
               f"--run_dir={run_dir}", "--mp=1", "--no_density"]
    if rules:
        command.append(f"--drc_json={rules}")
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    reports = sorted(Path(run_dir).glob("*_full.lyrdb"))
    if len(reports) != 1 or (PASSED in log) == (FAILED in log):
        raise DeckError(f"run_drc.py on {gds} gave no single verdict and report (exit {result.returncode}):\n"
                        f"{log[-2000:]}")
    if rules and f"Using DRC JSON file: {Path(rules).resolve()}" not in log:
        raise DeckError(f"run_drc.py did not take the rules {rules}:\n{log[-2000:]}")

    database = rdb.ReportDatabase("")
    database.load(str(reports[0]))
    found = {}
    for item in database.each_item():
        cell = database.cell_by_id(item.cell_id()).name()
        rule = database.category_by_id(item.category_id()).name()
        found.setdefault(cell, Counter())[rule] += 1
    if bool(found) != (FAILED in log):
        raise DeckError(f"{reports[0]} disagrees with the verdict in the log:\n{log[-2000:]}")
    return found
