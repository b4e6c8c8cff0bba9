"""Datasheet plots from a sign-off run folder: tx wake-up envelope, and amplitude and phase against code."""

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
from sarcap import measure  # noqa: E402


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


def ampm(raw, out):
    codes, amplitudes, phases = code_figures(raw)
    figure, left = plt.subplots(figsize=(6, 3.2), dpi=100)
    left.plot(codes, amplitudes, "o-", color="C0", ms=3)
    left.set_xlabel("code")
    left.set_ylabel("load amplitude (V)", color="C0")
    right = left.twinx()
    right.plot(codes, np.array(phases) - phases[-1], "s-", color="C3", ms=3)
    right.set_ylabel("phase against code 255 (deg)", color="C3")
    left.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tx", type=Path, required=True, help="tx.raw of one run")
    parser.add_argument("--ampm", type=Path, required=True, help="ampm.raw of one run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    wakeup(args.tx, args.out / "tx_wakeup.png")
    ampm(args.ampm, args.out / "ampm.png")


if __name__ == "__main__":
    main()
