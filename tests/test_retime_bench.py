import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
spec = importlib.util.spec_from_file_location("retime", ROOT / "benches" / "retime.py")
retime = importlib.util.module_from_spec(spec)
spec.loader.exec_module(retime)

VDD = 1.62


def plate(points, stop=20e-9, step=1e-12):
    time = np.arange(0, stop, step)
    instants, levels = zip(*points)
    return time, np.interp(time, instants, levels)


def test_whole_pulse_and_its_width():
    time, wave = plate([(0, 0), (2e-9, 0), (2.02e-9, VDD), (2.5e-9, VDD), (2.52e-9, 0), (20e-9, 0)])
    pulses = retime.pulse_widths(time, wave, VDD, 1e-9, 19e-9)
    assert len(pulses) == 1
    assert pulses[0][1] == pytest.approx(0.5e-9, abs=2e-12)


def test_runt_under_half_counts_as_zero_and_notch_splits():
    time, wave = plate([(0, 0), (2e-9, 0), (2.02e-9, 0.6), (2.1e-9, 0.6), (2.12e-9, 0), (5e-9, 0),
                        (5.02e-9, VDD), (5.2e-9, VDD), (5.22e-9, 0.3 * VDD), (5.3e-9, 0.3 * VDD),
                        (5.32e-9, VDD), (5.5e-9, VDD), (5.52e-9, 0), (20e-9, 0)])
    widths = sorted(width for _, width in retime.pulse_widths(time, wave, VDD, 1e-9, 19e-9))
    assert widths[0] == 0.0
    assert widths[1:] == pytest.approx([0.2043e-9, 0.2043e-9], abs=3e-12)


def test_pulse_cut_by_the_run_end_fails():
    time, wave = plate([(0, 0), (18e-9, 0), (18.02e-9, VDD), (20e-9, VDD)])
    with pytest.raises(retime.RetimeError):
        retime.pulse_widths(time, wave, VDD, 1e-9, 19.9e-9)


def test_offsets_cover_the_span_and_the_rest_of_the_period():
    offsets = retime.offsets()
    dense = offsets[np.abs(offsets) <= retime.SPAN + retime.MARGIN]
    assert np.allclose(np.diff(dense), retime.STEP)
    assert dense[0] <= -retime.SPAN and dense[-1] >= retime.SPAN
    rest = offsets[offsets > retime.SPAN + retime.MARGIN + retime.STEP / 2]
    assert len(rest) == retime.PHASES
    assert rest.max() < retime.PERIOD - retime.SPAN
