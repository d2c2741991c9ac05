"""Delay, transition, energy and charge of one input edge, read from a transient's waveforms."""

from dataclasses import dataclass

import numpy as np

import waveforms
from waveforms import MeasureError

# an output must have come this close to its rail by the end of its window
SETTLED = 0.1


@dataclass
class Thresholds:
    """Shares of the swing: the delay point and the slew's lower and upper points."""
    delay: float = 0.5
    lower: float = 0.2
    upper: float = 0.8

    def ramp(self, slew):
        """Length of a straight ramp whose lower-to-upper time is the slew."""
        return slew / (self.upper - self.lower)


@dataclass
class Edge:
    """An input edge from start to start + ramp, and the window in which the output answers it."""
    start: float
    ramp: float
    direction: str        # of the input: rise or fall
    out_direction: str
    end: float


def delay_and_transition(waves, related, output, edge, vdd, levels):
    """Seconds from the input's delay point to the output's, and the output's slew, within the edge's window."""
    time = waves["time"]
    name_in, name_out = f"v({related.lower()})", f"v({output.lower()})"
    if name_in not in waves or name_out not in waves:
        raise MeasureError(f"no waveform of {related} or {output}")
    moment = waveforms.crossing(time, waves[name_in], levels.delay * vdd, edge.direction, edge.start,
                                edge.start + edge.ramp + 1e-12, related)
    check_settled(time, waves[name_out], edge, vdd, output)
    middle = waveforms.crossing(time, waves[name_out], levels.delay * vdd, edge.out_direction, edge.start,
                                edge.end, output)
    first, second = (levels.lower, levels.upper) if edge.out_direction == "rise" else (levels.upper, levels.lower)
    begin = waveforms.crossing(time, waves[name_out], first * vdd, edge.out_direction, edge.start, middle, output,
                               last=True)
    finish = waveforms.crossing(time, waves[name_out], second * vdd, edge.out_direction, middle, edge.end, output)
    return middle - moment, finish - begin


def check_settled(time, values, edge, vdd, name):
    """The output must end its window near the rail that it moves to, or the window was too short."""
    index = np.searchsorted(time, edge.end, side="right") - 1
    if index < 0:
        raise MeasureError(f"{name}: the waveform ends before its window")
    level = values[index] / vdd
    reached = level >= 1 - SETTLED if edge.out_direction == "rise" else level <= SETTLED
    if not reached:
        raise MeasureError(f"{name} is at {level:.2f} of the supply at the end of its window "
                           f"({edge.end * 1e9:.3f} ns), short of its {edge.out_direction}")


def window(time, start, end):
    mask = (time >= start) & (time <= end)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"fewer than two time points between {start * 1e9:.3f} ns and {end * 1e9:.3f} ns")
    return mask


def charge(waves, sources, start, end):
    """Charge in coulombs that the sources give together between two times (positive out of each + terminal)."""
    time = waves["time"]
    mask = window(time, start, end)
    total = 0.0
    for source in sources:
        name = f"i({source.lower()})"
        if name not in waves:
            raise MeasureError(f"no current of {source}")
        total -= float(np.trapezoid(waves[name][mask], time[mask]))
    return total


def current_before(waves, sources, moment):
    """The sources' current just before a moment, given out: the leakage of the settled state."""
    time = waves["time"]
    index = max(int(np.searchsorted(time, moment, side="left")) - 1, 0)
    return -sum(float(waves[f"i({source.lower()})"][index]) for source in sources)


def energy(waves, sources, edge, vdd, load):
    """Joules that the supplies give for one edge, less the leakage over the window and, on a rising output,
    the load's C V^2."""
    delivered = vdd * charge(waves, sources, edge.start, edge.end)
    leakage = vdd * current_before(waves, sources, edge.start) * (edge.end - edge.start)
    stored = load * vdd * vdd if edge.out_direction == "rise" else 0.0
    return delivered - leakage - stored
