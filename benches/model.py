"""model: block runs at the corner, the real-number model over every code, and its figures."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from sarcap import blocks, measure, model  # noqa: E402

if __name__ == "__main__":
    try:
        run, figures, parameters, amplitudes, phases, supply = model.corner_run()
    except (model.ModelError, blocks.BlockRunError, measure.RawFileError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")

    for name, value in sorted(figures.items()):
        values = value if isinstance(value, list) else [value]
        print(f"block run: {name} {' '.join(f'{item:.4g}' for item in values)}", file=sys.stderr)
    print(model.power_line(run["workdir"] / "model" / "model.log"), file=sys.stderr)
    codes = measure.step_codes()
    load_power = amplitudes[255] ** 2 / (2 * model.LOAD)
    ideal_power, ideal_efficiency = model.ideal_scpa(run["vdd"], parameters["capacitance"],
                                                     model.network_parameters())

    print(f"evm_pct = {model.evm_16qam_pct(amplitudes, phases):.3f}")
    print(f"pout_dbm = {measure.dbm(amplitudes[255], model.LOAD):.3f}")
    print(f"efficiency_pct = {100 * load_power / supply[255]:.2f}")
    print(f"spread_deg = {measure.spread_deg(phases[codes]):.3f}")
    print(f"inl_lsb = {np.max(np.abs(model.inl_lsb(amplitudes))):.3f}")
    print(f"cell_duty_error_pct = {100 * abs(figures['duty'] - 0.5):.3f}")
    print(f"ideal_pout_dbm = {10 * math.log10(ideal_power / 1e-3):.3f}")
    print(f"ideal_efficiency_pct = {100 * ideal_efficiency:.2f}")
