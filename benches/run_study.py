"""Runs a self-contained study deck (one that holds its own devices, such as a sizing sweep) with the kit's models at one corner.

Decks that instantiate our cells go through `signoff sim`, which supplies the cells' netlists; signoff
refuses a deck that instantiates none of them, so this runner serves those. The command benches run their
own decks through `run_deck`, with the header and extracted netlist that signoff gives them.
"""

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


def deck_body(deck_text):
    """The deck less its title line and .end, since both are written around it."""
    lines = deck_text.splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end") + "\n"


def prepare(folder, pdk_root):
    """An empty run folder with the kit's start-up file, which loads the OSDI models, and one thread."""
    # Files of an earlier run would pass for this run's output if ngspice stopped early.
    folder = Path(folder)
    if folder.exists():
        files = [path for path in folder.iterdir() if path.is_file()]
        if files and not (folder / "run.sp").is_file():
            raise RunError(f"{folder} holds files and is no earlier run folder")
        for path in files:
            path.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    init = (Path(pdk_root) / KIT_FOLDER / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")


def build(deck, corner, folder, pdk_root):
    prepare(folder, pdk_root)
    parts = [f"* {Path(deck).name} at {corner['name']}",
             f".lib {pdk_root}/{KIT_FOLDER}/models/cornerMOSlv.lib mos_{corner['process']}",
             f".temp {corner['temp']}", deck_body(Path(deck).read_text()), f".param vdd={corner['vdd']}", ".end", ""]
    (folder / "run.sp").write_text("\n".join(parts))


def simulate(folder, pdk_root):
    environment = os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": str(pdk_root), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise RunError(f"ngspice failed in {folder}: {failures[0] if failures else f'exit code {done.returncode}'}")
    return log


def run_deck(text, folder, header, netlist, pdk_root):
    """Runs a deck of our cells in its own folder, with a corner's header and the extracted cells after its title."""
    folder = Path(folder).resolve()
    prepare(folder, pdk_root)
    includes = [f'.include "{Path(path).resolve()}"' for path in (header, netlist)]
    (folder / "run.sp").write_text("\n".join([text.splitlines()[0], *includes, deck_body(text), ".end", ""]))
    return simulate(folder, pdk_root)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", required=True, help="a corner name of signoff/zgs.limits.toml")
    parser.add_argument("--out", required=True, type=Path, help="run folder, outside the repository's tracked folders")
    args = parser.parse_args(argv)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

    try:
        table = corners()
        if args.corner not in table:
            raise RunError(f"unknown corner {args.corner}; {LIMITS.name} has {', '.join(table)}")
        folder = args.out.resolve()
        build(args.deck, table[args.corner], folder, pdk_root)
        simulate(folder, pdk_root)
    except (RunError, OSError) as error:
        print(f"run_study.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
