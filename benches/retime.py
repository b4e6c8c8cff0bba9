"""retime: the shortest plate pulse while u0 and b0 change at every phase of the carrier, densely
around the trunk's rising edge where the retime bank samples.

A short probe run finds the trunk's rising edges and the data buffers' delays, then the sweep run
places each data edge at its offset from a trunk edge. Each offset gets a rising edge and, one
period later, a falling edge at the same offset. Near the trunk edge the bank can miss both, and the
pulse is then absent, which counts as whole. The far phases are clear of the flop's setup window,
so each of them must give its pulse, or the bench fails as one that tested nothing.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from sarcap import blocks, measure  # noqa: E402

PERIOD = 1 / measure.FC
SETTLE = 30               # periods before the first swept edge
STEP, SPAN, PHASES = 5e-12, 150e-12, 8
# The buffers' delay in the sweep differs from the probe's by up to about 20 ps at ss_cold, so the
# dense steps run 25 ps past the span and the run checks the offsets that the edges really had.
MARGIN = 25e-12
# The trunk load on u0 moves the trunk edge by about 2 ps, so the real steps are 5 +- 2 ps.
JITTER = 2.5e-12
EDGE = 100e-12            # source ramp ahead of the buffers
PROBE_EDGES = (8, 12)     # periods of the probe's rising and falling data edge
PLATES = {"p0": "v(xpa.xcore.p0)", "b0": "v(xpa.xcore.p15)"}

# a plate excursion above this share of vddpa that never reaches half is a pulse of width 0
GLITCH = 0.1


class RetimeError(RuntimeError):
    pass


def offsets():
    """Data-edge offsets from the trunk's rising edge: 5 ps steps over 150 ps either side, then
    PHASES more spread over the rest of the period."""
    dense = np.arange(-SPAN - MARGIN, SPAN + MARGIN + STEP / 2, STEP)
    rest = SPAN + (PERIOD - 2 * SPAN) * np.arange(1, PHASES + 1) / (PHASES + 1)
    return np.concatenate([dense, rest])


def source(edges):
    """PWL source text for edges given as (start time, rising)."""
    points, level = ["0 0"], "0"
    for start, rising in edges:
        new = "{vdd}" if rising else "0"
        points.append(f"{start * 1e9:.5f}n {level} {(start + EDGE) * 1e9:.5f}n {new}")
        level = new
    return "vdata data_src 0 pwl(" + "\n+ ".join(points) + ")"


def run(folder, edges, stop, paths):
    text = (ROOT / "benches" / "retime.sp").read_text()
    text = text.replace(".tran", f".param tstop={stop:.6e}\n{source(edges)}\n\n.tran", 1)
    folder.mkdir(parents=True, exist_ok=True)
    blocks.run_deck(blocks.write_deck(text, folder, "retime", paths), folder)
    return measure.read_plot(folder / "retime.raw", "transient")


def trunk_rises(plot, start, stop):
    half = 0.5 * float(plot["v(vddpa)"][-1])
    return measure.crossings(plot["time"], plot["v(xpa.x3)"], half, start, stop)[0]


def data_crossings(plot, start, stop):
    """50% crossings of u0 and b0 as (rises, falls) each."""
    half = 0.5 * float(plot["v(vddpa)"][-1])
    return {name: measure.crossings(plot["time"], plot[f"v({name})"], half, start, stop) for name in ("u0", "b0")}


def probe(folder, paths):
    """Trunk rising edges of the settled clock (first instant and period) and each buffer's delay."""
    edges = [(PROBE_EDGES[0] * PERIOD, True), (PROBE_EDGES[1] * PERIOD, False)]
    plot = run(folder, edges, SETTLE * PERIOD, paths)
    rises = trunk_rises(plot, (SETTLE - 8) * PERIOD, SETTLE * PERIOD)
    if rises.size < 6:
        raise RetimeError(f"probe: {rises.size} trunk rising edges in the last 8 periods")
    period = float(np.mean(np.diff(rises)))
    if abs(period - PERIOD) > 1e-12:
        raise RetimeError(f"probe: the trunk's period is {period * 1e12:.2f} ps, not the LO's")
    delays = {}
    for name, (up, down) in data_crossings(plot, 0.0, SETTLE * PERIOD).items():
        if up.size != 1 or down.size != 1:
            raise RetimeError(f"probe: {name} crossed half {up.size} and {down.size} times, not once each way")
        delays[name] = (float(up[0]) - edges[0][0], float(down[0]) - edges[1][0])
    return float(rises[-1]), delays


