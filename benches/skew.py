"""Edge delays, skew and CK slew of zgs_ckdrv_4 from the waveforms of benches/ckdrv_skew.sp."""

import os
import sys
from pathlib import Path

import numpy as np

from waveforms import MeasureError, crossing, print_figures, read_waveforms, supply

WAVE_FILE = "ckdrv_skew.txt"
SIGNALS = ("v(clk)", "v(ck)", "v(ckb)")

# CLK comes from an ideal source, so its swing tells whether SIGNOFF_VDD belongs to this run.
SWING_TOLERANCE = 0.01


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


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        if not environ.get("SIGNOFF_DIR"):
            raise MeasureError("SIGNOFF_DIR is not set")
        vdd = supply(environ)
        figures = measure(read_waveforms(Path(environ["SIGNOFF_DIR"]) / WAVE_FILE, SIGNALS), vdd)
    except MeasureError as error:
        print(f"skew.py: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
