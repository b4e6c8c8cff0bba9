"""ampm figures from ampm.raw: phase of the load's fundamental against the LO at 16 codes and its spread,
full-code load power, and the bottom-plate duty cycle and LSB edge skew."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from sarcap import blocks, measure  # noqa: E402

TIMING = blocks.STEPPED_TIMING
CODES = 16
LOAD = 50.0

# bottom plates: a unary cell, b0 and b3
PLATES = {"p0": "v(xpa.xcore.p0)", "b0": "v(xpa.xcore.p15)", "b3": "v(xpa.xcore.p18)"}


def window_start(segment, timing=TIMING):
    """Start of the measured periods of one step."""
    start, step, settling, _ = timing
    return (start + segment * step + settling) / measure.FC


def code_figures(path, timing=TIMING):
    """(codes, load amplitudes in V, phases against the LO in degrees), one for each step of the run."""
    return measure.code_steps(measure.read_plot(path, "transient"), *timing)


def plate_figures(path, timing=TIMING):
    """Plate duty cycles in % at code 255 and at code 16, and the LSB plates' edge offsets against p0 in ps."""
    plot = measure.read_plot(path, "transient")
    time = plot["time"]
    half = 0.5 * float(plot["v(vddpa)"][-1])
    first, last = window_start(0, timing), window_start(CODES - 1, timing)
    measured = timing[3]
    duty = {name: 100 * measure.duty_cycle(time, plot[node], half, last, measured)
            for name, node in PLATES.items()}
    duty16 = 100 * measure.duty_cycle(time, plot[PLATES["p0"]], half, first, measured)
    skew = {name: [1e12 * offset for offset in measure.edge_offsets(
                time, plot[PLATES[name]], plot[PLATES["p0"]], half, last, measured)]
            for name in ("b0", "b3")}
    return duty, duty16, skew


if __name__ == "__main__":
    raw = Path(os.environ.get("SIGNOFF_DIR", ".")) / "ampm.raw"
    codes, amplitudes, phases = code_figures(raw)
    for code, amplitude, phase in zip(codes, amplitudes, phases):
        print(f"code {code}: {amplitude:.4f} V, {phase:.2f} deg", file=sys.stderr)
    duty, duty16, skew = plate_figures(raw)
    for name, value in duty.items():
        print(f"plate {name} duty at code 255: {value:.2f} %", file=sys.stderr)
    for name, (rise, fall) in skew.items():
        print(f"plate {name} against p0 at code 255: rise {rise:+.2f} ps, fall {fall:+.2f} ps", file=sys.stderr)

    print(f"spread_deg = {measure.spread_deg(phases):.3f}")
    print(f"pout_dbm = {measure.dbm(amplitudes[-1], LOAD):.3f}")
    print(f"duty_error_pct = {measure.worst([abs(value - 50) for value in duty.values()], 'max'):.3f}")
    print(f"duty16_pct = {duty16:.3f}")
    print(f"lsb_skew_ps = {measure.worst([abs(offset) for pair in skew.values() for offset in pair], 'max'):.3f}")
