"""dnl figures from dnl.raw: DNL at the unary boundaries and the LSB bit-weight errors, from static top-plate steps."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from sarcap import measure  # noqa: E402

# timing and code sequence of benches/dnl.sp
START, PERIOD = 5.5e-9, 1.8e-9
CODES = [1, 0, 2, 0, 4, 0, 8, 0, 16, 0, 255] + [code for k in range(15, 0, -1) for code in (16 * k - 1, 16 * k)]
UNARY, PLATES = 15, 19

# read windows: the level before a step ends at its source edge, because the gates' kick reaches rf
# ahead of the first plate edge; the level after it starts 0.5 ns past the last plate edge, clear of
# the settling tail.
BEFORE = 0.3e-9
AFTER = (0.5e-9, 0.8e-9)

# a full-scale step below this is a top plate that did not move, for example through a cell that
# never passed its data
LEAST_FULL_STEP = 0.05


def code_steps(path):
    """Top-plate step in V for every code change of the run, keyed (code before, code after)."""
    plot = measure.read_plot(path, "transient")
    time, rf = plot["time"], plot["v(rf)"]
    half = 0.5 * plot["v(vdd)"][-1]
    plates = [plot[f"v(xcore.p{index})"] for index in range(PLATES)]

    steps, previous = {}, 0
    for index, code in enumerate(CODES):
        edge = START + index * PERIOD
        edges = [np.concatenate(measure.crossings(time, plate, half, edge, edge + PERIOD)) for plate in plates]
        unary, segment = np.concatenate(edges[:UNARY]), np.concatenate(edges[UNARY:])
        if unary.size + segment.size == 0:
            sys.exit(f"dnl_post: no bottom plate moved after the source edge at {edge * 1e9:.2f} ns")
        last = max(np.max(unary, initial=0.0), np.max(segment, initial=0.0))
        if last + AFTER[1] > edge + PERIOD:
            sys.exit(f"dnl_post: the plates settle at {last * 1e9:.2f} ns, too late for the read "
                     f"before the next source edge at {(edge + PERIOD) * 1e9:.2f} ns")

        # Both levels are fitted with a line and carried to the segment's plate edges, where the
        # series nodes jump and their drift through the resistors changes rate. At a boundary the
        # unary plate rises about 0.18 ns before the segment's plates fall.
        instant = float(np.mean(segment if segment.size else unary))
        before = measure.line_at(time, rf, edge - BEFORE, edge, instant)
        after = measure.line_at(time, rf, last + AFTER[0], last + AFTER[1], instant)
        steps[(previous, code)] = after - before
        previous = code
    return steps


if __name__ == "__main__":
    steps = code_steps(Path(os.environ.get("SIGNOFF_DIR", ".")) / "dnl.raw")
    full = steps[(0, 255)]
    if abs(full) < LEAST_FULL_STEP:
        sys.exit(f"dnl_post: the full-scale step is {full * 1e3:.2f} mV, so rf did not follow the plates")
    boundaries = [steps[(16 * k - 1, 16 * k)] for k in range(1, 16)]
    bits = [steps[(0, 1 << k)] for k in range(5)]
    dnl = measure.weight_errors(boundaries, [1] * 15, full)
    bit_errors = measure.weight_errors(bits, [1 << k for k in range(5)], full)
    for k, value in enumerate(dnl, start=1):
        print(f"boundary {16 * k - 1} to {16 * k}: {value:+.4f} LSB", file=sys.stderr)
    for k, value in enumerate(bit_errors):
        print(f"code 0 to {1 << k}: {value:+.4f} LSB", file=sys.stderr)
    print(f"lsb_mv = {full / 255 * 1e3:.4f}")
    print(f"dnl_max_lsb = {measure.worst(np.abs(dnl), 'max'):.4f}")
    print(f"bit_error_lsb = {measure.worst(np.abs(bit_errors), 'max'):.4f}")
