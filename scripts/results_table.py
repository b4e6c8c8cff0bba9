"""Markdown tables from a sign-off run: every row's figure at each corner, and the wall time of each bench run."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

# Benches that are not a deck over the circuit, and what their figures come from
SOURCES = {"model": "model, from the extracted core", "agree": "model against the extracted core",
           "logic": "RTL and model (Icarus)", "flow": "OpenROAD flow"}


def limit(row):
    parts = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return " and ".join(part for part in parts if part) + (f" {row['unit']}" if row.get("unit") else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a sign-off run")
    parser.add_argument("--limits", type=Path, nargs="+", default=[Path("signoff/sarcap.limits.toml"), Path("signoff/sarcap.toml")])
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted/core_merged.spice"),
                        help="the core's merged extraction, to tell which benches simulated it")
    parser.add_argument("--times", action="store_true", help="print the run times of the benches in the run folder instead")
    args = parser.parse_args()
    if args.times:
        return times(args.values.parent)

    tables = [tomllib.loads(path.read_text()) for path in args.limits]
    rows = [row for table in tables for row in table.get("spec", [])]
    corners = [corner["name"] for table in tables for corner in table.get("corner", [])]
    found = {}
    for record in csv.DictReader(args.values.open()):
        where = record["where"]
        if " sample " in where:
            where = where.split(" sample ")[0] + " mismatch"
        found.setdefault(record["row"], {}).setdefault(where, []).append(float(record["value"]))
    if not found:
        sys.exit(f"{args.values}: no figures")

    labels = {where for figures in found.values() for where in figures}
    columns = sorted(labels, key=lambda label: (corners.index(label.split()[0]) if label.split()[0] in corners else len(corners), label))

    extracted, sources = core_block(args.extracted.read_text()), {}
    print("| Row | Limit | " + " | ".join(columns) + " | From |")
    print("|---|---|" + "---|" * len(columns) + "---|")
    for row in rows:
        figures = found.get(row["name"], {})
        cells = []
        for column in columns:
            values = figures.get(column, [])
            if not values:
                cells.append("")
            elif len(values) == 1:
                cells.append(f"{values[0]:.3g}")
            else:
                worst = max(values) if "max" in row else min(values)
                cells.append(f"{worst:.3g} (worst of {len(values)})")
        bench = row["figure"].split(".")[0]
        if figures and bench not in sources:
            sources[bench] = SOURCES.get(bench) or core_source(args.values.parent / bench, extracted)
        source = sources[bench] if figures else "not run"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        print(f"| {name} | {limit(row)} | " + " | ".join(cells) + f" | {source} |")


def core_block(text):
    found = re.search(r"^\.subckt core .*?^\.ends", text, re.M | re.S | re.I)
    return found.group(0) if found else None


def core_source(bench, extracted):
    """Which core a bench's runs simulated, read from the cells they were given, against the extraction's core."""
    # signoff labels every figure of this configuration as schematic, so the cells are read instead
    decks = sorted(bench.glob("*/cells.spice"))
    if not decks:
        sys.exit(f"{bench}: no cells.spice")
    blocks = {core_block(deck.read_text()) for deck in decks}
    if blocks == {None}:
        return "schematic, no core"
    if blocks == {extracted}:
        return "extracted core"
    return "schematic core"


def times(folder):
    """Each run's wall time, from its deck's creation to the last write of its log (post script included)."""
    print("| Bench | Run | Minutes |")
    print("|---|---|---|")
    total, runs = 0.0, 0
    starts = sorted(list(folder.glob("*/*/run.sp")) + list(folder.glob("*/*/command.log.cmd")))
    for deck in starts:
        logs = [path for path in deck.parent.rglob("*.log") if path.is_file()]
        if not logs:
            sys.exit(f"{deck.parent}: no log")
        minutes = (max(path.stat().st_mtime for path in logs) - deck.stat().st_mtime) / 60
        total, runs = total + minutes, runs + 1
        print(f"| {deck.parent.parent.name} | {deck.parent.name} | {minutes:.1f} |")
    if not runs:
        sys.exit(f"{folder}: no runs")
    # each run is one ngspice thread, so the sum of the runs' wall times is close to their CPU time
    print(f"| all | {runs} runs | {total:.1f} |")


if __name__ == "__main__":
    main()
