import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sarcap import blocks, ladder, measure, model

CASES = Path(__file__).parent / "cases"
UNIT = ladder.mim(ladder.UNIT_SIDE, ladder.UNIT_SIDE)


def ideal_parameters(**changes):
    """An array with exact C-2C weights, no parasitics and lossless finals."""
    parameters = {"vdd": 1.8, "fc": model.FC, "cu": [2 * UNIT] * 15, "cb": [UNIT] * 4, "ct": UNIT,
                  "cs": [2 * UNIT] * 3, "cn": [0.0] * 3, "ctop": 0.0, "cplate": [0.0] * 20,
                  "rn": 0.0, "rp": 0.0, "cnode": 2 * UNIT, "duty0": 0.5, "rise_edge": edge(1e-15),
                  "fall_edge": edge(1e-15), "trunk": 0.0, "pclock": 0.0, "pclock_full": 0.0, "pcell": 0.0}
    parameters.update(model.network_parameters())
    parameters.update(changes)
    return parameters


def edge(ramp, delay=0.0):
    """Edge table of a plate driven by a constant current, `ramp` from 10 to 90%."""
    return [delay + ramp / 0.8 * level for level in blocks.EDGE_LEVELS]


@pytest.fixture(scope="module")
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH, so the model tests can't run")


# netlist reading

def test_array_parameters_read_units_segment_and_parasitics():
    array = model.array_parameters((CASES / "core_small.spice").read_text())
    assert array["cu"][0] == pytest.approx(2 * UNIT + 3e-15)
    assert array["cu"][1:] == pytest.approx([2 * UNIT] * 14)
    assert array["cb"] == pytest.approx([UNIT] * 4)
    assert array["ct"] == pytest.approx(UNIT)
    assert array["cs"][2] == pytest.approx(2 * UNIT + ladder.mim(2, 2))
    assert array["cn"][1] == pytest.approx(10e-15 + ladder.resistor_end(100))
    assert array["cn"][2] == pytest.approx(1e-15 + ladder.resistor_end(100))
    assert array["ctop"] == pytest.approx(40e-15)
    assert array["cplate"][0] == pytest.approx(150e-15 + 1e-15 + 5e-15)


def test_array_parameters_follow_the_capacitor_corner():
    text = (CASES / "core_small.spice").read_text()
    assert model.array_parameters(text, "high")["cb"][0] > model.array_parameters(text, "typ")["cb"][0]


def test_array_parameters_refuse_a_netlist_without_series_resistors():
    text = "\n".join(line for line in (CASES / "core_small.spice").read_text().splitlines()
                     if "res_high_po" not in line)
    with pytest.raises(model.ModelError, match="resistor"):
        model.array_parameters(text)


def test_array_parameters_read_the_couplings_between_plates():
    text = (CASES / "core_small.spice").read_text().replace(".ends", "C7 p0 p7 28f\nC8 p7 p0 2f\n.ends")
    array = model.array_parameters(text)
    assert array["cpp"][7] == pytest.approx(30e-15)
    assert array["cpp"][7 * model.PLATES] == pytest.approx(30e-15)
    assert array["cpp"][0] == 0.0
    assert array["cplate"][7] == pytest.approx(30e-15)


@pytest.mark.parametrize("line", ["C7 p0 p7", "C7 p0 p7 28q", "X99 rf p0 sky130_fd_pr__cap_mim_m3_1 l=7.75"])
def test_array_parameters_refuse_a_garbled_line(line):
    text = (CASES / "core_small.spice").read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(model.ModelError, match="unreadable"):
        model.array_parameters(text)


def test_array_parameters_refuse_a_netlist_without_a_core():
    with pytest.raises(model.ModelError, match="no core"):
        model.array_parameters(".subckt other a b\n.ends\n")


def test_network_parameters_read_the_bench_fixture():
    network = model.network_parameters()
    assert network["lm"] == pytest.approx(4.35e-9)
    assert network["cm"] == pytest.approx(3.48e-12)
    assert network["q"] == 15


# the model in Icarus

def test_ideal_array_is_linear_in_the_code(icarus, tmp_path):
    amplitudes, _, _ = model.code_table(model.run(ideal_parameters(), tmp_path))
    assert amplitudes[0] == 0.0
    assert np.max(np.abs(model.inl_lsb(amplitudes))) < 1e-6


def test_crossed_series_capacitors_bend_the_transfer(icarus, tmp_path):
    crossed = ideal_parameters(cs=[2 * UNIT, 1.6 * UNIT, 2 * UNIT])
    amplitudes, _, _ = model.code_table(model.run(crossed, tmp_path))
    assert np.max(np.abs(model.inl_lsb(amplitudes))) > 0.2


