"""agree: the model's load amplitude at the 16 AM-PM codes against a stepped transient of the
transistors at the same corner."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from sarcap import blocks, measure, model  # noqa: E402

if __name__ == "__main__":
    try:
        run, _, _, amplitudes, phases, _ = model.corner_run()
        folder = run["workdir"] / "stepped"
        paths = blocks.includes(run["header"], run["netlist"])
        blocks.run_deck(blocks.write_deck(blocks.stepped_deck(), folder, "ampm", paths), folder)
        plot = measure.read_plot(run["workdir"] / "stepped" / "ampm.raw", "transient")
        codes, measured, measured_phases = measure.code_steps(plot, *blocks.STEPPED_TIMING)
    except (model.ModelError, blocks.BlockRunError, measure.RawFileError, ValueError, KeyError) as error:
        sys.exit(f"agree: {error}")

    errors, phase_errors = [], []
    offset = measured_phases[-1] - phases[255]
    for code, amplitude, phase in zip(codes, measured, measured_phases):
        errors.append(20 * math.log10(amplitudes[code] / amplitude))
        phase_errors.append((phases[code] + offset - phase + 180) % 360 - 180)
        print(f"code {code}: transistors {amplitude:.4f} V {phase:.2f} deg, model {amplitudes[code]:.4f} V "
              f"{phases[code] + offset:.2f} deg, error {errors[-1]:+.3f} dB", file=sys.stderr)

    # 16-QAM from the transistors: amplitude and phase interpolated between the 16 codes
    every = np.arange(model.CODES)
    measured_all = np.interp(every, codes, measured, left=0.0)
    phases_all = np.interp(every, codes, np.unwrap(np.radians(measured_phases)))

    print(f"error_db = {measure.worst([abs(error) for error in errors], 'max'):.4f}")
    print(f"phase_error_deg = {measure.worst([abs(error) for error in phase_errors], 'max'):.3f}")
    print(f"model_spread_deg = {measure.spread_deg([phases[code] for code in codes]):.3f}")
    print(f"spread_deg = {measure.spread_deg(measured_phases):.3f}")
    print(f"evm_pct = {model.evm_16qam_pct(measured_all, np.degrees(phases_all)):.3f}")
