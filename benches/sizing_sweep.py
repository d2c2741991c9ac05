"""Runs the sizing bench over a fixed list of device widths, each point in its own copy of the project.

Each point rewrites the widths of the schematics in its copy by device class, builds the cells with zgs and
runs `signoff sim` of bench sizing at each corner asked for. A point whose cell zgs cannot route is
reported as a miss with the cell, and the other points go on.
"""

import argparse
import concurrent.futures
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))

import views  # noqa: E402

# Widest single finger of each row in um. The template of zgs allows 1.00 um of N (doc/router.md), but the
# kit's cells draw NWell down to 1.75 um at their sides and up to 0.30 um past them, so an N finger over
# 0.96 um fails NW.d beside them in a row.
STRIP_UM = {"nmos": 0.96, "pmos": 1.20}
KIT = "ihp-sg13g2"
COPIED = ("benches", "cells", "char", "signoff", "lef", "lib", "verilog")
FIGURES = ("path_modl_ps", "path_zmodl_ps", "path_ezmodl_ps", "path_ps", "precharge_ps", "keeper_margin_mv",
           "p_highest_mv")

# Device classes: the N stack, the foot and the precharge PMOS of the N stacks, and the PMOS network and
# pre-discharge NMOS of the P blocks. A key "class:cell" sets one cell's devices of that class, and a key
# "keeper:CELL:PIN" the inverter on one raw node. Every point sets every class and every raw node, so a
# point means the same whatever sizes the schematics hold.
FIRST_WIDTHS = {"n_stack": 0.74, "foot": 0.74, "precharge": 0.50, "p_block": 1.12, "predischarge": 0.30}
RAW_NODES = (("zgs_modl_gen2_1", "G0_N"), ("zgs_modl_gen2_1", "EG1_N"), ("zgs_modl_prop2_1", "P0_N"),
             ("zgs_modl_prop2_1", "EP1_N"), ("zgs_domino_ao21_1", "F1_N"), ("zgs_modl_ao21d_1", "F1_N"),
             ("zgs_modl_ao21d_1", "F2_N"), ("zgs_dxor2_1", "S_N"))


def keepers_of(**chosen):
    """A keeper key for every raw node: zgs_kpinv_1, or the variant given by the node's short name."""
    short = {"EG1_N": "eg", "EP1_N": "ep", ("zgs_domino_ao21_1", "F1_N"): "ao21", ("zgs_modl_ao21d_1", "F2_N"): "ao21d",
             "S_N": "xor"}
    found = {}
    for cell, pin in RAW_NODES:
        name = short.get(pin, short.get((cell, pin)))
        found[f"keeper:{cell}:{pin}"] = f"zgs_kpinv_{chosen.get(name, 1)}"
    return found


# The plan's first keepers, the first choice by fan-out, and those that the sweep chose. The sum bit's
# node is not in the sizing bench, so its inverter does not change any figure of the sweep.
FIRST = FIRST_WIDTHS | keepers_of()
FANOUT = keepers_of(eg=2, ep=4, ao21=2, ao21d=2, xor=2)
CHOSEN = keepers_of(ao21=2, ao21d=2)
STACK = {"n_stack": 0.96, "foot": 0.96}
DEEP = {"n_stack": 0.87, "foot": 0.87}
for cell in ("zgs_modl_gen2_1", "zgs_modl_prop2_1"):
    DEEP |= {f"n_stack:{cell}": 0.96, f"foot:{cell}": 0.96}

POINTS = {
    "first": FIRST,
    "first_fanout": FIRST | FANOUT,
    "n0.87_fanout": FIRST | FANOUT | {"n_stack": 0.87, "foot": 0.87},
    "n0.96_fanout": FIRST | FANOUT | STACK,
    "deep0.96_fanout": FIRST | FANOUT | DEEP,
    "n0.96_p1.20_fanout": FIRST | FANOUT | STACK | {"p_block": 1.20},
    "foot1.92_fanout": FIRST | FANOUT | STACK | {"foot": 1.92},
    "foot1.92_first": FIRST | STACK | {"foot": 1.92},
    "foot1.92_ep2": FIRST | FANOUT | STACK | {"foot": 1.92, "keeper:zgs_modl_prop2_1:EP1_N": "zgs_kpinv_2"},
    "foot1.92_stage3kp1": FIRST | keepers_of(eg=2, ep=4, xor=2) | STACK | {"foot": 1.92},
    "foot1.92_chosen": FIRST | CHOSEN | STACK | {"foot": 1.92},
    "foot1.92_stage3kp4": FIRST | keepers_of(ao21=4, ao21d=4, xor=2) | STACK | {"foot": 1.92},
    "foot2.88_chosen": FIRST | CHOSEN | STACK | {"foot": 2.88},
    "foot3.84_chosen": FIRST | CHOSEN | STACK | {"foot": 3.84},
}

