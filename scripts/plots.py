"""Datasheet plots from a sign-off run folder: wake-up, AM-AM and AM-PM at each corner, and power and efficiency."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "python"), str(ROOT / "benches")]
from ampm_post import code_figures  # noqa: E402
from sarcap import blocks, measure, model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def wakeup(raw, out):
    plot = measure.read_plot(raw, "transient")
    time, load = plot["time"], plot["v(load)"]
    starts, amplitudes = measure.envelope(time, load, 0.0, int(time[-1] * measure.FC))
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time * 1e9, load, lw=0.4, color="0.6", label="v(load)")
    axis.plot((starts + 0.5 / measure.FC) * 1e9, amplitudes, color="C0", label="envelope, one period a point")
    axis.plot(time * 1e9, plot["v(en)"], color="C1", lw=1, label="en")
    axis.plot(time * 1e9, plot["v(ready)"], color="C2", lw=1, label="ready")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def ampm_corners(runs, out):
    """AM-AM as the amplitude's distance in LSB from a line through zero and code 255, and AM-PM
    as the phase against code 255, at each corner."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        codes, amplitudes, phases = code_figures(runs / "ampm" / corner / "ampm.raw")
        left.plot(codes, 255 * np.array(amplitudes) / amplitudes[-1] - np.array(codes), "o-", ms=2.5, lw=1,
                  label=corner)
        right.plot(codes, np.array(phases) - phases[-1], "o-", ms=2.5, lw=1, label=corner)
    left.set_xlabel("code")
    left.set_ylabel("AM-AM error (LSB)")
    right.set_xlabel("code")
    right.set_ylabel("phase against code 255 (deg)")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def power(runs, out):
    """Load power and efficiency against code from the model at tt, with the transistors' 16 codes."""
    amplitudes, _, supply = model.code_table((runs / "model" / "tt" / "model" / "model.log").read_text())
    codes = np.arange(1, model.CODES)
    load = amplitudes[codes] ** 2 / (2 * model.LOAD)
    plot = measure.read_plot(runs / "agree" / "tt" / "stepped" / "ampm.raw", "transient")
    steps, measured, _ = measure.code_steps(plot, *blocks.STEPPED_TIMING)
    figure, left = plt.subplots(figsize=(6, 3.2), dpi=100)
    left.plot(codes, 10 * np.log10(load / 1e-3), color="C0", lw=1.2, label="model, load power")
    left.plot(steps, [measure.dbm(value, model.LOAD) for value in measured], "o", color="C0", ms=3,
              label="transistors (agree)")
    left.set_xlabel("code")
    left.set_ylabel("load power (dBm)", color="C0")
    left.set_ylim(-15, 14)
    right = left.twinx()
    right.plot(codes, 100 * load / supply[codes], color="C3", lw=1.2, label="model, efficiency")
    right.set_ylabel("efficiency (%)", color="C3")
    left.grid(alpha=0.3)
    handles = left.get_legend_handles_labels()[0] + right.get_legend_handles_labels()[0]
    left.legend(handles, [handle.get_label() for handle in handles], fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="spec folder of a sign-off run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    wakeup(args.runs / "tx" / "tt" / "tx.raw", args.out / "tx_wakeup.png")
    ampm_corners(args.runs, args.out / "ampm.png")
    power(args.runs, args.out / "power.png")


if __name__ == "__main__":
    main()
