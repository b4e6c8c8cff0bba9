"""Figures from ngspice raw files: fundamental by single-bin DFT, envelope, wake-up, static steps, worst values."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FC = 915e6
POINTS_PER_CYCLE = 512


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    names: list
    data: np.ndarray

    def __getitem__(self, name):
        key = name.lower()
        for index, known in enumerate(self.names):
            if known.lower() == key:
                return self.data[:, index]
        raise KeyError(f"{name} is not in plot '{self.name}' (it holds {', '.join(self.names)})")


# Raw file reading

def read_raw(path):
    """Every plot of an ngspice raw file, binary or ASCII. A short or damaged file raises RawFileError."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: can't read it ({error.strerror})") from None
    if not blob:
        raise RawFileError(f"{path}: the file is empty")
    plots, offset = [], 0
    while offset < len(blob):
        plot, offset = _read_plot(path, blob, offset)
        plots.append(plot)
    return plots


def read_plot(path, name=None):
    """The one plot of a raw file, or the last one whose name starts with `name`."""
    plots = read_raw(path)
    if name is None:
        return plots[-1]
    found = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if not found:
        raise RawFileError(f"{path}: no plot named {name} (found {', '.join(plot.name for plot in plots)})")
    return found[-1]


def _header_line(path, blob, offset):
    end = blob.find(b"\n", offset)
    if end < 0:
        raise RawFileError(f"{path}: the header is cut off at byte {offset}")
    try:
        return blob[offset:end].decode("ascii").rstrip("\r"), end + 1
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: the header at byte {offset} is not text") from None


def _read_plot(path, blob, offset):
    fields = {}
    while True:
        line, offset = _header_line(path, blob, offset)
        if line.strip() == "" and not fields:
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            break
        if not _:
            raise RawFileError(f"{path}: unexpected header line '{line[:60]}'")
        fields[key] = value.strip()
    for needed in ("plotname", "flags", "no. variables", "no. points"):
        if needed not in fields:
            raise RawFileError(f"{path}: the header has no '{needed}' line")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: the variable or point count is not a number") from None
    if count < 1 or points < 1:
        raise RawFileError(f"{path}: plot '{fields['plotname']}' holds no data")
    complex_data = "complex" in fields["flags"].lower()

    names = []
    for index in range(count):
        line, offset = _header_line(path, blob, offset)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{path}: variable line {index} reads '{line[:60]}'")
        names.append(words[1])
    line, offset = _header_line(path, blob, offset)
    kind = line.strip().lower().rstrip(":")
    width = 2 if complex_data else 1

    if kind == "binary":
        size = points * count * width * 8
        if len(blob) - offset < size:
            raise RawFileError(f"{path}: truncated, {len(blob) - offset} of {size} data bytes for {points} points")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=offset)
        offset += size
    elif kind == "values":
        values, offset = _ascii_values(path, blob, offset, points, count, complex_data)
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found '{line[:60]}'")

    if complex_data:
        values = values.reshape(points, count, 2)
        data = values[..., 0] + 1j * values[..., 1]
    else:
        data = values.reshape(points, count).copy()
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: plot '{fields['plotname']}' holds values that are not numbers")
    return Plot(fields.get("title", ""), fields["plotname"], names, data), offset


def _ascii_values(path, blob, offset, points, count, complex_data):
    """The Values: section of an ASCII raw file, up to the next plot's Title: line."""
    stop = blob.find(b"\nTitle:", offset)
    stop = len(blob) if stop < 0 else stop + 1
    tokens = blob[offset:stop].decode("ascii", errors="replace").split()
    if len(tokens) < points * (count + 1):
        raise RawFileError(f"{path}: truncated, {len(tokens)} of {points * (count + 1)} values")
    numbers = []
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{path}: point {point} is numbered '{row[0][:20]}'")
        for word in row[1:]:
            try:
                numbers.extend(map(float, word.split(",")) if complex_data else [float(word)])
            except ValueError:
                raise RawFileError(f"{path}: '{word[:30]}' at point {point} is not a number") from None
    return np.array(numbers), stop


# Fundamental and envelope

