"""Edge delays, skew and CK slew of zgs_ckdrv_4 from the waveforms of benches/ckdrv_skew.sp."""

import math
import os
import sys
from pathlib import Path

import numpy as np

WAVE_FILE = "ckdrv_skew.txt"
SIGNALS = ("v(clk)", "v(ck)", "v(ckb)")

# CLK comes from an ideal source, so its swing tells whether SIGNOFF_VDD belongs to this run.
SWING_TOLERANCE = 0.01


class MeasureError(Exception):
    pass


def read_waveforms(path, signals=SIGNALS, axis="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the deck wrote no waveforms")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    names = [name.lower() for name in lines[0]]
    if names[0] != axis or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the first line must name {axis} and each vector once, not {' '.join(lines[0])}")
    missing = [name for name in signals if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: {axis} does not rise at every row")
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(time, values, level, direction):
    """Times at which the waveform passes level going up ('rise') or down ('fall'), linearly interpolated."""
    offset = np.asarray(values, dtype=float) - level
    if direction == "rise":
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    elif direction == "fall":
        index = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    else:
        raise ValueError(f"direction must be rise or fall, not {direction}")
    time = np.asarray(time, dtype=float)
    before, after = offset[index], offset[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def crossing(time, values, level, direction, start, stop, name, last=False):
    """The first (or last) crossing within start <= t <= stop; a missing one is an error."""
    found = [t for t in crossings(time, values, level, direction) if start <= t <= stop]
    if not found:
        raise MeasureError(f"{name} does not {direction} through {level:.3f} V between "
                           f"{start * 1e12:.1f} ps and {stop * 1e12:.1f} ps")
    return found[-1] if last else found[0]


def worst(first, second):
    """The value of larger magnitude, sign kept; the first on a tie."""
    return first if abs(first) >= abs(second) else second


def check_swing(time, clk, vdd):
    low, high = float(np.min(clk)), float(np.max(clk))
    if abs(high - vdd) > SWING_TOLERANCE * vdd or abs(low) > SWING_TOLERANCE * vdd:
        raise MeasureError(f"CLK swings from {low:.4f} V to {high:.4f} V, but the supply is {vdd:.4f} V")


def measure(waves, vdd):
    """Figures in ps: 50% delays from CLK, CKB less CK at each clock edge, worst skew and CK slews."""
    time, clk, ck, ckb = waves["time"], waves["v(clk)"], waves["v(ck)"], waves["v(ckb)"]
    check_swing(time, clk, vdd)
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    begin, end = time[0], time[-1]

    # clock edges
    clk_rise = crossing(time, clk, half, "rise", begin, end, "CLK")
    clk_fall = crossing(time, clk, half, "fall", clk_rise, end, "CLK")

    # output edges, each in the phase of its own clock edge
    ck_rise = crossing(time, ck, half, "rise", clk_rise, clk_fall, "CK")
    ckb_fall = crossing(time, ckb, half, "fall", clk_rise, clk_fall, "CKB")
    ck_fall = crossing(time, ck, half, "fall", clk_fall, end, "CK")
    ckb_rise = crossing(time, ckb, half, "rise", clk_fall, end, "CKB")

    # CK slews
    rise_slew = (crossing(time, ck, high, "rise", ck_rise, clk_fall, "CK")
                 - crossing(time, ck, low, "rise", begin, ck_rise, "CK", last=True))
    fall_slew = (crossing(time, ck, low, "fall", ck_fall, end, "CK")
                 - crossing(time, ck, high, "fall", clk_rise, ck_fall, "CK", last=True))

    skew_rise, skew_fall = ckb_fall - ck_rise, ckb_rise - ck_fall
    seconds = {
        "ck_rise_ps": ck_rise - clk_rise,
        "ck_fall_ps": ck_fall - clk_fall,
        "ckb_rise_ps": ckb_rise - clk_fall,
        "ckb_fall_ps": ckb_fall - clk_rise,
        "skew_ckrise_ps": skew_rise,
        "skew_ckfall_ps": skew_fall,
        "worst_skew_ps": worst(skew_rise, skew_fall),
        "ck_rise_slew_ps": rise_slew,
        "ck_fall_slew_ps": fall_slew,
        "ck_slew_ps": max(rise_slew, fall_slew),
    }
    return {name: value * 1e12 for name, value in seconds.items()}


def supply(environ):
    text = environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is '{text}', not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD is {text}, not a positive supply")
    return vdd


def print_figures(figures):
    """Each figure as "name = value", the form in which signoff reads a bench's results."""
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        if not environ.get("SIGNOFF_DIR"):
            raise MeasureError("SIGNOFF_DIR is not set")
        vdd = supply(environ)
        figures = measure(read_waveforms(Path(environ["SIGNOFF_DIR"]) / WAVE_FILE), vdd)
    except MeasureError as error:
        print(f"skew.py: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
