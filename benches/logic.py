"""logic figures: the control block's Icarus testbench around the amplifier model."""

import os
import re
import subprocess
import sys
from pathlib import Path

# The testbench goes first, so that its timescale also covers the RTL, which has none
SOURCES = ["benches/logic_tb.sv", "rtl/sarcap_ctrl.sv", "model/sarcap_model.sv"]
FIGURES = ("failures", "unknown_outputs")

folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
folder.mkdir(parents=True, exist_ok=True)

for source in SOURCES:
    if not Path(source).is_file():
        sys.exit(f"logic: {source} is missing")

compiled = folder / "logic.vvp"
if subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(compiled), *SOURCES]).returncode:
    sys.exit("logic: iverilog failed")

run = subprocess.run(["vvp", "-n", compiled.name], cwd=folder, capture_output=True, text=True, timeout=600)
(folder / "logic.log").write_text(run.stdout + run.stderr)

# Every failed check, then the two figures, which must be the last lines
lines = run.stdout.splitlines()
for line in lines:
    if line.startswith("FAIL"):
        print(line)
ending = [re.fullmatch(rf"{name} = \d+", line) for name, line in zip(FIGURES, lines[-2:])]
if run.returncode or len(lines) < 2 or not all(ending):
    sys.exit(f"logic: the testbench did not end with its figures; see {folder / 'logic.log'}")
print("\n".join(lines[-2:]))
