import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ampm_post  # noqa: E402
import supply_post  # noqa: E402
from sarcap import measure  # noqa: E402


def test_ripple_of_a_known_sine():
    time = np.linspace(0, 10e-9, 20001)
    rail = 1.62 + 0.04 * np.sin(2 * np.pi * measure.FC * time)
    assert supply_post.ripple(time, rail, 2e-9, 8e-9) == pytest.approx(0.08, rel=1e-3)


def test_ripple_interpolates_the_window_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    rail = np.array([0.0, 1.0, 2.0, 3.0])
    assert supply_post.ripple(time, rail, 0.5, 2.25) == pytest.approx(1.75)


def test_ripple_window_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        supply_post.ripple(time, np.ones(11), 0.5e-9, 2e-9)


def fake_plot(time, columns):
    names = ["time", *columns]
    return measure.Plot("supply", "Transient Analysis", names, np.column_stack([time, *columns.values()]))


def test_ground_bounce_common_to_both_rails_is_no_ripple():
    stop = ampm_post.window_start(ampm_post.CODES, supply_post.TIMING) + 1e-9
    time = np.linspace(0, stop, 200001)
    bounce = 0.03 * np.sin(2 * np.pi * measure.FC * time)
    droop = 0.01 * np.sin(2 * np.pi * measure.FC * time) * (time > ampm_post.window_start(ampm_post.CODES - 1, supply_post.TIMING))
    plot = fake_plot(time, {"v(vddpa)": 1.62 + bounce - droop, "v(vss)": bounce})
    ripples = supply_post.rail_ripples(plot, "vddpa")
    assert len(ripples) == ampm_post.CODES
    assert max(ripples[:-1]) < 1e-9
    assert ripples[-1] == pytest.approx(0.02, rel=1e-2)


@pytest.mark.parametrize("content", [None, b"", b"Title: supply\nNo. Variables: 3\n\x00\x01garbled"])
def test_missing_or_garbled_raw_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "supply.raw").write_bytes(content)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "supply_post.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "supply_post" in done.stderr
