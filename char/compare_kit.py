#!/usr/bin/env python3
"""Prints one delay per cell beside the nearest sg13g2_stdcell cell at each corner, as a Markdown table."""

import argparse
import json
import os
import sys
import tomllib
from pathlib import Path

import liberty_tables
# between and interpolate are also read from here by the comparison's tests
from liberty_tables import LibertyError as CompareError, between, interpolate  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
CONFIG = ROOT / "signoff" / "zgs.toml"

# the output that is compared and the kit cell of the same function, or the nearest one
NEAREST = {
    "zgs_kpinv_1": ("Y", "sg13g2_inv_1"),
    "zgs_kpinv_2": ("Y", "sg13g2_inv_2"),
    "zgs_kpinv_4": ("Y", "sg13g2_inv_4"),
    "zgs_ckdrv_4": ("CK", "sg13g2_buf_4"),
    "zgs_modl_gen2_1": ("G0_N", "sg13g2_nand2_1"),
    "zgs_modl_prop2_1": ("P0_N", "sg13g2_xnor2_1"),
    "zgs_zmodl_gg4_1": ("GG3", "sg13g2_o21ai_1"),
    "zgs_zmodl_gp4_1": ("GP3", "sg13g2_nor2_1"),
    "zgs_ezmodl_gg4_1": ("GG3", "sg13g2_o21ai_1"),
    "zgs_ezmodl_gp4_1": ("GP3", "sg13g2_nor2_1"),
    "zgs_domino_ao21_1": ("F1_N", "sg13g2_a21oi_1"),
    "zgs_modl_ao21d_1": ("F1_N", "sg13g2_a21oi_1"),
    "zgs_dxor2_1": ("S_N", "sg13g2_xnor2_1"),
}

# the table point that is compared: input slew 96.6 ps, load 23.4 fF
POINT = (1, 1)


def kit_slowest(text, name, slew, load):
    """The kit cell's longest delay at a slew and load, over every arc and both output edges, in ns; the kit's
    tables of larger drives have other load indices, so the point is interpolated."""
    return liberty_tables.slowest(liberty_tables.kit_cell(text, name), "the kit's Liberty", slew, load)


def corners(config=CONFIG, root=ROOT):
    """The corners of the signoff configuration whose Liberty files are all present."""
    try:
        table = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"{config}: {error}") from None
    return [corner["name"] for corner in table.get("corner", [])
            if all((Path(root) / path).is_file() for path in corner.get("lib", []))]


def ours(figures, output):
    """The longest evaluating data delay and the clock's evaluate delay of one output at the point, in ns."""
    data, clock = [], []
    for arc in figures["arcs"]:
        if arc["output"] != output:
            continue
        for edge, tables in arc["tables"].items():
            value = tables["delay"][POINT[0]][POINT[1]]
            if arc["role"] == "clock":
                if edge == ("fall" if arc["edge"] == "rise" else "rise"):
                    clock.append(value)
            else:
                data.append(value)
    if not data:
        raise CompareError(f"{figures['cell']}: no arc to {output}")
    return max(data), (max(clock) if clock else None)


def rows(char_folder, pdk_root):
    lines = ["| Cell | Output | Corner | Slowest input (ps) | Clock, evaluate (ps) | Kit cell | Kit, slowest arc (ps) |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners():
        text = (Path(pdk_root) / KIT_LIB.format(corner=corner)).read_text()
        for cell, (output, kit) in NEAREST.items():
            path = Path(char_folder) / corner / f"{cell}.json"
            if not path.is_file():
                raise CompareError(f"{path}: no figures")
            figures = json.loads(path.read_text())
            data, clock = ours(figures, output)
            reference = kit_slowest(text, kit, figures["index_1"][POINT[0]], figures["index_2"][POINT[1]])
            clock_text = f"{clock * 1000:.1f}" if clock is not None else "none"
            lines.append(f"| `{cell}` | {output} | {corner} | {data * 1000:.1f} | {clock_text} | `{kit}` | "
                         f"{reference * 1000:.1f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--char-dir", type=Path, default=ROOT / "build" / "char")
    args = parser.parse_args(argv)
    try:
        print("\n".join(rows(args.char_dir, os.environ.get("PDK_ROOT", "/opt/pdk"))))
    except (CompareError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"compare_kit.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
