"""Record of `make mismatch`: each sample's AM-PM spread, plate duty and power from the run's values.csv."""

import argparse
import csv
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from sarcap import blocks  # noqa: E402

# row of benches/mismatch.toml, column heading, limit and its sense
ROWS = {
    "ampm_spread_samples": ("AM-PM spread (deg)", 6.0, "max"),
    "plate_duty_samples": ("Plate duty error (points)", 2.0, "max"),
    "pout_samples": ("pout at code 255 (dBm)", 10.0, "min"),
}
# the same figures at the corner without mismatch, from the same run
NOMINAL = {"ampm_spread_nominal": "ampm_spread_samples", "plate_duty_nominal": "plate_duty_samples",
           "pout_nominal": "pout_samples"}


class RecordError(ValueError):
    pass


def read_values(path):
    """{where: {row: value}} from a values.csv that signoff wrote; a missing or garbled file raises RecordError."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: can't read it ({error.strerror})") from None
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise RecordError(f"{path}: no rows with the columns row, where and value")
    table = {}
    for row in rows:
        name = NOMINAL.get(row["row"], row["row"])
        if name not in ROWS:
            continue
        try:
            value = float(row["value"])
        except ValueError:
            raise RecordError(f"{path}: {row['row']} at {row['where']} is not a number ({row['value']!r})") from None
        table.setdefault(row["where"], {})[name] = value
    return table


def sample_number(where):
    """Sample number of a values.csv place such as 'ss_cold sample 3', or None for the corner itself."""
    match = re.search(r"sample[ _](\d+)", where)
    return int(match.group(1)) if match else None


def fails(name, value):
    _, limit, sense = ROWS[name]
    return value > limit if sense == "max" else value < limit


def lines(table, samples):
    """The record's table: the corner without mismatch, then each sample, a missing figure counting as a failure."""
    out = ["| Run | " + " | ".join(heading for heading, _, _ in ROWS.values()) + " | Result |",
           "|---|" + "---|" * (len(ROWS) + 1)]
    nominal = [where for where in table if sample_number(where) is None]
    places = [(where, where, False) for where in nominal]
    numbered = {sample_number(where): where for where in table if sample_number(where) is not None}
    places += [(f"sample {number}", numbered.get(number), True) for number in range(1, samples + 1)]
    failed = 0
    for label, where, is_sample in places:
        values = table.get(where, {})
        cells, bad = [], []
        for name in ROWS:
            if name in values:
                cells.append(f"{values[name]:.3f}")
                if fails(name, values[name]):
                    bad.append(ROWS[name][0].split(" (")[0])
            else:
                cells.append("no figure")
                bad.append("no " + ROWS[name][0].split(" (")[0])
        if is_sample and bad:
            failed += 1
        out.append(f"| {label} | " + " | ".join(cells) + f" | {'fails: ' + ', '.join(bad) if bad else 'met'} |")
    return out, failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--status", type=int, required=True, help="its exit status")
    parser.add_argument("--samples", type=int, default=5)
    parser.add_argument("--seconds", type=float, help="its wall time")
    parser.add_argument("--commit", help="the commit it ran on (default: the checkout's)")
    parser.add_argument("--changed", help="files changed outside doc/ when it started (default: the checkout's now)")
    parser.add_argument("--record", required=True)
    args = parser.parse_args()

    try:
        table = read_values(args.values)
    except RecordError as error:
        sys.exit(f"ampm_mismatch: {error}")
    rows, failed = lines(table, args.samples)

    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                           text=True).stdout.strip()
    # documents do not change what is simulated
    changed = args.changed.strip() if args.changed is not None else subprocess.run(
        ["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"], capture_output=True, text=True).stdout.strip()
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    tree = f"commit {commit}" + (" with uncommitted changes outside doc/" if changed else "")
    took = f" in {args.seconds / 60:.1f} minutes" if args.seconds else ""
    text = [
        "# AM-PM under mismatch",
        "",
        f"The ampm bench (16 codes, {blocks.STEPPED_TIMING[1]} carrier periods each) at ss_cold, once without mismatch "
        f"and over {args.samples} fixed-seed mismatch samples, on the extracted core. CI runs the same deck with the "
        "first 3 of these samples (row ampm_mismatch), and this record adds the others.",
        "",
        f"Run by `make mismatch` ({args.command}) on {tree}, {date}{took}. signoff exited with {args.status}, "
        f"and {failed} of {args.samples} samples failed a limit or gave no figure.",
        "",
        *rows,
        "",
        "Limits: AM-PM spread at most 6 degrees, plate duty within 2 points of 50%, pout at least 10 dBm.",
    ]
    Path(args.record).write_text("\n".join(text) + "\n")
    print("\n".join(rows))


if __name__ == "__main__":
    main()
