"""ampm figures from ampm.raw: phase of the load's fundamental against the LO at 16 codes, and its spread."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from sarcap import measure  # noqa: E402

# timing of benches/ampm.sp
START_CYCLES, SEGMENT_CYCLES, SETTLING_CYCLES, MEASURED_CYCLES, CODES = 37, 12, 4, 8, 16

plot = measure.read_plot(Path(os.environ.get("SIGNOFF_DIR", ".")) / "ampm.raw", "transient")
time, load, lo = plot["time"], plot["v(load)"], plot["v(srcp)"] - plot["v(srcn)"]

phases, amplitudes = [], []
for segment in range(CODES):
    start = (START_CYCLES + segment * SEGMENT_CYCLES + SETTLING_CYCLES) / measure.FC
    value = measure.fundamental(time, load, start, MEASURED_CYCLES)
    phases.append(measure.phase_deg(value, measure.fundamental(time, lo, start, MEASURED_CYCLES)))
    amplitudes.append(abs(value))

for segment, (phase, amplitude) in enumerate(zip(phases, amplitudes)):
    print(f"code {round(16 + 239 * segment / 15)}: {amplitude:.4f} V, {phase:.2f} deg", file=sys.stderr)
print(f"spread_deg = {measure.spread_deg(phases):.3f}")
