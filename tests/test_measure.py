import math
import shutil
import subprocess

import numpy as np
import pytest

from sarcap import measure

CASES = __import__("pathlib").Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def sine_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the raw-file tests can't run")
    folder = tmp_path_factory.mktemp("sine")
    shutil.copy(CASES / "sine.sp", folder)
    done = subprocess.run(["ngspice", "-b", "sine.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "sine.raw"


def recovered(plot, signal="v(sig)"):
    time = plot["time"]
    start = 10 / measure.FC
    value = measure.fundamental(time, plot[signal], start, 8)
    reference = measure.fundamental(time, plot["v(ref)"], start, 8)
    return abs(value), measure.phase_deg(value, reference)


# Fundamental

def test_known_sinusoid_from_ngspice(sine_raw):
    amplitude, phase = recovered(measure.read_plot(sine_raw, "transient"))
    assert amplitude == pytest.approx(0.7, abs=1e-3)
    assert phase == pytest.approx(-30.0, abs=0.2)


def test_doubled_amplitude_and_inverted_phase_are_caught(sine_raw):
    plot = measure.read_plot(sine_raw, "transient")
    plot.data[:, plot.names.index("v(sig)")] *= -2.0
    amplitude, phase = recovered(plot)
    assert amplitude == pytest.approx(1.4, abs=2e-3)
    assert abs(amplitude - 0.7) > 0.5
    assert abs(abs(phase) - 150.0) < 0.2


def test_uneven_steps_and_dbm():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, 30e-9], rng.uniform(0, 30e-9, 6000)]))
    signal = 0.5 * np.cos(2 * np.pi * measure.FC * time + math.radians(45)) + 0.1
    value = measure.fundamental(time, signal, 5e-9, 16)
    assert abs(value) == pytest.approx(0.5, rel=2e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(45.0, abs=0.3)
    assert measure.dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert measure.dbm(2.0) == pytest.approx(16.02, abs=0.01)


def test_window_outside_run_is_refused():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(ValueError, match="outside the run"):
        measure.fundamental(time, np.sin(time), 5e-9, 16)
    with pytest.raises(ValueError, match="whole periods"):
        measure.fundamental(time, np.sin(time), 0, 1.5)


def test_settling_time_of_a_rising_envelope():
    time = np.linspace(0, 60e-9, 60001)
    rise = 1 - np.exp(-np.clip(time - 10e-9, 0, None) / 5e-9)
    signal = rise * np.cos(2 * np.pi * measure.FC * time)
    starts, amplitudes = measure.envelope(time, signal, 0, 50)
    settled = measure.settling_time(starts, amplitudes, amplitudes[-1])
    assert 10e-9 + 5e-9 * math.log(20) - 2e-9 < settled < 10e-9 + 5e-9 * math.log(20) + 2e-9
    with pytest.raises(ValueError, match="not settled"):
        measure.settling_time(starts, amplitudes, 2 * amplitudes[-1])


# Static steps

def test_crossings_both_ways():
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate([[0.0, 4e-9], rng.uniform(0, 4e-9, 400)]))
    triangle = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 1.8, 1.8, 0, 0])
    rises, falls = measure.crossings(time, triangle, 0.9, 0, 4e-9)
    assert rises == pytest.approx([0.5e-9], abs=1e-15)
    assert falls == pytest.approx([2.5e-9], abs=1e-15)
    assert sum(found.size for found in measure.crossings(time, triangle, 0.9, 1e-9, 2e-9)) == 0
    with pytest.raises(ValueError, match="not inside the run"):
        measure.crossings(time, triangle, 0.9, 2e-9, 1e-9)


def test_step_carried_across_a_drift():
    time = np.linspace(0, 20e-9, 2001)
    level = 1.0 + 2e6 * time + 0.5 * (time >= 10e-9)
    before = measure.line_at(time, level, 8e-9, 9.5e-9, 10e-9)
    after = measure.line_at(time, level, 10.5e-9, 11e-9, 10e-9)
    assert before == pytest.approx(1.02, abs=1e-9)
    assert after - before == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(ValueError, match="not inside the run"):
        measure.line_at(time, level, 19e-9, 21e-9, 10e-9)


def test_weight_errors_catch_crossed_bits():
    lsb = 6e-3
    spans = [1, 2, 4, 8, 16]
    ideal = [lsb * span for span in spans]
    assert measure.weight_errors(ideal, spans, 255 * lsb) == pytest.approx([0] * 5, abs=1e-12)
    crossed = [lsb, 4 * lsb, 2 * lsb, 8 * lsb, 16 * lsb]
    assert measure.weight_errors(crossed, spans, 255 * lsb) == pytest.approx([0, 2, -2, 0, 0])
    assert measure.weight_errors([1.3 * lsb], [1], 255 * lsb) == pytest.approx([0.3])


def test_weight_errors_refuse_bad_steps():
    with pytest.raises(ValueError, match="missing"):
        measure.weight_errors([1e-3, float("nan")], [1, 2], 0.255)
    with pytest.raises(ValueError, match="code spans"):
        measure.weight_errors([1e-3, 2e-3], [1], 0.255)
    with pytest.raises(ValueError, match="not a rise"):
        measure.weight_errors([-1e-3], [1], -0.255)


# Edges and duty cycle

def pulse_train(duty, delay=0.0, cycles=12, rise=40e-12):
    """Trapezoidal pulses at FC between 0 and 1.8 V, high for `duty` of the period at mid-swing, on an uneven grid."""
    period = 1 / measure.FC
    time = np.sort(np.concatenate([np.linspace(0, cycles * period, 20001),
                                   np.random.default_rng(3).uniform(0, cycles * period, 4000)]))
    phase = np.mod(time - delay, period)
    high = duty * period
    ramp_up = np.clip((phase + rise / 2) / rise, 0, 1)
    ramp_down = np.clip((high + rise / 2 - phase) / rise, 0, 1)
    return time, 1.8 * np.minimum(ramp_up, ramp_down) + 1.8 * np.clip((phase - (period - rise / 2)) / rise, 0, 1)


