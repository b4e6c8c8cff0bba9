"""tx figures from tx.raw: wake-up, full-code load power, supply power and efficiency."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from sarcap import measure  # noqa: E402

# two sclk periods, so the control block's activity averages out
MEASURED_CYCLES = 8
LOAD = 50.0

plot = measure.read_plot(Path(os.environ.get("SIGNOFF_DIR", ".")) / "tx.raw", "transient")
time = plot["time"]
load = plot["v(load)"]

# enable edge at the pin
en = plot["v(en)"]
half = 0.5 * plot["v(vdd)"][-1]
rising = np.nonzero((en[:-1] < half) & (en[1:] >= half))[0]
if rising.size == 0:
    sys.exit("tx_post: en never rises in tx.raw")
t_en = float(time[rising[0]])

# envelope from the enable edge to the end, whole periods only
cycles = int((time[-1] - t_en) * measure.FC)
starts, amplitudes = measure.envelope(time, load, t_en, cycles)
window = starts[-MEASURED_CYCLES]
final = abs(measure.fundamental(time, load, window, MEASURED_CYCLES))
settled = measure.settling_time(starts, amplitudes, final)
if settled > window:
    sys.exit(f"tx_post: the envelope settles at {settled * 1e9:.1f} ns, inside the measured window")

# supply power over the measured window
stop = window + MEASURED_CYCLES / measure.FC
supply = sum(measure.mean_between(time, -plot[f"i(v{rail})"] * plot[f"v({rail})"], window, stop)
             for rail in ("vdd", "vddpa"))
load_power = final ** 2 / (2 * LOAD)

print(f"wakeup_ns = {(settled - t_en) * 1e9:.3f}")
print(f"pout_dbm = {measure.dbm(final, LOAD):.3f}")
print(f"supply_mw = {supply * 1e3:.3f}")
print(f"efficiency_pct = {100 * load_power / supply:.3f}")