DEVICE = re.compile(r"^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)


class SweepError(Exception):
    pass


def device_class(clock, kind, gate):
    """The class of a device of a cell clocked by clock (CK for an N stack, CKB for a P block), or None."""
    if clock == "CK":
        if kind == "nmos":
            return "foot" if gate == "CK" else "n_stack"
        return "precharge" if gate == "CK" else None
    if clock == "CKB":
        return "p_block" if kind == "pmos" else ("predischarge" if gate == "CKB" else None)
    return None


def width_of(point, cls, cell):
    """The point's width for a class in a cell; the foot is an N stack device unless the point sets it apart."""
    width = point.get(f"{cls}:{cell}", point.get(cls))
    if width is None and cls == "foot":
        return width_of(point, "n_stack", cell)
    return width


def resize(text, cell, clock, point):
    """The schematic with every device of a class that the point sets at that width, folded into fingers of the
    template's widest finger or less."""
    lines = []
    for line in text.splitlines():
        found = DEVICE.match(line)
        if not found:
            lines.append(line)
            continue
        kind = found[6].lower()[-4:]
        width = width_of(point, device_class(clock, kind, found[3]), cell)
        if width is None:
            lines.append(line)
            continue
        fingers = math.ceil(round(width / STRIP_UM[kind], 6))
        rest = re.sub(r"\bw=\S+", f"w={width:.2f}u", found[7])
        rest = re.sub(r"\bng=\S+", f"ng={fingers}", rest)
        if not re.search(r"\bw=", found[7]) or not re.search(r"\bng=", found[7]):
            raise SweepError(f"{cell}: device line '{line}' has no w= or ng=")
        lines.append(" ".join(found.group(*range(1, 7))) + " " + rest)
    return "\n".join(lines) + "\n"


def choose_keepers(path, point):
    """benches/keepers.py of a copy with the inverters that the point's keys "keeper:CELL:PIN" choose."""
    text = path.read_text()
    for key, name in point.items():
        if not key.startswith("keeper:"):
            continue
        _, cell, pin = key.split(":")
        line = re.compile(rf'(\("{cell}", "{pin}"\): )"zgs_kpinv_\d"')
        if not line.search(text):
            raise SweepError(f"benches/keepers.py has no keeper for {cell} {pin}")
        text = line.sub(rf'\1"{name}"', text)
    path.write_text(text)


def prepare(folder, point, description):
    """A copy of the project's sources in folder with the point's widths and keeper inverters."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    for path in sorted((folder / "cells").glob("*.cdl")):
        cell = path.stem
        if cell not in description:
            raise SweepError(f"{path.name}: no description in char/cells.toml")
        path.write_text(resize(path.read_text(), cell, description[cell].get("clock"), point))
    choose_keepers(folder / "benches" / "keepers.py", point)


def build(folder, zgs, pdk_root):
    """Each cell built by zgs into the copy's build folder; the cells that missed, with zgs's last line."""
    misses = {}
    for path in sorted((folder / "cells").glob("*.cdl")):
        done = subprocess.run([str(zgs), str(path), "--kit", f"{pdk_root}/{KIT}", "--out", str(folder / "build")],
                              capture_output=True, text=True)
        if done.returncode != 0:
            lines = (done.stderr or done.stdout).strip().splitlines()
            misses[path.stem] = lines[-1] if lines else f"exit code {done.returncode}"
    return misses


def simulate(folder, corner):
    """Figures of one signoff sim of bench sizing, read from its printed line."""
    done = subprocess.run(["signoff", "sim", "signoff/zgs.toml", "sizing", "--corner", corner], cwd=folder,
                          capture_output=True, text=True)
    (folder / f"sim_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SweepError(f"{folder.name} at {corner}: signoff sim failed, see {folder / f'sim_{corner}.log'}")
    # the next corner's run empties the folder, so the node report is kept beside the copy
    run = folder / "build" / "signoff" / "zgs.sim.sizing" / "spec" / "sizing" / corner
    shutil.copy(run / "sizing_nodes.txt", folder / f"nodes_{corner}.txt")
    return read_figures(run / "command.log")


def read_figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError:
                raise SweepError(f"{path}: cannot read '{line}'") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SweepError(f"{path}: no figure {', '.join(missing)}")
    return found


def run_point(name, out, corners, zgs, pdk_root, description):
    """The point's figures by corner, or the cells that zgs missed, or the error that stopped it."""
    folder = out / name
    try:
        prepare(folder, POINTS[name], description)
        misses = build(folder, zgs, pdk_root)
        if misses:
            return name, {"misses": misses}
        result = {}
        for corner in corners:
            result[corner] = simulate(folder, corner)
            print(f"sizing_sweep.py: {name} at {corner}: path {result[corner]['path_ps']:.1f} ps", file=sys.stderr)
        return name, result
    except SweepError as error:
        return name, {"error": str(error)}


def table(results, corners):
    lines = ["# point corner " + " ".join(FIGURES)]
    for name in POINTS:
        if name not in results:
            continue
        result = results[name]
        if "misses" in result:
            lines += [f"{name} miss {cell}: {reason}" for cell, reason in result["misses"].items()]
            continue
        if "error" in result:
            lines.append(f"{name} error {result['error']}")
            continue
        for corner in corners:
            lines.append(f"{name} {corner} " + " ".join(f"{result[corner][key]:.1f}" for key in FIGURES))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="run folder outside the repository's tracked files")
    parser.add_argument("--corner", action="append", required=True, help="a corner of signoff/zgs.limits.toml")
    parser.add_argument("--point", action="append", choices=list(POINTS), help="points to run; all by default")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--zgs", type=Path, default=ROOT / "build" / "cmake" / "zgs")
    parser.add_argument("--pdk-root", default="/opt/pdk")
    args = parser.parse_args(argv)

    try:
        if not args.zgs.is_file():
            raise SweepError(f"{args.zgs}: no zgs binary; run make zgs first")
        description = views.read_description(ROOT / "char" / "cells.toml")
        out = args.out.resolve()
        if out == ROOT or ROOT in out.parents:
            raise SweepError(f"{out} lies inside the repository")
        results = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_point, name, out, args.corner, args.zgs.resolve(), args.pdk_root, description)
                       for name in (args.point or POINTS)]
            for future in concurrent.futures.as_completed(futures):
                name, result = future.result()
                results[name] = result
        text = table(results, args.corner)
        (out / "sweep.txt").write_text(text)
        print(text, end="")
        if any("error" in result for result in results.values()):
            return 1
    except (SweepError, views.ViewsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"sizing_sweep.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
