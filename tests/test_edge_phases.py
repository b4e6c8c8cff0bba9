import shutil
import subprocess

import numpy as np
import pytest

from sarcap import blocks, measure

CASES = __import__("pathlib").Path(__file__).parent / "cases"
PERIOD = 1 / measure.FC


@pytest.fixture(scope="module")
def pulse_plot(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the raw-file tests can't run")
    folder = tmp_path_factory.mktemp("pulse")
    shutil.copy(CASES / "pulse.sp", folder)
    done = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return measure.read_plot(folder / "pulse.raw", "transient")


def phases(plot, name, level):
    return measure.edge_phases(plot["time"], plot[name], level, 5 * PERIOD, 8)


# Known edges

def test_edge_phases_of_known_pulses(pulse_plot):
    assert np.array(phases(pulse_plot, "v(ref)", 0.9)) * 1e12 == pytest.approx([100, 600], abs=0.1)
    assert np.array(phases(pulse_plot, "v(late)", 0.9)) * 1e12 == pytest.approx([350, 1080], abs=0.1)


def test_delays_and_ramps_across_the_period_boundary(pulse_plot):
    ref, late = phases(pulse_plot, "v(ref)", 0.9), phases(pulse_plot, "v(late)", 0.9)
    assert (late[0] - ref[0]) % PERIOD == pytest.approx(250e-12, abs=0.1e-12)
    assert (late[1] - ref[1]) % PERIOD == pytest.approx(480e-12, abs=0.1e-12)

    # late's falling edge reaches 10% just after the period ends
    low, high = phases(pulse_plot, "v(late)", 0.18), phases(pulse_plot, "v(late)", 1.62)
    assert low[1] < 20e-12 < high[1]
    assert (high[0] - low[0]) % PERIOD == pytest.approx(48e-12, abs=0.1e-12)
    assert (low[1] - high[1]) % PERIOD == pytest.approx(48e-12, abs=0.1e-12)


def test_rise_and_fall_keep_their_order(pulse_plot):
    inverted = measure.edge_phases(pulse_plot["time"], 1.8 - pulse_plot["v(ref)"], 0.9, 5 * PERIOD, 8)
    assert np.array(inverted) * 1e12 == pytest.approx([600, 100], abs=0.1)


def test_edges_either_side_of_the_boundary_average_to_it():
    time = np.linspace(0, 12 * PERIOD, 120001)
    edges = np.arange(13) * PERIOD + np.where(np.arange(13) % 2, 3e-12, -3e-12)
    signal = np.zeros_like(time)
    for k, edge in enumerate(edges[:-1]):
        signal[(time >= edge) & (time < edge + PERIOD / 2)] = 1.8
    rise, _ = measure.edge_phases(time, signal, 0.9, 2 * PERIOD + 100e-12, 8)
    assert min(rise, PERIOD - rise) < 0.5e-12


# Bad input

def test_ringing_and_missing_edges_are_refused(pulse_plot):
    time, ref = pulse_plot["time"], pulse_plot["v(ref)"]
    ringing = ref + 1.2 * np.sin(2 * np.pi * 7 * measure.FC * time)
    with pytest.raises(ValueError, match="not one a period"):
        measure.edge_phases(time, ringing, 0.9, 5 * PERIOD, 8)
    with pytest.raises(ValueError, match="0 rising crossings"):
        measure.edge_phases(time, np.zeros_like(time), 0.9, 5 * PERIOD, 8)
    stopped = np.where(time < 8 * PERIOD, ref, 0.0)
    with pytest.raises(ValueError, match="crossings"):
        measure.edge_phases(time, stopped, 0.9, 5 * PERIOD, 8)


def test_scattered_edges_are_refused():
    time = np.linspace(0, 12 * PERIOD, 120001)
    edges = np.arange(13) * PERIOD + np.tile([0.0, 0.45 * PERIOD], 7)[:13]
    signal = np.zeros_like(time)
    for edge in edges:
        signal[(time >= edge) & (time < edge + 0.2 * PERIOD)] = 1.8
    with pytest.raises(ValueError, match="spread over"):
        measure.edge_phases(time, signal, 0.9, 2 * PERIOD, 8)


def test_failed_or_unset_ngspice_run_is_refused(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nr1 a 0 1k\nv1 a 0 1\nxmissing a 0 nosuchcell\n.op\n.end\n")
    (tmp_path / ".spiceinit").write_text("\n".join(blocks.SPICEINIT) + "\n")
    with pytest.raises(blocks.BlockRunError):
        blocks.run_deck(deck, tmp_path)

    plain = tmp_path / "plain.sp"
    plain.write_text("* no settings echoed\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n")
    with pytest.raises(blocks.BlockRunError, match="ran without"):
        blocks.run_deck(plain, tmp_path)