def fundamental(time, signal, start, cycles, frequency=FC):
    """Complex amplitude at `frequency` by a single-bin DFT over whole periods from `start`.

    The waveform is interpolated onto a uniform grid first, since ngspice steps unevenly.
    The result's magnitude is the peak amplitude; its angle is the phase of a cosine at t = 0.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if cycles < 1 or cycles != int(cycles):
        raise ValueError(f"the window must hold whole periods, not {cycles}")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run "
                         f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    count = int(cycles) * POINTS_PER_CYCLE
    grid = start + np.arange(count) / (POINTS_PER_CYCLE * frequency)
    samples = np.interp(grid, time, signal)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def step_codes(steps=16):
    """The codes of the stepped transients, round(16 + 239 k / (steps - 1))."""
    return [round(16 + 239 * step / (steps - 1)) for step in range(steps)]


def code_steps(plot, start_cycles, segment_cycles, settling_cycles, measured_cycles, steps=16):
    """Load amplitude and phase against the LO at each step of a stepped transient.

    The steps hold the codes round(16 + 239 k / 15), the first from `start_cycles`, each for
    `segment_cycles` carrier periods of which the first `settling_cycles` are left out.
    Returns (codes, amplitudes in V, phases in degrees).
    """
    values = step_phasors(plot, "v(load)", start_cycles, segment_cycles, settling_cycles, measured_cycles, steps)
    return step_codes(steps), [float(abs(value)) for value in values], [float(np.degrees(np.angle(value))) for value in values]


def step_phasors(plot, node, start_cycles, segment_cycles, settling_cycles, measured_cycles, steps=16):
    """Fundamental of `node` at each step of a stepped transient (timing as in code_steps), as complex
    numbers whose magnitude is the node's amplitude in V and whose angle is its phase against the LO."""
    if settling_cycles + measured_cycles > segment_cycles:
        raise ValueError("the measured periods run past the end of their step")
    time, signal, lo = plot["time"], plot[node], plot["v(srcp)"] - plot["v(srcn)"]
    values = []
    for step in range(steps):
        start = (start_cycles + step * segment_cycles + settling_cycles) / FC
        reference = fundamental(time, lo, start, measured_cycles)
        values.append(fundamental(time, signal, start, measured_cycles) * abs(reference) / reference)
    return np.array(values)


def phase_deg(value, reference):
    """Phase of `value` against `reference`, in degrees from -180 to 180."""
    return float(np.degrees(np.angle(value / reference)))


def envelope(time, signal, start, cycles, frequency=FC):
    """Fundamental amplitude of each carrier period from `start`: (period start times, amplitudes)."""
    starts = start + np.arange(int(cycles)) / frequency
    return starts, np.array([abs(fundamental(time, signal, begin, 1, frequency)) for begin in starts])


def settling_time(starts, amplitudes, final, tolerance=0.05):
    """Start of the first period after which every period's amplitude is within `tolerance` of `final`."""
    if final <= 0:
        raise ValueError("the final amplitude must be positive")
    outside = np.abs(np.asarray(amplitudes) / final - 1.0) > tolerance
    if outside[-1]:
        raise ValueError("the envelope has not settled by the end of the run")
    late = np.nonzero(outside)[0]
    return float(starts[0] if late.size == 0 else starts[late[-1] + 1])


def mean_between(time, signal, start, stop):
    """Time average of a waveform between two instants, by the trapezoid rule."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    _check_window(time, start, stop)
    grid = np.linspace(start, stop, 20001)
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


# Windows and edges

def _check_window(time, start, stop):
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise ValueError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the run "
                         f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")


def crossings(time, signal, level, start, stop):
    """Rising and falling crossings of `level` between two instants, by linear interpolation: (rises, falls)."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    _check_window(time, start, stop)
    above = signal >= level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    before, after = signal[edges], signal[edges + 1]
    instants = time[edges] + (level - before) / (after - before) * (time[edges + 1] - time[edges])
    inside = (instants >= start) & (instants < stop)
    rising = after > before
    return instants[inside & rising], instants[inside & ~rising]


def duty_cycle(time, signal, level, start, cycles, frequency=FC):
    """Mean share of the period spent above `level`, over whole periods from `start`.

    Each period runs from one rising crossing to the next, so the window must hold at least one.
    """
    rises, falls = crossings(time, signal, level, start, start + cycles / frequency)
    if rises.size < 2:
        raise ValueError(f"fewer than two rising crossings of {level:.3f} V in the window")
    shares = []
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if fall.size != 1:
            raise ValueError(f"{fall.size} falling crossings between the rising ones at {begin * 1e9:.3f} ns")
        shares.append((fall[0] - begin) / (end - begin))
    return float(np.mean(shares))


