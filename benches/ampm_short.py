"""ampm_short: AM-PM over the 16 codes of ampm's deck with agree's 6-period steps, one run for each
corner and mismatch sample."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from sarcap import blocks, measure  # noqa: E402

LOAD = 50.0

if __name__ == "__main__":
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "stepped"
        paths = blocks.includes(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        blocks.run_deck(blocks.write_deck(blocks.stepped_deck(), folder, "ampm", paths), folder)
        plot = measure.read_plot(folder / "ampm.raw", "transient")
        codes, amplitudes, phases = measure.code_steps(plot, *blocks.STEPPED_TIMING)
    except (blocks.BlockRunError, measure.RawFileError, ValueError, KeyError) as error:
        sys.exit(f"ampm_short: {error}")

    for code, amplitude, phase in zip(codes, amplitudes, phases):
        print(f"code {code}: {amplitude:.4f} V, {phase:.2f} deg", file=sys.stderr)
    print(f"spread_deg = {measure.spread_deg(phases):.3f}")
    print(f"pout_dbm = {measure.dbm(amplitudes[-1], LOAD):.3f}")