def test_full_code_power_of_the_ideal_array_matches_the_equations(icarus, tmp_path):
    parameters = ideal_parameters()
    output = model.run(parameters, tmp_path)
    amplitudes, _, supply = model.code_table(output)
    power, efficiency = model.ideal_scpa(1.8, model.top_capacitance(output), model.network_parameters())
    assert amplitudes[255] ** 2 / (2 * model.LOAD) == pytest.approx(power * (255 / 256) ** 2, rel=1e-3)
    # doubled supply gives four times the power
    doubled, _ = model.ideal_scpa(3.6, model.top_capacitance(output), model.network_parameters())
    assert doubled == pytest.approx(4 * power)


def test_model_refuses_an_unknown_parameter(icarus, tmp_path):
    with pytest.raises(model.ModelError):
        model.run(ideal_parameters(gain=2.0), tmp_path)


def phase_at(parameters, workdir, code, mask=0b1111):
    output = model.run(parameters, workdir, plusargs=[f"+terms={mask}"])
    return model.code_table(output)[1][code], model.plate0_table(output)[code]


def test_held_cells_turn_the_phase_as_the_formula_gives(icarus, tmp_path):
    # term 3 alone, network resonant: rf leads when few cells switch
    parameters = ideal_parameters(rn=20.0, rp=60.0)
    low, _ = phase_at(parameters, tmp_path, 16, 0b0100)
    full, _ = phase_at(parameters, tmp_path, 255, 0b0100)
    expected = (model.held_cells_turn_deg(2 * UNIT, 20.0, 1) - model.held_cells_turn_deg(2 * UNIT, 20.0, 255 / 16))
    assert expected > 1.0
    assert low - full == pytest.approx(expected, rel=0.1)


def test_held_cell_formula_at_a_known_point():
    assert model.held_cells_turn_deg(250e-15, 20.0, 4, 915e6) == pytest.approx(1.2353, abs=1e-3)
    assert model.held_cells_turn_deg(250e-15, 20.0, 16) == 0.0
    with pytest.raises(ValueError):
        model.held_cells_turn_deg(250e-15, 20.0, 17)


def test_coupling_loads_a_plate_only_while_its_neighbour_is_held(icarus, tmp_path):
    coupling = 100e-15
    cpp = [0.0] * model.PLATES ** 2
    cpp[1] = cpp[model.PLATES] = coupling
    cplate = [coupling, coupling] + [0.0] * 18
    parameters = ideal_parameters(cpp=cpp, cplate=cplate, cnode=2 * UNIT + coupling,
                                  rise_edge=edge(80e-12, 200e-12), fall_edge=edge(60e-12, 210e-12))
    # term 2 alone: p0's edges come earlier once p1 switches too (code 32)
    _, alone = phase_at(parameters, tmp_path, 16, 0b0010)
    _, paired = phase_at(parameters, tmp_path, 32, 0b0010)
    share0 = 2 * UNIT / model.top_capacitance(model.run(parameters, tmp_path))
    load0 = 2 * UNIT + coupling - 2 * UNIT * share0
    expected = 180 * model.FC * coupling * (80e-12 + 60e-12) / (1.6 * load0)
    assert paired - alone == pytest.approx(expected, rel=1e-3)
    # without term 2 the coupling stays a fixed load
    _, alone = phase_at(parameters, tmp_path, 16, 0)
    _, paired = phase_at(parameters, tmp_path, 32, 0)
    assert paired == pytest.approx(alone, abs=1e-9)


def test_term_shares_of_an_array_with_only_held_resistance(icarus, tmp_path):
    # the model bench adds the array's capacitance to the parameters, which the model must not read
    shares = model.term_shares(dict(ideal_parameters(rn=20.0, rp=20.0), capacitance=4e-12), tmp_path)
    assert set(shares) == set(model.TERMS)
    assert shares["held"][16] == pytest.approx(model.held_cells_turn_deg(2 * UNIT, 20.0, 1)
                                               - model.held_cells_turn_deg(2 * UNIT, 20.0, 255 / 16), rel=0.15)
    assert abs(shares["coupling"]).max() < 1e-9
    assert abs(shares["unit"]).max() < 0.01
    assert shares["held"][255] == 0.0


def test_plate0_table_refuses_a_short_run():
    with pytest.raises(model.ModelError, match="plate 0"):
        model.plate0_table("plate0 0 1.0\n")


