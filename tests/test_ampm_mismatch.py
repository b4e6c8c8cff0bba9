import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch"
sys.path.insert(0, str(ROOT / "scripts"))
import ampm_mismatch  # noqa: E402


def test_samples_and_nominal_are_read_by_place():
    table = ampm_mismatch.read_values(CASES / "values.csv")
    assert table["ss_cold"]["ampm_spread_samples"] == pytest.approx(4.01)
    assert table["ss_cold sample 2"]["pout_samples"] == pytest.approx(9.80)


def test_failing_and_missing_samples_are_listed():
    rows, failed = ampm_mismatch.lines(ampm_mismatch.read_values(CASES / "values.csv"), 3)
    assert rows[2].startswith("| ss_cold |") and rows[2].endswith("| met |")
    assert rows[3].endswith("| met |")
    assert "AM-PM spread" in rows[4] and "pout at code 255" in rows[4] and "Plate duty" not in rows[4]
    assert rows[5].startswith("| sample 3 |") and rows[5].count("no figure") == 3
    assert failed == 2


@pytest.mark.parametrize("name, value, failing", [
    ("ampm_spread_samples", 6.1, True), ("ampm_spread_samples", 5.9, False),
    ("pout_samples", 9.9, True), ("pout_samples", 10.1, False)])
def test_limit_senses(name, value, failing):
    assert ampm_mismatch.fails(name, value) is failing


@pytest.mark.parametrize("case", ["garbled.csv", "absent.csv"])
def test_missing_or_garbled_values_fail(tmp_path, case):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "ampm_mismatch.py"), str(CASES / case), "--command", "x",
                           "--status", "0", "--record", str(tmp_path / "record.md")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "record.md").exists()
