"""Copy of the core's netlist with every plate-to-plate capacitor moved to vss at both ends.

For a hand run of the agree bench (signoff sim ... -D netlist=COPY) that shows AM-PM without
the plates' coupling. Never used by CI.
"""

import argparse
import re
import sys
from pathlib import Path

PLATE = re.compile(r"^(?:xarray[_/.])?p([0-9]|1[0-9])$")


def move_couplings(text):
    """The netlist with each capacitor between two plates replaced by one from each plate to vss.
    Returns (text, count of capacitors moved)."""
    lines, moved, inside, found = [], 0, False, False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == "core"
            found = found or inside
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0].lower() == "c":
            if len(words) < 4:
                raise ValueError(f"unreadable capacitor {line.strip()!r}")
            if PLATE.match(words[1]) and PLATE.match(words[2]):
                rest = " ".join(words[3:])
                lines.append(f"{words[0]}_a {words[1]} vss {rest}")
                lines.append(f"{words[0]}_b {words[2]} vss {rest}")
                moved += 1
                continue
        lines.append(line)
    if not found:
        raise ValueError("the netlist holds no core subcircuit")
    return "\n".join(lines) + "\n", moved


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="the core's merged extraction")
    parser.add_argument("out")
    arguments = parser.parse_args()
    try:
        text, moved = move_couplings(Path(arguments.netlist).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"plate_couplings_to_vss: {error}")
    if moved == 0:
        sys.exit("plate_couplings_to_vss: no capacitor between two plates")
    Path(arguments.out).write_text(text)
    print(f"{arguments.out}: {moved} plate-to-plate capacitors moved to vss")


if __name__ == "__main__":
    main()
