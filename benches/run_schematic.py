"""Runs one of our bench decks on the schematic netlists of its cells at one corner, as signoff runs it on the extracted ones."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "zgs.limits.toml"
KIT_FOLDER = "ihp-sg13g2/libs.tech/ngspice"

# lines of an ngspice log that make its results worthless
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|error:|Timestep too small|simulation\(s\) aborted|no such command|"
                     r"Unable to open input file|is not a valid .* line")


class RunError(Exception):
    pass


def corners(limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
        return {entry["name"]: entry for entry in table["corner"]}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{limits}: no readable [[corner]] table ({error})") from None


def schematic(cdl_text):
    """The CDL with its M cards as X cards, since ngspice reads the kit's MOS models as subcircuits."""
    lines = []
    for line in cdl_text.splitlines():
        if re.match(r"(?i)m\w*\s", line):
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def instantiated_cells(deck_text, cells_folder):
    names = []
    for line in deck_text.splitlines():
        words = re.split(r"\s+", line.split("$")[0].strip())
        if words[0][:1].lower() == "x" and len(words) > 1:
            model = next((word for word in reversed(words) if "=" not in word), "")
            if (cells_folder / f"{model}.cdl").is_file() and model not in names:
                names.append(model)
    return names


def deck_body(deck_text):
    """The deck less its title line and .end, since both are written around it."""
    lines = deck_text.splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end") + "\n"


def build(deck, corner, folder, pdk_root, cells_folder=ROOT / "cells"):
    deck_text = Path(deck).read_text()
    names = instantiated_cells(deck_text, cells_folder)

    # Files of an earlier run would pass for this run's output if ngspice stopped early.
    if folder.exists():
        files = [path for path in folder.iterdir() if path.is_file()]
        if files and not (folder / "run.sp").is_file():
            raise RunError(f"{folder} holds files and is no earlier run folder")
        for path in files:
            path.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    init = (Path(pdk_root) / KIT_FOLDER / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    parts = [f"* {Path(deck).name} at {corner['name']}, schematic netlists",
             f".lib {pdk_root}/{KIT_FOLDER}/models/cornerMOSlv.lib mos_{corner['process']}",
             f".temp {corner['temp']}"]
    parts += [schematic((cells_folder / f"{name}.cdl").read_text()) for name in names]
    parts += [deck_body(deck_text), f".param vdd={corner['vdd']}", ".end", ""]
    (folder / "run.sp").write_text("\n".join(parts))
    return names


def simulate(folder, pdk_root):
    environment = os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": str(pdk_root), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise RunError(f"ngspice failed in {folder}: {failures[0] if failures else f'exit code {done.returncode}'}")
    return log


def post(command, folder, corner):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(corner["vdd"]),
                                "SIGNOFF_TEMP": str(corner["temp"]), "SIGNOFF_CORNER": corner["name"],
                                "SIGNOFF_PROCESS": corner["process"], "PYTHON_EXE": os.environ.get("PYTHON_EXE", sys.executable)}
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"post '{command}' exited with {done.returncode}: {done.stderr.strip()}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", required=True, help="a corner name of signoff/zgs.limits.toml")
    parser.add_argument("--out", required=True, type=Path, help="run folder, outside the repository's tracked folders")
    parser.add_argument("--post", help="command run from the project root after ngspice, as a bench's post")
    args = parser.parse_args(argv)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

    try:
        table = corners()
        if args.corner not in table:
            raise RunError(f"unknown corner {args.corner}; {LIMITS.name} has {', '.join(table)}")
        corner = table[args.corner]
        folder = args.out.resolve()
        build(args.deck, corner, folder, pdk_root)
        simulate(folder, pdk_root)
        if args.post:
            sys.stdout.write(post(args.post, folder, corner))
    except (RunError, OSError) as error:
        print(f"run_schematic.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