def test_duty_cycle_of_known_pulses():
    time, signal = pulse_train(0.3)
    assert measure.duty_cycle(time, signal, 0.9, 2 / measure.FC, 8) == pytest.approx(0.3, abs=1e-3)
    assert measure.duty_cycle(time, 1.8 - signal, 0.9, 2 / measure.FC, 8) == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("shift", [25e-12, -25e-12])
def test_edge_offsets_keep_their_sign(shift):
    time, reference = pulse_train(0.5)
    _, late = pulse_train(0.5, delay=shift)
    rise, fall = measure.edge_offsets(time, late, reference, 0.9, 2 / measure.FC, 8)
    assert rise == pytest.approx(shift, abs=0.5e-12)
    assert fall == pytest.approx(shift, abs=0.5e-12)
    rise, fall = measure.edge_offsets(time, reference, late, 0.9, 2 / measure.FC, 8)
    assert rise == pytest.approx(-shift, abs=0.5e-12)


def test_stopped_clock_has_no_duty_cycle():
    time = np.linspace(0, 10 / measure.FC, 5000)
    with pytest.raises(ValueError, match="fewer than two"):
        measure.duty_cycle(time, np.full_like(time, 1.8), 0.9, 1 / measure.FC, 8)
    with pytest.raises(ValueError, match="no crossings"):
        measure.edge_offsets(time, np.zeros_like(time), np.zeros_like(time), 0.9, 1 / measure.FC, 8)
    with pytest.raises(ValueError, match="not inside the run"):
        measure.duty_cycle(time, np.zeros_like(time), 0.9, 5 / measure.FC, 8)


# Worst values

@pytest.mark.parametrize("values", [[3.0, 5.0], [5.0, 3.0]])
def test_worst_in_either_order(values):
    assert measure.worst(values, "max") == 5.0
    assert measure.worst(values, "min") == 3.0


def test_worst_refuses_missing_values():
    with pytest.raises(ValueError, match="missing"):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(ValueError, match="no values"):
        measure.worst([], "min")


def test_phase_spread_across_the_wrap():
    assert measure.spread_deg([179.0, -179.0, 178.0]) == pytest.approx(3.0)
    assert measure.spread_deg([-2.0, 4.0, 1.0]) == pytest.approx(6.0)


# Bad input

def test_truncated_raw_file_fails(sine_raw, tmp_path):
    blob = sine_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 1000])
    with pytest.raises(measure.RawFileError, match="truncated"):
        measure.read_raw(cut)
    header_only = tmp_path / "header.raw"
    header_only.write_bytes(blob[:60])
    with pytest.raises(measure.RawFileError):
        measure.read_raw(header_only)


def test_garbled_raw_file_fails(sine_raw, tmp_path):
    blob = bytearray(sine_raw.read_bytes())
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(blob.replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(measure.RawFileError, match="no. points"):
        measure.read_raw(garbled)
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    blob[start + 16:start + 24] = b"\xff" * 8
    garbled.write_bytes(bytes(blob))
    with pytest.raises(measure.RawFileError, match="not numbers"):
        measure.read_raw(garbled)


def test_empty_and_missing_files_fail(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(measure.RawFileError, match="empty"):
        measure.read_raw(tmp_path / "empty.raw")
    with pytest.raises(measure.RawFileError, match="can't read"):
        measure.read_raw(tmp_path / "absent.raw")


def test_ascii_raw_file(tmp_path):
    text = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0\n\t1.5\n1\t1e-9\n\t2.5\n")
    (tmp_path / "a.raw").write_text(text)
    plot = measure.read_plot(tmp_path / "a.raw")
    assert list(plot["v(a)"]) == [1.5, 2.5]
    (tmp_path / "b.raw").write_text(text.replace("\t2.5\n", ""))
    with pytest.raises(measure.RawFileError, match="truncated"):
        measure.read_raw(tmp_path / "b.raw")


def stepped_plot(amplitudes, phases_deg, start_cycles=3, segment_cycles=4):
    """A load that holds one amplitude and phase a step, and the LO as two antiphase sines."""
    time = np.arange(0, (start_cycles + segment_cycles * len(amplitudes)) / measure.FC, 2e-12)
    step = np.clip(((time * measure.FC - start_cycles) // segment_cycles).astype(int), 0, len(amplitudes) - 1)
    omega = 2 * np.pi * measure.FC
    load = np.asarray(amplitudes)[step] * np.cos(omega * time + np.radians(np.asarray(phases_deg))[step])
    load[time * measure.FC < start_cycles] = 0.0
    lo = 0.25 * np.cos(omega * time)
    data = np.column_stack([time, load, lo, -lo])
    return measure.Plot("stepped", "transient", ["time", "v(load)", "v(srcp)", "v(srcn)"], data)


def test_code_steps_recover_each_step():
    amplitudes = np.linspace(0.1, 1.2, 16)
    phases = np.linspace(-3.0, 2.0, 16)
    codes, found, found_phases = measure.code_steps(stepped_plot(amplitudes, phases), 3, 4, 1, 2)
    assert codes[0] == 16 and codes[-1] == 255 and len(codes) == 16
    assert found == pytest.approx(amplitudes, rel=1e-3)
    assert found_phases == pytest.approx(phases, abs=0.05)


def test_code_steps_refuse_a_window_past_the_step():
    with pytest.raises(ValueError):
        measure.code_steps(stepped_plot([1.0] * 16, [0.0] * 16), 3, 4, 3, 2)
