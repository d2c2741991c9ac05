"""Waveform files of ngspice, their threshold crossings, and the supply and printed figures of a bench."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_waveforms(path, signals, axis="time"):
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
