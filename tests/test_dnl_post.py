import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dnl_post.py"

spec = importlib.util.spec_from_file_location("dnl_post", SCRIPT)
dnl_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dnl_post)

VDD = 1.8
DELAY = 0.2e-9    # plate edge after the source edge
RAMP = 20e-12


def plate_levels(code):
    """Bottom plates p0 to p18 of a code: 15 thermometer lines, then b0 to b3."""
    return [1 if index < code >> 4 else 0 for index in range(15)] + [(code >> bit) & 1 for bit in range(4)]


def write_run(folder, top_plate=True):
    """A dnl.raw of the bench's timing: every plate follows its code, and rf follows the ideal
    weights of the plates, 1.5 V for 255 LSB, on a slow drift."""
    stop = dnl_post.START + len(dnl_post.CODES) * dnl_post.PERIOD
    time = np.arange(0, stop, 10e-12)
    weights = [16] * 15 + [1, 2, 4, 8]
    plates = []
    for index in range(dnl_post.PLATES):
        points_t, points_v, level = [0.0], [0.0], 0.0
        for cycle, code in enumerate(dnl_post.CODES):
            new = VDD * plate_levels(code)[index]
            if new != level:
                edge = dnl_post.START + cycle * dnl_post.PERIOD + DELAY
                points_t += [edge, edge + RAMP]
                points_v += [level, new]
                level = new
        points_t.append(stop)
        points_v.append(level)
        plates.append(np.interp(time, points_t, points_v))
    rf = 0.2 + 1e6 * time
    if top_plate:
        rf = rf + sum(weight * plate / VDD for weight, plate in zip(weights, plates)) * 1.5 / 255
    names = ["time", "v(rf)", "v(vdd)"] + [f"v(xcore.p{index})" for index in range(dnl_post.PLATES)]
    columns = [time, rf, np.full_like(time, VDD)] + plates
    header = (f"Title: dnl_post test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(time)}\nVariables:\n")
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n"
    (folder / "dnl.raw").write_bytes(header.encode("ascii") + np.column_stack(columns).astype("<f8").tobytes())


def run_post(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=120,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_ideal_array_reads_no_dnl(tmp_path):
    write_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert abs(float(figures["lsb_mv"]) - 1500 / 255) < 0.01
    assert float(figures["dnl_max_lsb"]) < 0.01
    assert float(figures["bit_error_lsb"]) < 0.01


def test_top_plate_that_never_moves_fails(tmp_path):
    write_run(tmp_path, top_plate=False)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "full-scale step" in done.stderr
