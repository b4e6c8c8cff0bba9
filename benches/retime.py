"""retime: the shortest plate pulse while u0 and b0 toggle at every phase of the carrier, densely
around the trunk's rising edge where the retime bank samples.

A short probe run finds the trunk's rising edges and the buffers' delays. The sweep run then moves
one data edge a carrier period, u0 and b0 with opposite levels, so every offset gets a rising edge on
one line and a falling edge on the other. Near the trunk edge a bit may be taken one period early or
late, which leaves two pulses or none, and an absent pulse counts as whole. The far phases are clear
of the bank's sampling window, so each must give its pulse, or the run fails as one that tested nothing.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from sarcap import blocks, measure  # noqa: E402

DECK = ROOT / "benches" / "retime.sp"
PERIOD = 1 / measure.FC
STEP, SPAN, PHASES = 5e-12, 150e-12, 8
# While the bank's master is open its input loads the line, so a rising edge lands up to 21 ps later
# and a falling one earlier than the probe's delays put it (ss_cold). The dense steps run MARGIN past
# the span, and the run judges the offsets that the edges really had: each sense of edge, over both
# lines, must cover the span with no gap wider than GAP.
MARGIN, GAP = 25e-12, 1.5 * STEP
SETTLE = 15               # periods before the first swept edge
PROBE = 14                # periods of the probe run
# Before the sweep, and through the probe, the lines toggle every period from period TOGGLE[0] at
# TOGGLE[1] of it, so that the trunk loads, the bank and the receiver's bias see what the sweep does.
# With the lines held, the trunk edge came 5 ps later in the sweep than in the probe, and a buffer's
# delay differed by up to 6 ps.
TOGGLE = (3, 0.25)
EDGE = 100e-12            # source ramp ahead of the buffers
LINES = ("u0", "b0")
PLATES = {"u0": "v(xpa.xcore.p0)", "b0": "v(xpa.xcore.p15)"}
START_LEVEL = {"u0": False, "b0": True}

# a plate excursion above this share of vdd that never reaches half is a pulse of width 0
GLITCH = 0.1


class RetimeError(RuntimeError):
    pass


def offsets():
    """Data-edge offsets from the trunk's rising edge: 5 ps steps from MARGIN before -SPAN to MARGIN
    after +SPAN, then PHASES more spread over the rest of the period."""
    reach = round((SPAN + MARGIN) / STEP)
    dense = STEP * np.arange(-reach, reach + 1)
    rest = SPAN + (PERIOD - 2 * SPAN) * np.arange(1, PHASES + 1) / (PHASES + 1)
    return np.concatenate([dense, rest])


def far(offset):
    return offset > SPAN + MARGIN + STEP / 2


def sources(edges):
    """PWL source lines for u0 and b0, from each line's source edges as (start, rising)."""
    text = []
    for line in LINES:
        level = "{vdd}" if START_LEVEL[line] else "0"
        points = [f"0 {level}"]
        for start, rising in edges[line]:
            new = "{vdd}" if rising else "0"
            points.append(f"{start * 1e9:.5f}n {level} {(start + EDGE) * 1e9:.5f}n {new}")
            level = new
        text.append(f"v{line} {line}_src 0 pwl(" + "\n+ ".join(points) + ")")
    return "\n".join(text)


def run(folder, edges, stop, paths):
    text = DECK.read_text()
    if text.count(".tran") != 1:
        raise RetimeError("benches/retime.sp needs exactly one .tran line")
    text = text.replace(".tran", f".param tstop={stop:.6e}\n{sources(edges)}\n\n.tran", 1)
    folder.mkdir(parents=True, exist_ok=True)
    blocks.run_deck(blocks.write_deck(text, folder, "retime", paths), folder)


def rises_at(index, line):
    """Whether the line's edge number `index` rises: each line toggles from its START_LEVEL."""
    return (index % 2 == 0) != START_LEVEL[line]


def half(plot):
    return 0.5 * float(plot["v(vdd)"][-1])


def trunk_rises(plot, start, stop):
    return measure.crossings(plot["time"], plot["v(xpa.x3)"], half(plot), start, stop)[0]