def test_stepped_deck_saves_the_top_plate():
    deck = blocks.stepped_deck()
    assert "tseg={6/fc}" in deck
    assert sum(line.startswith(("save", "write")) and " v(rf) " in line for line in deck.splitlines()) == 2


def test_step_phasors_of_known_sinusoids():
    fc = model.FC
    time = np.arange(0, 120 / fc, 1 / (64 * fc))
    lo = np.cos(2 * np.pi * fc * time)
    steps = np.minimum((time * fc - 20.25) // 6, 15).clip(0)
    node = (1 + steps) * np.cos(2 * np.pi * fc * time - np.radians(10 + steps))
    plot = {"time": time, "v(srcp)": lo / 2, "v(srcn)": -lo / 2, "v(rf)": node}
    values = measure.step_phasors(plot, "v(rf)", *blocks.STEPPED_TIMING)
    assert np.abs(values) == pytest.approx(np.arange(1, 17), rel=1e-3)
    assert np.degrees(np.angle(values)) == pytest.approx(-10 - np.arange(16), abs=0.01)


def test_code_table_refuses_a_short_run():
    with pytest.raises(model.ModelError, match="255|256"):
        model.code_table("code 0 0 0 0\ncode 1 1 0 0\n")


# figures

def test_inl_of_a_bowed_curve():
    codes = np.arange(256)
    bow = 0.5 * np.sin(np.pi * codes / 255)
    assert np.max(np.abs(model.inl_lsb(codes + bow))) == pytest.approx(0.5, rel=1e-3)


def test_inl_refuses_a_falling_or_broken_curve():
    with pytest.raises(ValueError):
        model.inl_lsb(np.arange(256)[::-1])
    with pytest.raises(ValueError):
        model.inl_lsb([0.0, math.nan, 2.0])


def test_evm_of_a_linear_transmitter_is_quantisation_only():
    amplitudes = np.arange(256) / 255
    assert model.evm_16qam_pct(amplitudes, np.zeros(256)) < 0.3
    # a constant phase and a constant gain are taken out
    assert model.evm_16qam_pct(2 * amplitudes, np.full(256, 40.0)) < 0.3


def test_evm_catches_phase_that_moves_with_the_code():
    amplitudes = np.arange(256) / 255
    phases = np.where(np.arange(256) > 200, 5.0, 0.0)
    assert 2.0 < model.evm_16qam_pct(amplitudes, phases) < 6.0


def test_evm_catches_a_compressed_outer_ring():
    amplitudes = np.arange(256) / 255
    amplitudes[255] *= 0.5
    assert model.evm_16qam_pct(amplitudes, np.zeros(256)) > 10


# the clock run's edge tables

def trapezoids(period, rise_delay, rise_time, fall_delay, fall_time, ring=0.0):
    """Leaf 0 and plate 0 over 12 periods: a sharp leaf and a plate with straight edges after it."""
    time = np.arange(0, 12 * period, period / 4000)
    phase = (time % period) / period
    leaf = np.where((phase >= 0.1) & (phase < 0.6), 1.8, 0.0)
    start, stop = 0.1 * period + rise_delay, 0.6 * period + fall_delay
    offset = time % period
    plate = np.clip((offset - start) / rise_time, 0, 1) - np.clip((offset - stop) / fall_time, 0, 1)
    plate = 1.8 * plate + ring * np.sin(2 * np.pi * offset / (0.02 * period)) * (offset > stop + fall_time)
    return time, leaf, plate


def test_edge_tables_of_straight_edges():
    period = 1 / model.FC
    time, leaf, plate = trapezoids(period, 200e-12, 100e-12, 220e-12, 80e-12)
    reference = (0.1 * period, 0.6 * period)
    rise, fall = blocks.edge_tables(time, plate, reference, 1.8, 2 * period, model.FC)
    levels = np.array(blocks.EDGE_LEVELS)
    assert np.array(rise) == pytest.approx(200e-12 + 100e-12 * levels, abs=0.3e-12)
    assert np.array(fall) == pytest.approx(220e-12 + 80e-12 * levels, abs=0.3e-12)


def test_edge_tables_refuse_a_plate_that_rings_through_a_level():
    period = 1 / model.FC
    time, leaf, plate = trapezoids(period, 200e-12, 100e-12, 220e-12, 80e-12, ring=0.2)
    with pytest.raises((blocks.BlockRunError, ValueError)):
        blocks.edge_tables(time, plate, (0.1 * period, 0.6 * period), 1.8, 2 * period, model.FC)
