import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dnl_post.py"

spec = importlib.util.spec_from_file_location("dnl_post", SCRIPT)
dnl_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dnl_post)

VDD = 1.8
STEP = 0.1e-9    # plate edge after the clock edge
RAMP = 20e-12


def plate_levels(code):
    """Bottom plates p0 to p18 of a code: 15 thermometer lines, then b0 to b3."""
    return [1 if index < code >> 4 else 0 for index in range(15)] + [(code >> bit) & 1 for bit in range(4)]


def write_raw(path, names, columns):
    header = (f"Title: dnl_post test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(columns[0])}\nVariables:\n")
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n"
    path.write_bytes(header.encode("ascii") + np.column_stack(columns).astype("<f8").tobytes())


def clocked_run(folder, weights, top_plate=True):
    """A dnl.raw of the clocked bench's timing: plates follow each code in the clock's high phase,
    and rf follows the weighted plates, 1.5 V for 255 ideal LSB, with a slow drift."""
    stop = dnl_post.START + len(dnl_post.CODES) * dnl_post.PERIOD
    time = np.arange(0, stop, 10e-12)
    plates = []
    for index in range(dnl_post.PLATES):
        points_t, points_v = [0.0], [0.0]
        for cycle, code in enumerate(dnl_post.CODES):
            if plate_levels(code)[index]:
                rise = dnl_post.START + cycle * dnl_post.PERIOD + STEP
                fall = rise + dnl_post.HIGH
                points_t += [rise, rise + RAMP, fall, fall + RAMP]
                points_v += [0.0, VDD, VDD, 0.0]
        points_t.append(stop)
        points_v.append(0.0)
        plates.append(np.interp(time, points_t, points_v))
    rf = 0.2 + 1e6 * time
    if top_plate:
        rf = rf + sum(weight * plate / VDD for weight, plate in zip(weights, plates)) * 1.5 / 255
    names = ["time", "v(rf)", "v(vdd)"] + [f"v(xcore.p{index})" for index in range(dnl_post.PLATES)]
    write_raw(folder / "dnl.raw", names, [time, rf, np.full_like(time, VDD)] + plates)


def run_post(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=120,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in done.stdout.splitlines() if "=" in line)}


def test_planted_boundary_error(tmp_path):
    weights = [16.0] * 15 + [1.0, 2.0, 4.0, 8.0]
    weights[7] = 16.5    # boundary 127 to 128 steps 1.5 LSB
    clocked_run(tmp_path, weights)
    found = figures(run_post(tmp_path))
    mean = sum(weights) / 255
    assert found["dnl_max_lsb"] == pytest.approx(1.5 / mean - 1, abs=2e-3)
    assert found["bit_error_lsb"] == pytest.approx(16 - 16 / mean, abs=2e-3)
    assert found["lsb_mv"] == pytest.approx(1.5e3 * mean / 255, rel=1e-3)


def test_planted_bit_error(tmp_path):
    weights = [16.0] * 15 + [1.0, 2.0, 4.25, 8.0]
    clocked_run(tmp_path, weights)
    found = figures(run_post(tmp_path))
    mean = sum(weights) / 255
    assert found["bit_error_lsb"] == pytest.approx(4.25 / mean - 4, abs=2e-3)
    assert found["dnl_max_lsb"] == pytest.approx(1 - 0.75 / mean, abs=2e-3)


def test_larger_bit_error_wins_in_both_orders(tmp_path):
    for first, second in ((1.3, 8.0), (1.0, 8.6)):
        weights = [16.0] * 15 + [first, 2.0, 4.0, second]
        clocked_run(tmp_path, weights)
        found = figures(run_post(tmp_path))
        mean = sum(weights) / 255
        assert found["bit_error_lsb"] == pytest.approx(max(first / mean - 1, abs(second / mean - 8)), abs=2e-3)


def test_zero_full_scale_step_fails(tmp_path):
    clocked_run(tmp_path, [16.0] * 15 + [1.0, 2.0, 4.0, 8.0], top_plate=False)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "full-scale step" in done.stderr


def test_plates_that_never_rise_fail(tmp_path):
    clocked_run(tmp_path, [0.0] * 19)
    raw = (tmp_path / "dnl.raw").read_bytes()
    # a run whose clock stays high: every plate flat at vss
    header, _, data = raw.partition(b"Binary:\n")
    columns = np.frombuffer(data, "<f8").reshape(-1, 3 + dnl_post.PLATES).copy()
    columns[:, 3:] = 0.0
    (tmp_path / "dnl.raw").write_bytes(header + b"Binary:\n" + columns.tobytes())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no bottom plate rose" in done.stderr


def test_missing_or_cut_raw_file_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0
    clocked_run(tmp_path, [16.0] * 15 + [1.0, 2.0, 4.0, 8.0])
    raw = tmp_path / "dnl.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert run_post(tmp_path).returncode != 0
