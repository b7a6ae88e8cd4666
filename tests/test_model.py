# ----------------------------------------------------------------------------
# test_model.py : known answers of the behavioural model
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isocan import model  # noqa: E402
from isocan.checks import MeasurementError  # noqa: E402
from isocan.model import LOUT, OUT, X, Y  # noqa: E402

OPEN = 1e-12        # S, a conductance that stands for an open
INDUCTOR = model.Inductor(3e-9, 8.5, 20e-15)
FLAT = model.Path(0.0, 0.0, 0.0)


def core(conductance, gate=(0, 1, 0, 0), aux=FLAT, follower=FLAT, input_path=FLAT, temperature=27.0):
    matrix = np.full((4, 4), 0.0)
    np.fill_diagonal(matrix, OPEN)
    for (row, column), value in conductance.items():
        matrix[row, column] += value
    return model.Core(conductance=matrix, capacitance=np.zeros((4, 4)), follower_gate=np.array(gate),
                      input_path=input_path, aux_path=aux, follower_path=follower, temperature=temperature)


def input_stage(gm_in, rf, ro):
    return {(X, X): 1 / rf, (X, Y): -1 / rf, (Y, X): gm_in - 1 / rf, (Y, Y): 1 / rf + 1 / ro}


def solve_driven(matrix, drive_node, value=1.0):
    """Node voltages with one node forced and the others' currents zero."""
    free = [node for node in range(4) if node != drive_node]
    right = -matrix[np.ix_(free, [drive_node])][:, 0] * value
    voltages = np.zeros(4, dtype=complex)
    voltages[drive_node] = value
    voltages[free] = np.linalg.solve(matrix[np.ix_(free, free)], right)
    return voltages


# ============================================================================
# Section 1
# ============================================================================

def test_stage_gain_and_input_resistance_match_nodal_solution():
    gm_in, rf, ro = 30e-3, 800.0, 300.0
    block = core(input_stage(gm_in, rf, ro))
    voltages = solve_driven(block.admittance(1e9), X)
    assert voltages[Y].real == pytest.approx(model.stage_gain(gm_in, rf, ro), rel=1e-6)
    current = (block.admittance(1e9) @ voltages)[X]
    assert 1 / current.real == pytest.approx(model.input_resistance(gm_in, rf, ro), rel=1e-6)


def test_rf_alone_into_a_grounded_output_is_rf():
    rf = 1000.0
    assert model.input_resistance(0.0, rf, 1e-9) == pytest.approx(rf, rel=1e-9)
    assert model.stage_gain(0.0, rf, 1e-9) == pytest.approx(0.0, abs=1e-9)


def test_large_gm_approaches_equation_4():
    gm_in, rf, ro = 2.0, 800.0, 300.0
    approximate = 1 / gm_in + rf / (gm_in * ro)
    assert model.input_resistance(gm_in, rf, ro) == pytest.approx(approximate, rel=2e-3)


def test_core_gain_matches_nodal_output():
    gm_in, rf, ro, gm5, gm_aux, y_out = 30e-3, 800.0, 300.0, 10e-3, 40e-3, 15e-3
    conductance = input_stage(gm_in, rf, ro)
    conductance.update({(OUT, X): gm_aux, (OUT, Y): -gm5, (OUT, OUT): y_out})
    block = core(conductance)
    voltages = solve_driven(block.admittance(1e9), X)
    a1 = model.stage_gain(gm_in, rf, ro)
    assert voltages[OUT].real == pytest.approx(model.core_gain(gm5, a1, gm_aux, y_out), rel=1e-6)


def test_named_parameters_read_back():
    gm_in, rf, ro = 25e-3, 750.0, 350.0
    conductance = input_stage(gm_in, rf, ro)
    conductance.update({(OUT, X): 40e-3, (OUT, LOUT): -1 / 450.0, (OUT, OUT): 1 / 450.0 + 12e-3})
    block = core(conductance, follower=model.Path(-9e-3, 0.0, 0.0))
    assert block.rf == pytest.approx(rf)
    assert block.gm_in == pytest.approx(gm_in)
    assert block.ro == pytest.approx(ro, rel=1e-6)
    assert block.gm_aux == pytest.approx(40e-3)
    assert block.gm5 == pytest.approx(9e-3)
    assert block.rl == pytest.approx(450.0, rel=1e-6)
    assert block.g_out == pytest.approx(12e-3, rel=1e-6)


# ============================================================================
# Noise
# ============================================================================

def amplifier(gm_aux=1.0, **paths):
    """A transconductance from X to OUT large enough to bury the load's noise."""
    return core({(OUT, X): gm_aux, (OUT, OUT): 1e-3, (OUT, LOUT): -OPEN, (LOUT, OUT): -OPEN,
                 (X, Y): -OPEN, (Y, X): -OPEN, (Y, Y): OPEN}, **paths)


# The load's noise, referred through a gain of about 60 dB, adds under 1e-4.

def test_noiseless_stage_has_noise_factor_of_lin_alone():
    block = amplifier(temperature=model.T0 - model.KELVIN_OFFSET)
    factor = model.noise_factor(block, INDUCTOR, 4.5e9, gamma=0.0)
    assert factor == pytest.approx(1 + model.lin_resistance() / model.Z0, rel=1e-4)


