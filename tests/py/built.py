"""What make built for the tests: the router cases, each with its completion record and zgs output, and
the extracted netlists of the cells."""

import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from router import read_report  # noqa: E402


@dataclass
class Case:
    record: dict    # as benches/router.py reads it
    gds: Path
    lef: Path
    output: str    # what zgs printed with --verbose


def read_case(folder, cell):
    """The build of one case in folder (build/cases); a case that was not built fails the test."""
    folder = Path(folder)
    report, output = folder / "reports" / f"{cell}.txt", folder / "reports" / f"{cell}.out"
    for path in (report, output):
        if not path.is_file():
            pytest.fail(f"{path} does not exist: run `make cases` first", pytrace=False)
    record = read_report(report)
    if record["cell"] != cell:
        pytest.fail(f"{report} is the record of {record['cell']}, not of {cell}", pytrace=False)
    return Case(record, folder / "gds" / f"{cell}.gds", folder / "lef" / f"{cell}.lef", output.read_text())


def extracted_netlists(build_dir, cells):
    """The folder of the netlists that `make extracted` wrote with signoff extract, holding each cell's."""
    folder = Path(build_dir) / "extracted"
    for cell in cells:
        if not (folder / f"{cell}.spice").is_file():
            pytest.fail(f"{folder / cell}.spice does not exist: run `make extracted` first", pytrace=False)
    return folder


def listed_misses(folder):
    """The cases that a case folder's misses.txt lists, one cell name a line, with # comment lines."""
    path = Path(folder) / "misses.txt"
    if not path.is_file():
        pytest.fail(f"{path} does not exist", pytrace=False)
    lines = path.read_text().splitlines()
    return {line.strip() for line in lines if line.strip() and not line.startswith("#")}
