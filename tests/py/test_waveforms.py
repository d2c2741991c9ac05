import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import waveforms  # noqa: E402


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    assert waveforms.crossings(time, np.array([0.0, 0.4, 1.2]), 0.6, "rise") == pytest.approx([1.25])
    assert waveforms.crossings(time, np.array([1.2, 0.9, 0.0]), 0.6, "fall") == pytest.approx([4 / 3])


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("time v(ck)\n0 0\n1e-12 nan-ish\n")
    with pytest.raises(waveforms.MeasureError, match="not a number"):
        waveforms.read_waveforms(path, ["v(ck)"])
