"""agree: the model's load amplitude and phase at the 16 AM-PM codes against a stepped transient of
the transistors at the same corner."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from sarcap import blocks, measure, model  # noqa: E402


def against_last(values):
    """Phases in degrees less the last one, wrapped to +-180."""
    values = np.asarray(values, float)
    return (values - values[-1] + 180) % 360 - 180


if __name__ == "__main__":
    try:
        run, _, parameters, amplitudes, phases, _ = model.corner_run()
        model_plate0 = model.plate0_table((run["workdir"] / "model" / "model.log").read_text())
        shares = model.term_shares(parameters, run["workdir"] / "model")
        folder = run["workdir"] / "stepped"
        paths = blocks.includes(run["header"], run["netlist"])
        blocks.run_deck(blocks.write_deck(blocks.stepped_deck(), folder, "ampm", paths), folder)
        plot = measure.read_plot(folder / "ampm.raw", "transient")
        codes, measured, measured_phases = measure.code_steps(plot, *blocks.STEPPED_TIMING)
        rf = measure.step_phasors(plot, "v(rf)", *blocks.STEPPED_TIMING)
        plate0 = measure.step_phasors(plot, "v(xpa.xcore.p0)", *blocks.STEPPED_TIMING)
    except (model.ModelError, blocks.BlockRunError, measure.RawFileError, ValueError, KeyError) as error:
        sys.exit(f"agree: {error}")

    # rf against p0 from the transistors, and the held cells' turn from the formula, both against code 255
    rf_plate0 = against_last(np.degrees(np.angle(rf / plate0)))
    formula = np.array([model.held_cells_turn_deg(parameters["cu"][0], parameters["rn"], code / 16)
                        for code in codes])
    formula -= formula[-1]
    plate0_measured = against_last(np.degrees(np.angle(plate0)))
    plate0_model = against_last(model_plate0[codes])

    errors, phase_errors = [], []
    offset = measured_phases[-1] - phases[255]
    for step, (code, amplitude, phase) in enumerate(zip(codes, measured, measured_phases)):
        errors.append(20 * math.log10(amplitudes[code] / amplitude))
        phase_errors.append((phases[code] + offset - phase + 180) % 360 - 180)
        terms = ", ".join(f"{name} {shares[name][code]:+.2f}" for name in model.TERMS)
        print(f"code {code}: transistors {amplitude:.4f} V {phase:.2f} deg, model {amplitudes[code]:.4f} V "
              f"{phases[code] + offset:.2f} deg, error {errors[-1]:+.3f} dB {phase_errors[-1]:+.2f} deg; "
              f"terms (deg) {terms}; p0 {plate0_measured[step]:+.2f} (model {plate0_model[step]:+.2f}) deg; "
              f"rf against p0 {rf_plate0[step]:+.2f} deg (held-cell formula {formula[step]:+.2f})", file=sys.stderr)

    # 16-QAM from the transistors: amplitude and phase interpolated between the 16 codes
    every = np.arange(model.CODES)
    measured_all = np.interp(every, codes, measured, left=0.0)
    phases_all = np.interp(every, codes, np.unwrap(np.radians(measured_phases)))

    print(f"error_db = {measure.worst([abs(error) for error in errors], 'max'):.4f}")
    print(f"phase_error_deg = {measure.worst([abs(error) for error in phase_errors], 'max'):.3f}")
    print(f"model_spread_deg = {measure.spread_deg([phases[code] for code in codes]):.3f}")
    print(f"spread_deg = {measure.spread_deg(measured_phases):.3f}")
    print(f"evm_pct = {model.evm_16qam_pct(measured_all, np.degrees(phases_all)):.3f}")
    print(f"model_evm_pct = {model.evm_16qam_pct(amplitudes, phases):.3f}")
    for name in model.TERMS:
        print(f"term_{name}_deg = {shares[name][codes[0]]:.3f}")
    print(f"rf_p0_deg = {rf_plate0[0]:.3f}")
    print(f"held_formula_deg = {formula[0]:.3f}")
