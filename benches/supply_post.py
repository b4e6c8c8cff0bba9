"""supply figures from supply.raw: ampm's figures behind the package model, and the ripple of the rails inside it."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import ampm_post  # noqa: E402
from sarcap import measure  # noqa: E402

# timing of benches/supply.sp: longer steps than ampm's, because the package rings for tens of ns
TIMING = (37, 8, 4, 4)


def ripple(time, signal, start, stop):
    """Peak-to-peak of a waveform between two instants, the window's ends interpolated."""
    # the last measured window ends on the run's last point, give or take rounding
    slack = 1e-9 * (time[-1] - time[0])
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(values.max() - values.min())


def rail_ripples(plot, rail):
    """Peak-to-peak of a rail against vss inside the package over each step's measured periods, in V."""
    time = plot["time"]
    supply = plot[f"v({rail})"] - plot["v(vss)"]
    span = TIMING[3] / measure.FC
    starts = [ampm_post.window_start(step, TIMING) for step in range(ampm_post.CODES)]
    return [ripple(time, supply, start, start + span) for start in starts]


if __name__ == "__main__":
    raw = Path(os.environ.get("SIGNOFF_DIR", ".")) / "supply.raw"
    try:
        codes, amplitudes, phases = ampm_post.code_figures(raw, TIMING)
        duty, _, _ = ampm_post.plate_figures(raw, TIMING)
        plot = measure.read_plot(raw, "transient")
        ripples = {rail: rail_ripples(plot, rail) for rail in ("vddpa", "vdd")}
    except (measure.RawFileError, ValueError, KeyError) as error:
        sys.exit(f"supply_post: {error}")

    for step, (code, amplitude, phase) in enumerate(zip(codes, amplitudes, phases)):
        print(f"code {code}: {amplitude:.4f} V, {phase:.2f} deg, ripple vddpa {1e3 * ripples['vddpa'][step]:.1f} mV, "
              f"vdd {1e3 * ripples['vdd'][step]:.1f} mV", file=sys.stderr)
    for name, value in duty.items():
        print(f"plate {name} duty at code 255: {value:.2f} %", file=sys.stderr)

    print(f"spread_deg = {measure.spread_deg(phases):.3f}")
    print(f"pout_dbm = {measure.dbm(amplitudes[-1], ampm_post.LOAD):.3f}")
    print(f"duty_error_pct = {measure.worst([abs(value - 50) for value in duty.values()], 'max'):.3f}")
    print(f"vddpa_ripple_mv = {1e3 * measure.worst(ripples['vddpa'], 'max'):.2f}")
    print(f"vdd_ripple_mv = {1e3 * measure.worst(ripples['vdd'], 'max'):.2f}")
