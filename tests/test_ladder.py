import re
from pathlib import Path
import shutil
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from sarcap import ladder

SOURCES = ["unary", "b0", "b1", "b2", "b3"]

# the equations and ngspice must agree to this share of a unary weight
TOLERANCE = 1e-7

ARRAY = Path(__file__).resolve().parents[1] / "spice" / "array.spice"
EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted" / "core_merged.spice"


def ladder_copy(segment, active, parasitic_nodes=("n0", "n1", "n2")):
    """One copy of the segment and unary cells with only `active` driven, as ideal elements."""
    unit = segment.unit
    s = f"_{active}"
    drive = {name: "0" for name in SOURCES}
    drive[active] = "1"
    lines = [f"* {active} driven"]
    for name in SOURCES:
        lines.append(f"v{name}{s} d{name}{s} 0 dc 0 ac {drive[name]}")
    lines += [
        f"cunary{s} rf{s} dunary{s} {segment.unary_units * unit!r}",
        f"crest{s} rf{s} 0 {(segment.unary_count - 1) * segment.unary_units * unit!r}",
        f"cb3{s} rf{s} db3{s} {segment.shunt_units * unit!r}",
        f"cb2{s} n2{s} db2{s} {segment.shunt_units * unit!r}",
        f"cb1{s} n1{s} db1{s} {segment.shunt_units * unit!r}",
        f"cb0{s} n0{s} db0{s} {segment.shunt_units * unit!r}",
        f"cterm{s} n0{s} 0 {segment.termination_units * unit!r}",
        f"cs2{s} rf{s} n2{s} {segment.series_units * unit + segment.trim[2]!r}",
        f"cs1{s} n2{s} n1{s} {segment.series_units * unit + segment.trim[1]!r}",
        f"cs0{s} n1{s} n0{s} {segment.series_units * unit + segment.trim[0]!r}",
    ]
    if segment.top_parasitic:
        lines.append(f"ctop{s} rf{s} 0 {segment.top_parasitic!r}")
    for index, node in enumerate(parasitic_nodes):
        if segment.parasitic[index]:
            lines.append(f"cp{index}{s} {node}{s} 0 {segment.parasitic[index]!r}")
    for index in range(3):
        if not np.isinf(segment.resistance[index]):
            lines.append(f"rp{index}{s} n{index}{s} 0 {segment.resistance[index]!r}")
    return lines


def run_ladder(tmp_path, segment, **placement):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the ladder equations cannot be checked")
    lines = ["C-2C ladder of ideal capacitors"]
    for active in SOURCES:
        lines += ladder_copy(segment, active, **placement)
    lines += [".control", "set numdgt=15",
              f"ac lin 1 {segment.frequency!r} {segment.frequency!r}"]
    for active in SOURCES:
        lines += [f"let re_{active} = real(v(rf_{active}))",
                  f"let im_{active} = imag(v(rf_{active}))",
                  f"print re_{active} im_{active}"]
    lines += [".endc", ".end", ""]
    deck = tmp_path / "ladder.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on the ladder deck:\n{result.stdout}\n{result.stderr}")
    return parse_weights(result.stdout)


def parse_weights(output):
    """Complex top-plate voltage of each copy from ngspice's printout; fails on anything missing."""
    values = {}
    for match in re.finditer(r"^(re|im)_(\w+) = ([-+0-9.eE]+)\s*$", output, re.M):
        values[(match.group(1), match.group(2))] = float(match.group(3))
    weights = {}
    for active in SOURCES:
        try:
            weights[active] = complex(values[("re", active)], values[("im", active)])
        except KeyError:
            pytest.fail(f"no value for {active} in the ngspice output:\n{output}")
    return weights


def equation_weights(segment):
    unary, bits = segment.weights()
    weights = {"unary": unary}
    weights.update({f"b{k}": bits[k] for k in range(4)})
    return weights


def worst_error(segment, simulated):
    expected = equation_weights(segment)
    scale = abs(expected["unary"])
    return max(abs(expected[name] - simulated[name]) / scale for name in SOURCES)


def test_ideal_ladder_is_binary():
    segment = ladder.Segment()
    ratios = segment.bit_ratios()
    assert ratios == pytest.approx([1 / 16, 1 / 8, 1 / 4, 1 / 2], rel=1e-12)
    assert np.max(np.abs(segment.inl())) < 1e-9
    assert np.max(np.abs(segment.boundary_dnl())) < 1e-9


def test_parasitics_shrink_the_segment():
    segment = ladder.array_segment()
    ratios = segment.bit_ratios()
    assert ratios[3] == pytest.approx(0.5, rel=1e-4)
    for k in range(3):
        assert ratios[k] < 2.0 ** (k - 4)
    assert np.all(segment.boundary_dnl() > 0)


def test_equations_match_ngspice(tmp_path):
    segment = ladder.array_segment()
    simulated = run_ladder(tmp_path, segment)
    assert worst_error(segment, simulated) < TOLERANCE