def sweep_edges(last_rise, delays):
    """Source edges and intended offsets. Offset i rises at trunk edge SETTLE + 2i and falls at the next."""
    delay_up = np.mean([delay[0] for delay in delays.values()])
    delay_down = np.mean([delay[1] for delay in delays.values()])
    edges, intended = [], []
    for index, offset in enumerate(offsets()):
        edge = last_rise + (2 * index + 1) * PERIOD
        edges.append((edge + offset - delay_up, True))
        edges.append((edge + PERIOD + offset - delay_down, False))
        intended.append((edge, offset))
    return edges, intended


def pulse_widths(time, plate, vddpa, start, stop):
    """(rising instant, width) of every plate pulse between start and stop; an excursion that stays
    under half of vddpa has width 0."""
    end = float(time[-1]) - 1e-12
    rises = measure.crossings(time, plate, 0.5 * vddpa, start, stop)[0]
    falls = measure.crossings(time, plate, 0.5 * vddpa, start, end)[1]
    low_rises = measure.crossings(time, plate, GLITCH * vddpa, start, stop)[0]
    low_falls = measure.crossings(time, plate, GLITCH * vddpa, start, end)[1]
    pulses = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            raise RetimeError(f"a plate pulse rising at {rise * 1e9:.3f} ns does not end inside the run")
        pulses.append((float(rise), float(after[0] - rise)))
    for low_rise in low_rises:
        after = low_falls[low_falls > low_rise]
        if not np.any((rises >= low_rise) & (rises < (after[0] if after.size else end))):
            pulses.append((float(low_rise), 0.0))
    return sorted(pulses)


def figures(plot, intended):
    """Shortest pulse of each plate in % of a half period, with the intended offset it belongs to,
    after checking that the edges' real offsets cover the span in whole steps."""
    time = plot["time"]
    vddpa = float(plot["v(vddpa)"][-1])
    start, stop = intended[0][0] - PERIOD, intended[-1][0] + 2 * PERIOD
    rises = trunk_rises(plot, start - PERIOD, stop)
    crossings = data_crossings(plot, start - PERIOD, stop)

    actual = {}
    for name, (up, down) in crossings.items():
        if up.size != len(intended) or down.size != len(intended):
            raise RetimeError(f"{name} crossed half {up.size} and {down.size} times for {len(intended)} offsets")
        for instants, sense in ((up, "rising"), (down, "falling")):
            offsets = np.array([instant - rises[np.argmin(np.abs(rises - instant))] for instant in instants])
            inside = np.sort(offsets[np.abs(offsets) <= SPAN + STEP])
            gaps = np.diff(inside)
            if inside.size == 0 or inside[0] > -SPAN or inside[-1] < SPAN or np.max(gaps) > STEP + JITTER:
                raise RetimeError(f"{name}'s {sense} edges do not cover {SPAN * 1e12:.0f} ps either side of "
                                  f"the trunk edge in {STEP * 1e12:.0f} ps steps")
            actual[(name, sense)] = offsets

    shortest = {}
    for name, node in PLATES.items():
        pulses = pulse_widths(time, plot[node], vddpa, start, stop)
        shares = []
        for edge, offset in intended:
            found = [width for rise, width in pulses if edge <= rise < edge + 2 * PERIOD]
            if not found and offset > SPAN + MARGIN + STEP / 2:
                raise RetimeError(f"{name}: no pulse for the data edge {offset * 1e12:+.0f} ps from the trunk edge")
            shares += [(100 * width / (PERIOD / 2), offset) for width in found]
        if not shares:
            raise RetimeError(f"{name}: no pulse in the whole sweep")
        shortest[name] = min(shares)
    return shortest, actual


if __name__ == "__main__":
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        paths = blocks.includes(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        last_rise, delays = probe(folder / "probe", paths)
        edges, intended = sweep_edges(last_rise, delays)
        plot = run(folder / "sweep", edges, intended[-1][0] + 2.5 * PERIOD, paths)
        shortest, actual = figures(plot, intended)
    except (RetimeError, blocks.BlockRunError, measure.RawFileError, ValueError, KeyError) as error:
        sys.exit(f"retime: {error}")

    for name, (up, down) in delays.items():
        print(f"{name} buffer delay: rise {up * 1e12:.1f} ps, fall {down * 1e12:.1f} ps", file=sys.stderr)
    for (name, sense), offsets in actual.items():
        print(f"{name} {sense} edges from {offsets.min() * 1e12:+.1f} to {offsets.max() * 1e12:+.1f} ps "
              f"of the trunk edge", file=sys.stderr)
    for name, (share, offset) in shortest.items():
        print(f"plate {name}: shortest pulse {share:.2f} % of a half period, data edge at {offset * 1e12:+.0f} ps",
              file=sys.stderr)
    print(f"pulse_min_pct = {min(share for share, _ in shortest.values()):.2f}")
