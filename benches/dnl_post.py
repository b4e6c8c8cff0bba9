"""dnl figures from dnl.raw: DNL at the unary boundaries and the LSB bit-weight errors, from static top-plate steps from code 0."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from sarcap import measure  # noqa: E402

# timing and code sequence of benches/dnl.sp: the clock rises at START + i PERIOD and falls HIGH later
START, PERIOD, HIGH = 3.0e-9, 2.1e-9, 1.05e-9
CODES = [1, 2, 4, 8, 255] + [code for k in range(1, 16) for code in (16 * k - 1, 16 * k)]
UNARY, PLATES = 15, 19

# read windows: the level before a step ends at the clock's source edge, because the gates' kick
# reaches rf ahead of the first plate edge; the level after it starts 0.3 ns past the last plate edge,
# where rf has settled to within 0.01 LSB at ss_cold. The plates' fall in the low phase must settle as
# long before its read.
BEFORE = 0.2e-9
AFTER = (0.3e-9, 0.5e-9)

# a full-scale step below this is a top plate that did not move, for example through a latch that
# never passed its data
LEAST_FULL_STEP = 0.05


def code_steps(path):
    """Top-plate step in V from code 0 to each code of the run, keyed by code."""
    plot = measure.read_plot(path, "transient")
    time, rf = plot["time"], plot["v(rf)"]
    half = 0.5 * plot["v(vdd)"][-1]
    plates = [plot[f"v(xcore.p{index})"] for index in range(PLATES)]

    steps = {}
    for index, code in enumerate(CODES):
        edge = START + index * PERIOD
        rises = [measure.crossings(time, plate, half, edge, edge + HIGH)[0] for plate in plates]
        unary, segment = np.concatenate(rises[:UNARY]), np.concatenate(rises[UNARY:])
        if unary.size + segment.size == 0:
            sys.exit(f"dnl_post: no bottom plate rose after the clock edge at {edge * 1e9:.2f} ns")
        last = max(np.max(unary, initial=0.0), np.max(segment, initial=0.0))
        if last + AFTER[1] > edge + HIGH:
            sys.exit(f"dnl_post: the plates settle at {last * 1e9:.2f} ns, too late for the read "
                     f"before the clock falls at {(edge + HIGH) * 1e9:.2f} ns")
        if index:
            falls = np.concatenate([measure.crossings(time, plate, half, edge - PERIOD + HIGH, edge)[1]
                                    for plate in plates])
            if falls.size and np.max(falls) + AFTER[0] > edge - BEFORE:
                sys.exit(f"dnl_post: a plate falls at {np.max(falls) * 1e9:.2f} ns, too late for the read "
                         f"before the clock edge at {edge * 1e9:.2f} ns")

        # Both levels are fitted with a line and carried to the segment's plate edges, where the
        # series nodes jump and their drift through the resistors changes rate.
        instant = float(np.mean(segment if segment.size else unary))
        before = measure.line_at(time, rf, edge - BEFORE, edge, instant)
        after = measure.line_at(time, rf, last + AFTER[0], last + AFTER[1], instant)
        steps[code] = after - before
    return steps


if __name__ == "__main__":
    steps = code_steps(Path(os.environ.get("SIGNOFF_DIR", ".")) / "dnl.raw")
    full = steps[255]
    if full < LEAST_FULL_STEP:
        sys.exit(f"dnl_post: the full-scale step is {full * 1e3:.2f} mV, so the top plate did not follow the code")
    boundaries = [steps[16 * k] - steps[16 * k - 1] for k in range(1, 16)]
    bits = [steps[1 << k] for k in range(5)]
    dnl = measure.weight_errors(boundaries, [1] * 15, full)
    bit_errors = measure.weight_errors(bits, [1 << k for k in range(5)], full)
    for k, value in enumerate(dnl, start=1):
        print(f"boundary {16 * k - 1} to {16 * k}: {value:+.4f} LSB", file=sys.stderr)
    for k, value in enumerate(bit_errors):
        print(f"code 0 to {1 << k}: {value:+.4f} LSB", file=sys.stderr)
    print(f"lsb_mv = {full / 255 * 1e3:.4f}")
    print(f"dnl_max_lsb = {measure.worst(np.abs(dnl), 'max'):.4f}")
    print(f"bit_error_lsb = {measure.worst(np.abs(bit_errors), 'max'):.4f}")