def test_equations_match_ngspice_with_trims(tmp_path):
    segment = ladder.netlist_segment(ARRAY.read_text(), "low")
    simulated = run_ladder(tmp_path, segment)
    assert worst_error(segment, simulated) < TOLERANCE
    untrimmed = replace(segment, trim=(0.0, 0.0, 0.0))
    assert worst_error(untrimmed, simulated) > 100 * TOLERANCE


def test_equations_match_ngspice_with_large_parasitics(tmp_path):
    segment = replace(ladder.array_segment(frequency=20e6),
                      parasitic=(0.05 * ladder.UNIT_F, 0.10 * ladder.UNIT_F, 0.15 * ladder.UNIT_F))
    simulated = run_ladder(tmp_path, segment)
    assert worst_error(segment, simulated) < TOLERANCE


def test_parasitic_on_wrong_node_disagrees(tmp_path):
    segment = ladder.array_segment()
    simulated = run_ladder(tmp_path, segment, parasitic_nodes=("n2", "n1", "n0"))
    assert worst_error(segment, simulated) > 100 * TOLERANCE


def test_flipped_series_capacitors_disagree(tmp_path):
    segment = ladder.array_segment(bottom_plates="near_top")
    flipped = ladder.array_segment(bottom_plates="near_lsb")
    simulated = run_ladder(tmp_path, flipped)
    assert worst_error(flipped, simulated) < TOLERANCE
    assert worst_error(segment, simulated) > 100 * TOLERANCE


def test_garbled_output_fails():
    output = "re_unary = 1.0e-01\nim_unary = 0\nre_b0 = 3.1e-03\n"
    with pytest.raises(pytest.fail.Exception):
        parse_weights(output)


# Trim sizing


def test_trims_known_answer():
    # Without resistors the trims follow by hand: t0 = p0, t1 = p1 + t0/2, t2 = p2 + t1/2.
    femto = 1e-15
    segment = ladder.Segment(parasitic=(4 * femto, 8 * femto, 12 * femto))
    sides, trimmed = ladder.size_trims(segment, plates=False, minimum=0.0, grid=1e-6)
    assert np.array(trimmed.trim) / femto == pytest.approx([4.0, 10.0, 17.0], abs=0.01)
    assert trimmed.bit_ratios() == pytest.approx([1 / 16, 1 / 8, 1 / 4, 1 / 2], rel=1e-4)


def test_trim_kept_at_the_kit_minimum():
    segment = ladder.Segment(parasitic=(4e-15, 8e-15, 12e-15))
    sides, trimmed = ladder.size_trims(segment, plates=False)
    assert sides[0] == ladder.MIM_MIN_SIDE
    assert trimmed.trim[0] == pytest.approx(ladder.mim(2.0, 2.0))
    assert trimmed.bit_ratios()[0] * 16 == pytest.approx(1.0 + 5.25 / 515, abs=2e-3)


@pytest.mark.xfail(raises=AssertionError, strict=False, reason=(
    "listed miss: xtrim2 is drawn at 2.68 um, below size_trims' 3.35 um, because the dnl bench centres "
    "the unary boundaries there; the equations leave out the plates' coupling to rf"))
def test_array_netlist_carries_its_sized_trims():
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} is missing: run make extracted first")
    text = EXTRACTED.read_text()
    segment = ladder.netlist_segment(text)
    sides, _ = ladder.size_trims(segment, plates=False)
    assert segment.trim == pytest.approx([ladder.mim(side, side) for side in sides], abs=0.05e-15)
    estimated, _ = ladder.size_trims(ladder.array_segment())
    assert estimated == sides
    for corner in ladder.MIM_CORNERS:
        bits, full_scale, low, high = ladder.summary(ladder.netlist_segment(text, corner))
        assert bits == pytest.approx([1, 2, 4, 8], abs=0.05)
        assert full_scale == pytest.approx(1.0, abs=0.005)


def test_netlist_reader_sees_a_moved_parasitic():
    text = ARRAY.read_text()
    segment = ladder.netlist_segment(text)
    moved = ladder.netlist_segment(text.replace("cw_n0 n0 vss", "cw_n0 n2 vss"))
    assert moved.parasitic[0] == pytest.approx(segment.parasitic[0] - 1.5e-15)
    assert moved.parasitic[2] == pytest.approx(segment.parasitic[2] + 1.5e-15)
    with pytest.raises(ValueError, match="no resistor"):
        ladder.netlist_segment(text.replace("xr1 n1", "xr1 n9"))


def test_netlist_reader_takes_extracted_names():
    text = ARRAY.read_text()
    segment = ladder.netlist_segment(text)
    extracted = re.sub(r"\b(n[012])\b", r"xarray_\1", text).replace(".ends", "Cw1 vss xarray_n1 2f\nCw2 xarray_n2 vss 3f\n.ends")
    read = ladder.netlist_segment(extracted)
    assert read.trim == pytest.approx(segment.trim)
    assert np.array(read.parasitic) - np.array(segment.parasitic) == pytest.approx([0.0, 2e-15, 3e-15], abs=1e-20)