def toggles(stop):
    """Source edges of u0 and b0 toggling every period from TOGGLE[0] until `stop`, an even number of
    them, so each line ends at its starting level."""
    periods = np.arange(TOGGLE[0], int(stop / PERIOD) + 1)
    instants = (periods + TOGGLE[1]) * PERIOD
    instants = instants[instants < stop]
    instants = instants[:instants.size - instants.size % 2]
    return {line: [(float(instant), rises_at(index, line)) for index, instant in enumerate(instants)]
            for line in LINES}


def probe(folder, paths):
    """Last trunk rising edge of the probe, and each line's buffer delay as {line: {rising: delay}}, the
    mean over the toggles of the last 6 periods."""
    edges = toggles((PROBE - 1) * PERIOD)
    run(folder, edges, PROBE * PERIOD, paths)
    plot = measure.read_plot(folder / "retime.raw", "transient")
    stop = (PROBE - 0.05) * PERIOD
    rises = trunk_rises(plot, (PROBE - 3.5) * PERIOD, stop)
    if rises.size < 3:
        raise RetimeError(f"probe: {rises.size} trunk rising edges in the last 3.5 periods")
    # At ss_cold the last periods of the probe still differ from the LO's by up to 2 ps; the sweep
    # checks the offsets that its edges really had.
    period = float(rises[-1] - rises[-2])
    if abs(period - PERIOD) > 5e-12:
        raise RetimeError(f"probe: the trunk's period is {period * 1e12:.2f} ps, not the LO's")
    delays = {}
    for line in LINES:
        up, down = measure.crossings(plot["time"], plot[f"v({line})"], half(plot), 0.0, stop)
        found = {True: [], False: []}
        for start, rising in edges[line]:
            if start < (PROBE - 7) * PERIOD:
                continue
            crossings = up if rising else down
            after = crossings[(crossings > start) & (crossings < start + PERIOD / 2)]
            if after.size != 1:
                raise RetimeError(f"probe: {line} crossed half {after.size} times after its source edge at "
                                  f"{start * 1e9:.3f} ns")
            found[rising].append(float(after[0]) - start)
        if not found[True] or not found[False]:
            raise RetimeError(f"probe: no {line} edge of each sense in the last periods")
        delays[line] = {rising: float(np.mean(values)) for rising, values in found.items()}
    return float(rises[-1]), delays


def plan(reference, delays):
    """Intended trunk edges, offsets and the source edges of the sweep, after the toggles that settle
    it. Edge i raises u0 and lowers b0 for even i, and the reverse for odd i."""
    wanted = offsets()
    first = reference + np.ceil((SETTLE * PERIOD - reference) / PERIOD) * PERIOD
    trunk = first + PERIOD * np.arange(wanted.size)
    edges = toggles(trunk[0] + wanted[0] - 1.5 * PERIOD)
    for index, (edge, offset) in enumerate(zip(trunk, wanted)):
        for line in LINES:
            up = rises_at(index, line)
            edges[line].append((edge + offset - delays[line][up], up))
    return trunk, wanted, edges


def pulse_widths(time, plate, vdd, start, stop):
    """(rising instant, width) of every plate pulse that rises between start and stop; an excursion
    above GLITCH that stays under half of vdd has width 0."""
    end = float(time[-1]) - 1e-12
    rises = measure.crossings(time, plate, 0.5 * vdd, start, stop)[0]
    falls = measure.crossings(time, plate, 0.5 * vdd, start, end)[1]
    low_rises = measure.crossings(time, plate, GLITCH * vdd, start, stop)[0]
    low_falls = measure.crossings(time, plate, GLITCH * vdd, start, end)[1]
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


