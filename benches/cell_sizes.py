"""Device count, total transistor width and LEF area of each cell, for the sizing tables."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))

import views  # noqa: E402

SCALES = {"u": 1.0, "n": 1e-3}
DEVICE = re.compile(r"^M\S+(\s+\S+){4}\s+sg13_lv_[np]mos\s+(.*)$", re.IGNORECASE)


class SizeError(Exception):
    pass


def value(words, key, path, line):
    found = re.search(rf"\b{key}=(\S+)", words)
    if not found:
        raise SizeError(f"{path}: no {key}= in '{line}'")
    text = found[1]
    try:
        if key == "m":
            return int(text)
        if text[-1] not in SCALES:
            raise ValueError
        return float(text[:-1]) * SCALES[text[-1]]
    except ValueError:
        raise SizeError(f"{path}: cannot read {key}={text} in '{line}'") from None


def sizes(path):
    """(devices, total W in um) of a schematic, counting each copy of m."""
    count, width = 0, 0.0
    for line in Path(path).read_text().splitlines():
        found = DEVICE.match(line.strip())
        if not found:
            if line.strip()[:1] in ("M", "m"):
                raise SizeError(f"{path}: cannot read device line '{line.strip()}'")
            continue
        copies = value(found[2], "m", path, line)
        count += copies
        width += copies * value(found[2], "w", path, line)
    if not count:
        raise SizeError(f"{path}: no devices")
    return count, width


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cdl", type=Path, default=ROOT / "cells")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef")
    args = parser.parse_args(argv)
    try:
        paths = sorted(args.cdl.glob("*.cdl"))
        if not paths:
            raise SizeError(f"{args.cdl}: no schematics")
        print("# cell devices width_um area_um2")
        for path in paths:
            count, width = sizes(path)
            print(f"{path.stem} {count} {width:.2f} {views.lef_area(args.lef, path.stem):.3f}")
    except (SizeError, views.ViewsError, OSError) as error:
        print(f"cell_sizes.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