def edge_offsets(time, signal, reference, level, start, cycles, frequency=FC):
    """Mean delay of the rising and of the falling crossings of `signal` after the nearest ones of `reference`.

    Returns (rise, fall) in seconds. The reference is searched half a period either side of the window.
    """
    stop = start + cycles / frequency
    margin = 0.5 / frequency
    ours = crossings(time, signal, level, start, stop)
    theirs = crossings(time, reference, level, max(start - margin, time[0]), min(stop + margin, time[-1]))
    offsets = []
    for mine, other in zip(ours, theirs):
        if mine.size == 0 or other.size == 0:
            raise ValueError("no crossings to compare in the window")
        nearest = other[np.abs(mine[:, None] - other[None, :]).argmin(axis=1)]
        offsets.append(float(np.mean(mine - nearest)))
    return tuple(offsets)


def edge_phases(time, signal, level, start, cycles, frequency=FC):
    """Mean position of the rising and of the falling crossings of `level` within the period: (rise, fall) in seconds.

    Each is the time after a whole number of periods from t = 0, between 0 and one period, averaged on the
    circle so that edges on either side of a period boundary average correctly. Crossings closer than half a
    period or further apart than one and a half, and edges scattered over much of the period, are refused.
    """
    period = 1.0 / frequency
    found = crossings(time, signal, level, start, start + cycles * period)
    phases = []
    for sense, instants in zip(("rising", "falling"), found):
        if instants.size < max(2, cycles - 1):
            raise ValueError(f"{instants.size} {sense} crossings of {level:.3f} V in {cycles} periods")
        gaps = np.diff(instants) / period
        if np.any(gaps < 0.5) or np.any(gaps > 1.5):
            raise ValueError(f"{sense} crossings of {level:.3f} V are not one a period (gaps of {gaps.min():.2f} "
                             f"to {gaps.max():.2f} periods)")
        mean = np.mean(np.exp(2j * np.pi * instants / period))
        if abs(mean) < math.cos(np.pi / 4):
            raise ValueError(f"{sense} crossings of {level:.3f} V spread over more than a quarter period")
        phases.append(float(np.angle(mean) % (2 * np.pi)) * period / (2 * np.pi))
    return tuple(phases)


# Static steps

def line_at(time, signal, start, stop, instant, points=16):
    """Value at `instant` of the straight line fitted through the waveform between start and stop.

    Used to carry a slowly drifting level to the moment of a step from either side of it.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    _check_window(time, start, stop)
    grid = np.linspace(start, stop, points)
    slope, offset = np.polyfit(grid - instant, np.interp(grid, time, signal), 1)
    return float(offset)


def weight_errors(steps, spans, full_step, full_span=255):
    """Each step over the mean step (full_step / full_span), less the number of codes it spans, in LSB."""
    steps, spans = np.asarray(steps, float), np.asarray(spans, float)
    if steps.size == 0 or steps.shape != spans.shape:
        raise ValueError(f"{steps.size} steps for {spans.size} code spans")
    if not (np.all(np.isfinite(steps)) and math.isfinite(full_step)):
        raise ValueError("a step is missing (nan)")
    if full_step <= 0:
        raise ValueError(f"the full-scale step is {full_step:g} V, not a rise")
    return steps / (full_step / full_span) - spans


# Figures

def dbm(amplitude, load=50.0):
    """Power of a sinusoid of peak `amplitude` volts in `load` ohms, in dBm."""
    if amplitude <= 0:
        raise ValueError("no power at a zero amplitude")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * load) / 1e-3)


def worst(values, sense):
    """The worst of several figures: the largest where a maximum binds ('max'), the smallest where a minimum does."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to pick from")
    if any(math.isnan(value) for value in values):
        raise ValueError("a value is missing (nan)")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise ValueError(f"sense is 'max' or 'min', not {sense!r}")


def spread_deg(phases):
    """Peak-to-peak spread of phases in degrees, taken around their circular mean so a wrap at 180 does no harm."""
    phases = np.radians(np.asarray(phases, float))
    centre = np.angle(np.mean(np.exp(1j * phases)))
    offsets = np.degrees(np.angle(np.exp(1j * (phases - centre))))
    return float(offsets.max() - offsets.min())
