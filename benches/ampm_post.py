"""ampm figures from ampm.raw: phase of the load's fundamental against the LO at 16 codes, and its spread."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from sarcap import measure  # noqa: E402

# timing of benches/ampm.sp
START_CYCLES, SEGMENT_CYCLES, SETTLING_CYCLES, MEASURED_CYCLES, CODES = 37, 12, 4, 8, 16


def code_figures(path):
    """(codes, load amplitudes in V, phases against the LO in degrees), one for each step of the run."""
    plot = measure.read_plot(path, "transient")
    time, load, lo = plot["time"], plot["v(load)"], plot["v(srcp)"] - plot["v(srcn)"]
    codes, amplitudes, phases = [], [], []
    for segment in range(CODES):
        start = (START_CYCLES + segment * SEGMENT_CYCLES + SETTLING_CYCLES) / measure.FC
        value = measure.fundamental(time, load, start, MEASURED_CYCLES)
        codes.append(round(16 + 239 * segment / 15))
        amplitudes.append(abs(value))
        phases.append(measure.phase_deg(value, measure.fundamental(time, lo, start, MEASURED_CYCLES)))
    return codes, amplitudes, phases


if __name__ == "__main__":
    codes, amplitudes, phases = code_figures(Path(os.environ.get("SIGNOFF_DIR", ".")) / "ampm.raw")
    for code, amplitude, phase in zip(codes, amplitudes, phases):
        print(f"code {code}: {amplitude:.4f} V, {phase:.2f} deg", file=sys.stderr)
    print(f"spread_deg = {measure.spread_deg(phases):.3f}")
