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

from sarcap import measure  # noqa: E402

VDD = 1.62
PERIOD = retime.PERIOD
RAMP = 20e-12
LATENCY = 0.2e-9    # plate edge after the leaf edge


def wave(time, edges, start_high=False):
    """A rail-to-rail wave with RAMP edges at the given (instant, rising) pairs."""
    points_t, points_v = [0.0], [VDD if start_high else 0.0]
    for instant, rising in edges:
        points_t += [instant, instant + RAMP]
        points_v += [0.0, VDD] if rising else [VDD, 0.0]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def sweep(errors=None, short=None, drop=None):
    """An ideal retimed sweep: each line is taken at every trunk rising edge and its plate pulses for
    a half period from LATENCY after the next trunk falling edge. `errors` moves data edges (index: s),
    `short` narrows one pulse (line, pulse index after the first swept edge, width in s) and `drop`
    removes one."""
    wanted = retime.offsets()
    first = 20 * PERIOD
    trunk = first + PERIOD * np.arange(wanted.size)
    stop = trunk[-1] + 3 * PERIOD
    time = np.arange(0, stop, 2e-12)
    clock = first + PERIOD * np.arange(-16, wanted.size + 3)
    x3 = wave(time, [(edge, rising) for start in clock for edge, rising in ((start, True), (start + PERIOD / 2, False))])

    plot = {"time": time, "v(xpa.x3)": x3, "v(vdd)": np.full_like(time, VDD)}
    for line in retime.LINES:
        level = retime.START_LEVEL[line]
        data_edges = []
        for index, (edge, offset) in enumerate(zip(trunk, wanted)):
            rising = (index % 2 == 0) != retime.START_LEVEL[line]
            data_edges.append((edge + offset + (errors or {}).get(index, 0.0), rising))
        plot[f"v({line})"] = wave(time, data_edges, level)

        pulses, count = [], 0
        for sample in clock:
            before = [rising for instant, rising in data_edges if instant < sample]
            high = before[-1] if before else level
            if high:
                start = sample + PERIOD / 2 + LATENCY
                width = PERIOD / 2
                if sample >= trunk[0] - PERIOD:
                    if short and short[0] == line and short[1] == count:
                        width = short[2]
                    if drop and drop[0] == line and drop[1] == count:
                        width = None
                    count += 1
                if width:
                    pulses += [(start, True), (start + width, False)]
        plot[retime.PLATES[line]] = wave(time, pulses)
    return plot, trunk, wanted


def write_raw(path, plot):
    names = list(plot)
    header = (f"Title: retime test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(plot['time'])}\nVariables:\n")
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n"
    path.write_bytes(header.encode("ascii") + np.column_stack([plot[name] for name in names]).astype("<f8").tobytes())


def test_offsets_cover_the_span_and_the_rest_of_the_period():
    offsets = retime.offsets()
    dense = offsets[~np.vectorize(retime.far)(offsets)]
    assert np.allclose(np.diff(dense), retime.STEP)
    assert dense[0] < -retime.SPAN and dense[-1] > retime.SPAN
    rest = offsets[np.vectorize(retime.far)(offsets)]
    assert len(rest) == retime.PHASES
    assert rest.min() > retime.SPAN and rest.max() < PERIOD - retime.SPAN


def test_whole_pulse_and_its_width():
    time = np.arange(0, 20e-9, 1e-12)
    plate = wave(time, [(2e-9, True), (2.5e-9, False)])
    pulses = retime.pulse_widths(time, plate, VDD, 1e-9, 19e-9)
    assert len(pulses) == 1
    assert pulses[0][1] == pytest.approx(0.5e-9, abs=2e-12)


def test_runt_under_half_counts_as_zero():
    time = np.arange(0, 20e-9, 1e-12)
    plate = np.interp(time, [0, 2e-9, 2.02e-9, 2.1e-9, 2.12e-9, 20e-9], [0, 0, 0.6, 0.6, 0, 0])
    crossing = 2e-9 + 0.02e-9 * retime.GLITCH * VDD / 0.6
    assert retime.pulse_widths(time, plate, VDD, 1e-9, 19e-9) == [(pytest.approx(crossing, abs=1e-12), 0.0)]


def test_pulse_cut_by_the_run_end_fails():
    time = np.arange(0, 20e-9, 1e-12)
    plate = wave(time, [(18e-9, True)])
    with pytest.raises(retime.RetimeError):
        retime.pulse_widths(time, plate, VDD, 1e-9, 19.9e-9)


def test_ideal_sweep_gives_whole_pulses():
    shortest, worst_error = retime.figures(*sweep())
    for share, _ in shortest.values():
        assert share == pytest.approx(100, abs=0.5)
    assert worst_error < 1e-12


def test_shortest_pulse_on_either_plate():
    for line, other in (("u0", "b0"), ("b0", "u0")):
        shortest, _ = retime.figures(*sweep(short=(line, 30, 0.45 * PERIOD)))
        assert shortest[line][0] == pytest.approx(90, abs=0.5)
        assert shortest[other][0] == pytest.approx(100, abs=0.5)


def test_coverage_gap_of_known_offsets():
    step = retime.STEP
    inside = np.arange(-retime.SPAN, retime.SPAN + step / 2, step)
    assert retime.coverage_gap(np.concatenate([[-retime.SPAN - step], inside, [retime.SPAN + step]])) == \
        pytest.approx(step)
    holed = np.delete(inside, [20, 21])
    assert retime.coverage_gap(np.concatenate([[-retime.SPAN - step], holed, [retime.SPAN + step]])) == \
        pytest.approx(3 * step)
    assert retime.coverage_gap(inside) == float("inf")


def test_data_edge_off_its_offset_within_the_gap_passes():
    shortest, worst_error = retime.figures(*sweep(errors={10: 0.4 * retime.STEP}))
    assert worst_error == pytest.approx(0.4 * retime.STEP, abs=0.3e-12)


def test_data_edges_leaving_a_gap_fail():
    with pytest.raises(retime.RetimeError, match="gap"):
        retime.figures(*sweep(errors={10: 1.2 * retime.STEP}))


def test_far_phase_without_its_pulse_fails():
    wanted = retime.offsets()
    index = int(np.nonzero(np.vectorize(retime.far)(wanted))[0][2])
    line = "u0" if index % 2 == 0 else "b0"
    plot, trunk, wanted = sweep()
    # the pulse of that far edge is the one taken at the next trunk edge
    starts = [rise for rise, _ in retime.pulse_widths(plot["time"], plot[retime.PLATES[line]], VDD,
                                                        trunk[0] - PERIOD, trunk[-1] + 2.25 * PERIOD)]
    number = int(np.argmin(np.abs(np.array(starts) - (trunk[index] + 1.5 * PERIOD + LATENCY))))
    with pytest.raises(retime.RetimeError, match="no plate pulse"):
        retime.figures(*sweep(drop=(line, number)))


def test_missing_or_garbled_raw_file_fails(tmp_path):
    plot, trunk, wanted = sweep()
    with pytest.raises(measure.RawFileError):
        retime.judge(tmp_path / "retime.raw", trunk, wanted)
    write_raw(tmp_path / "retime.raw", plot)
    shortest, _ = retime.judge(tmp_path / "retime.raw", trunk, wanted)
    assert min(share for share, _ in shortest.values()) == pytest.approx(100, abs=0.5)
    raw = tmp_path / "retime.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    with pytest.raises(measure.RawFileError):
        retime.judge(raw, trunk, wanted)
