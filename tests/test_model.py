import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sarcap import ladder, model

CASES = Path(__file__).parent / "cases"
UNIT = ladder.mim(ladder.UNIT_SIDE, ladder.UNIT_SIDE)


def ideal_parameters(**changes):
    """An array with exact C-2C weights, no parasitics and lossless finals."""
    parameters = {"vdd": 1.8, "fc": model.FC, "cu": [2 * UNIT] * 15, "cb": [UNIT] * 4, "ct": UNIT,
                  "cs": [2 * UNIT] * 3, "cn": [0.0] * 3, "ctop": 0.0, "cplate": [0.0] * 19,
                  "rn": 0.0, "rp": 0.0, "cnode": 2 * UNIT, "duty0": 0.5, "ramp_rise0": 1e-15,
                  "ramp_fall0": 1e-15, "delay_rise0": 0.0, "delay_fall0": 0.0, "trunk": 0.0,
                  "pclock": 0.0, "pclock_full": 0.0, "pcell": 0.0}
    parameters.update(model.network_parameters())
    parameters.update(changes)
    return parameters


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