def test_lin_noise_scales_with_temperature():
    block = amplifier(temperature=85.0)
    factor = model.noise_factor(block, INDUCTOR, 4.5e9, gamma=0.0)
    expected = 1 + model.lin_resistance() / model.Z0 * model.kelvin(85.0) / model.T0
    assert factor == pytest.approx(expected, rel=1e-4)


def test_device_noise_raises_noise_factor():
    block = amplifier()
    assert model.noise_factor(block, INDUCTOR, 4.5e9) > model.noise_factor(block, INDUCTOR, 4.5e9, gamma=0.0)


def test_lin_resistance_gives_q_of_15():
    assert 2 * np.pi * 4.5e9 * model.LIN / model.lin_resistance() == pytest.approx(15)


# ============================================================================
# Nonlinearity
# ============================================================================

def test_emf_of_one_volt_is_available_power_of_3_98_dbm():
    assert model.emf_dbm(1.0) == pytest.approx(10 * np.log10(1 / 400 / 1e-3))


def test_power_series_recovers_polynomial():
    voltage = np.linspace(-0.08, 0.08, 41)
    current = 2e-3 + 40e-3 * voltage + 50e-3 * voltage ** 2 - 70e-3 * voltage ** 3
    path = model.power_series(voltage, current)
    assert (path.c1, path.c2, path.c3) == pytest.approx((40e-3, 50e-3, -70e-3), rel=1e-6)


def test_pure_square_law_gives_its_intercept():
    c1, c2 = 40e-3, 50e-3
    block = amplifier(gm_aux=c1, aux=model.Path(c1, c2, 0.0))
    first, second = 2.0e9, 2.5e9
    tone_a, _ = model.transfer(block, INDUCTOR, first)
    tone_b, _ = model.transfer(block, INDUCTOR, second)
    wanted, _ = model.transfer(block, INDUCTOR, first + second)
    expected = abs(c1 * wanted[X]) / abs(c2 * tone_a[X] * tone_b[X])
    assert model.iip2_dbm(block, INDUCTOR, first, second) == pytest.approx(model.emf_dbm(expected), abs=1e-9)


def test_tenfold_square_term_lowers_iip2_by_20_db():
    low = amplifier(gm_aux=40e-3, aux=model.Path(40e-3, 5e-3, 0.0))
    high = amplifier(gm_aux=40e-3, aux=model.Path(40e-3, 50e-3, 0.0))
    drop = model.iip2_dbm(low, INDUCTOR, 2.0e9, 2.5e9) - model.iip2_dbm(high, INDUCTOR, 2.0e9, 2.5e9)
    assert drop == pytest.approx(20.0, abs=1e-9)


def test_pure_cube_law_gives_its_intercept():
    c1, c3 = 40e-3, -70e-3
    block = amplifier(gm_aux=c1, aux=model.Path(c1, 0.0, c3))
    first, second = 4.5e9, 4.5e9
    tone, _ = model.transfer(block, INDUCTOR, first)
    expected = np.sqrt(4 / 3 * abs(c1 / c3)) / abs(tone[X])
    assert model.iip3_dbm(block, INDUCTOR, first, second) == pytest.approx(model.emf_dbm(expected), abs=1e-9)


def test_linear_paths_have_no_intercept():
    block = amplifier(gm_aux=40e-3, aux=model.Path(40e-3, 0.0, 0.0))
    with pytest.raises(MeasurementError):
        model.iip2_dbm(block, INDUCTOR, 2.0e9, 2.5e9)


# ============================================================================
# Wake-up
# ============================================================================

def test_settling_tau_of_an_exponential():
    time = np.linspace(0, 500e-9, 5001)
    value = 1 - 0.5 * np.exp(-time / 30e-9)
    assert model.settling_tau(time, value, 10e-9) == pytest.approx(30e-9, rel=1e-3)


def test_settled_error_extrapolates_the_exponential():
    time = np.linspace(0, 500e-9, 5001)
    value = 1 - 0.5 * np.exp(-time / 30e-9)
    error = model.settled_error(time, value, 0.0, 30e-9, 60e-9)
    assert error == pytest.approx(0.5 * np.exp(-2), rel=1e-3)


# ============================================================================
# Bad parameters
# ============================================================================

def test_wrong_matrix_shape_fails():
    with pytest.raises(MeasurementError):
        model.Core(conductance=np.zeros((3, 3)), capacitance=np.zeros((4, 4)), follower_gate=np.zeros(4),
                   input_path=FLAT, aux_path=FLAT, follower_path=FLAT)


def test_nan_in_matrix_fails():
    conductance = np.eye(4)
    conductance[1, 2] = np.nan
    with pytest.raises(MeasurementError):
        model.Core(conductance=conductance, capacitance=np.zeros((4, 4)), follower_gate=np.zeros(4),
                   input_path=FLAT, aux_path=FLAT, follower_path=FLAT)


def test_nan_path_coefficient_fails():
    with pytest.raises(MeasurementError):
        amplifier(aux=model.Path(1e-3, np.nan, 0.0))


def test_short_sweep_fails():
    with pytest.raises(MeasurementError):
        model.power_series([-0.01, 0.0, 0.01], [0.0, 0.0, 0.0])


def test_sweep_beside_the_operating_point_fails():
    voltage = np.linspace(0.01, 0.08, 20)
    with pytest.raises(MeasurementError):
        model.power_series(voltage, voltage)


def test_unsettled_step_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        model.settling_tau(time, np.full(101, 1.0), 0.0)