def edge_errors(trunk, wanted, measured_trunk, crossings, first_rising):
    """Each data edge's real offset from its trunk edge less the intended one, in s. `crossings` holds
    the line's (rises, falls); its edges must alternate from `first_rising`."""
    rises, falls = crossings
    count = wanted.size
    expected = ((count + 1) // 2, count // 2)
    if not first_rising:
        expected = expected[::-1]
    if (rises.size, falls.size) != expected:
        raise RetimeError(f"{rises.size} rising and {falls.size} falling data edges for {count} offsets")
    instants = np.empty(count)
    first = 0 if first_rising else 1
    instants[first::2] = rises
    instants[1 - first::2] = falls
    if np.any(np.diff(instants) <= 0):
        raise RetimeError("the data edges do not alternate")
    nearest = measured_trunk[np.argmin(np.abs(measured_trunk[None, :] - trunk[:, None]), axis=1)]
    if np.max(np.abs(nearest - trunk)) > PERIOD / 4:
        raise RetimeError("a trunk rising edge is missing from the sweep")
    return instants - nearest - wanted


def coverage_gap(values):
    """Widest stretch of [-SPAN, SPAN] without a real offset, its ends counted as covered only from
    outside the span."""
    values = np.sort(np.asarray(values, float))
    below, above = values[values < -SPAN], values[values > SPAN]
    if below.size == 0 or above.size == 0:
        return float("inf")
    inside = values[(values >= -SPAN) & (values <= SPAN)]
    points = np.concatenate([[below[-1]], inside, [above[0]]])
    return float(np.max(np.diff(points)))


def judge(path, trunk, wanted):
    return figures(measure.read_plot(path, "transient"), trunk, wanted)


def figures(plot, trunk, wanted):
    """Shortest pulse of each plate in % of a half period with the offset nearest before it, and the
    worst error of a data edge's offset. Fails where the real offsets of one sense of edge leave a gap
    wider than GAP in the span, and on a far phase without its pulse."""
    time = plot["time"]
    vdd = 2 * half(plot)
    start, stop = trunk[0] - PERIOD, trunk[-1] + 2.25 * PERIOD
    measured = trunk_rises(plot, start, stop)

    worst_error = 0.0
    real = {True: [], False: []}
    for line in LINES:
        crossings = measure.crossings(time, plot[f"v({line})"], 0.5 * vdd, start, stop)
        errors = edge_errors(trunk, wanted, measured, crossings, not START_LEVEL[line])
        worst_error = max(worst_error, float(np.max(np.abs(errors))))
        for index, offset in enumerate(wanted + errors):
            real[rises_at(index, line)].append(offset)
    for rising, values in real.items():
        gap = coverage_gap(values)
        if gap > GAP:
            raise RetimeError(f"the {'rising' if rising else 'falling'} data edges leave a gap of "
                              f"{gap * 1e12:.1f} ps in the span of +-{SPAN * 1e12:.0f} ps")

    shortest = {}
    for line in LINES:
        pulses = pulse_widths(time, plot[PLATES[line]], vdd, start, stop)
        if not pulses:
            raise RetimeError(f"{line}: no plate pulse in the whole sweep")
        for index, offset in enumerate(wanted):
            rose = rises_at(index, line)
            if far(offset) and rose:
                sample = trunk[index] + PERIOD
                if not any(sample + PERIOD / 4 <= rise < sample + 1.25 * PERIOD and width > 0
                           for rise, width in pulses):
                    raise RetimeError(f"{line}: no plate pulse for the data edge {offset * 1e12:+.0f} ps "
                                      f"from the trunk edge")
        rise, width = min(pulses, key=lambda pulse: pulse[1])
        before = np.nonzero(trunk + wanted < rise)[0]
        offset = wanted[before[-1]] if before.size else float("nan")
        shortest[line] = (100 * width / (PERIOD / 2), offset)
    return shortest, worst_error


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        paths = blocks.includes(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        reference, delays = probe(folder / "probe", paths)
        trunk, wanted, edges = plan(reference, delays)
        run(folder / "sweep", edges, trunk[-1] + 3 * PERIOD, paths)
        shortest, worst_error = judge(folder / "sweep" / "retime.raw", trunk, wanted)
    except (RetimeError, blocks.BlockRunError, measure.RawFileError, ValueError, KeyError) as error:
        sys.exit(f"retime: {error}")

    for line, delay in delays.items():
        print(f"{line} buffer delay: rise {delay[True] * 1e12:.1f} ps, fall {delay[False] * 1e12:.1f} ps",
              file=sys.stderr)
    print(f"data edges within {worst_error * 1e12:.1f} ps of their offsets", file=sys.stderr)
    for line, (share, offset) in shortest.items():
        print(f"plate of {line}: shortest pulse {share:.2f} % of a half period, after the data edge at "
              f"{offset * 1e12:+.0f} ps", file=sys.stderr)
    print(f"pulse_min_pct = {min(share for share, _ in shortest.values()):.2f}")


if __name__ == "__main__":
    main()
