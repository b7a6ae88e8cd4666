# ----------------------------------------------------------------------------
# test_model.py : known answers of the behavioural model
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isocan import fixtures, model  # noqa: E402
from isocan.checks import MeasurementError  # noqa: E402
from isocan.model import LOUT, NODE_COUNT, OUT, S5, VREF, X, Y  # noqa: E402

OPEN = 1e-12        # S, a conductance that stands for an open
INDUCTOR = model.Inductor(3e-9, 8.5, 20e-15)
FLAT = model.Path(0.0, 0.0, 0.0)


def core(conductance, gate=None, aux=FLAT, follower=FLAT, input_path=FLAT, temperature=27.0, capacitance=None):
    """A block of the given entries, every node otherwise open, M5's gate at Y."""
    matrix = np.full((NODE_COUNT, NODE_COUNT), 0.0)
    np.fill_diagonal(matrix, OPEN)
    for (row, column), value in conductance.items():
        matrix[row, column] += value
    charges = np.zeros((NODE_COUNT, NODE_COUNT))
    for (row, column), value in (capacitance or {}).items():
        charges[row, column] += value
    if gate is None:
        gate = np.zeros(NODE_COUNT)
        gate[Y] = 1
    return model.Core(conductance=matrix, capacitance=charges, follower_gate=np.array(gate),
                      input_path=input_path, aux_path=aux, follower_path=follower, temperature=temperature)


def coupling(first, second, value):
    """Matrix entries of a two-terminal element between two nodes."""
    return {(first, first): value, (second, second): value, (first, second): -value, (second, first): -value}


def input_stage(gm_in, rf, ro):
    return {(X, X): 1 / rf, (X, Y): -1 / rf, (Y, X): gm_in - 1 / rf, (Y, Y): 1 / rf + 1 / ro}


def solve_driven(matrix, drive_node, value=1.0):
    """Node voltages with one node forced and the others' currents zero."""
    free = [node for node in range(NODE_COUNT) if node != drive_node]
    right = -matrix[np.ix_(free, [drive_node])][:, 0] * value
    voltages = np.zeros(NODE_COUNT, dtype=complex)
    voltages[drive_node] = value
    voltages[free] = np.linalg.solve(matrix[np.ix_(free, free)], right)
    return voltages


# ============================================================================
# Input stage and core gain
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
    # The follower drives S5, which reaches OUT through Cc. At 2 GHz, 1 pF is
    # 12.566 mS, so with g_S5 = 12.566 mS the share is j / (1 + j).
    gm_in, rf, ro, gm5, gm_aux, g_out = 30e-3, 800.0, 300.0, 10e-3, 40e-3, 15e-3
    frequency, cc = 2e9, 1e-12
    g_s5 = 2 * np.pi * frequency * cc
    conductance = input_stage(gm_in, rf, ro)
    conductance.update({(OUT, X): gm_aux, (OUT, OUT): g_out, (S5, Y): -gm5, (S5, S5): g_s5})
    block = core(conductance, capacitance=coupling(OUT, S5, cc))
    voltages = solve_driven(block.admittance(frequency), X)
    share = model.follower_share(g_s5, cc, frequency)
    assert share == pytest.approx(0.5 + 0.5j, rel=1e-12)
    y_out = g_out + g_s5 * (1 + 1j) / 2
    a1 = model.stage_gain(gm_in, rf, ro)
    assert voltages[OUT] == pytest.approx(model.core_gain(gm5, a1, gm_aux, y_out, share), rel=1e-6)


def test_large_coupling_passes_the_whole_follower_current():
    assert model.follower_share(7e-3, 1e-9, 4.5e9) == pytest.approx(1.0, abs=3e-4)
    assert model.core_gain(10e-3, -5.0, 40e-3, 18e-3) == pytest.approx(-90e-3 / 18e-3)


def test_named_parameters_read_back():
    gm_in, rf, ro = 25e-3, 750.0, 350.0
    conductance = input_stage(gm_in, rf, ro)
    conductance.update({(OUT, X): 40e-3, (OUT, LOUT): -1 / 450.0, (OUT, OUT): 1 / 450.0 + 12e-3,
                        (S5, S5): 10.5e-3})
    block = core(conductance, follower=model.Path(-9e-3, 0.0, 0.0), capacitance=coupling(OUT, S5, 2.5e-12))
    assert block.rf == pytest.approx(rf)
    assert block.gm_in == pytest.approx(gm_in)
    assert block.ro == pytest.approx(ro, rel=1e-6)
    assert block.gm_aux == pytest.approx(40e-3)
    assert block.gm5 == pytest.approx(9e-3)
    assert block.rl == pytest.approx(450.0, rel=1e-6)
    assert block.g_out == pytest.approx(12e-3, rel=1e-6)
    assert block.g_s5 == pytest.approx(10.5e-3, rel=1e-6)
    assert block.c_couple == pytest.approx(2.5e-12)


# ============================================================================
# Load and reference
# ============================================================================

def test_load_returns_through_the_reference():
    # 3.5 nH against 2.5 pF at vref resonates at 1 / (2 pi sqrt(8.75e-21)),
    # 1.7014 GHz, where OUT sees RL and Lout's 9.9 ohm alone: 1 / 59.9 ohm.
    inductor = model.Inductor(3.5e-9, 9.9, 0.0)
    frequency = 1 / (2 * np.pi * np.sqrt(3.5e-9 * 2.5e-12))
    block = core(coupling(OUT, LOUT, 1 / 50.0), capacitance={(VREF, VREF): 2.5e-12})
    (admittance,) = model.two_port(block, inductor, [frequency])
    assert admittance[1, 1] == pytest.approx(1 / 59.9, rel=1e-6)


def test_grounded_reference_leaves_lout_to_ground():
    inductor = model.Inductor(3.5e-9, 9.9, 0.0)
    block = core(coupling(OUT, LOUT, 1 / 50.0) | {(VREF, VREF): 1e6})
    (admittance,) = model.two_port(block, inductor, [4.5e9])
    expected = 1 / (50.0 + 9.9 + 2j * np.pi * 4.5e9 * 3.5e-9)
    assert admittance[1, 1] == pytest.approx(expected, rel=1e-5)


# ============================================================================
# Noise
# ============================================================================

def amplifier(gm_aux=1.0, **paths):
    """A transconductance from X to OUT large enough to bury the load's noise."""
    return core({(OUT, X): gm_aux, (OUT, OUT): 1e-3, (OUT, LOUT): -OPEN, (LOUT, OUT): -OPEN,
                 (X, Y): -OPEN, (Y, X): -OPEN, (Y, Y): OPEN, (VREF, VREF): 1.0}, **paths)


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


def test_channel_gamma_takes_out_the_resistors():
    four_kt = 4 * model.BOLTZMANN * model.kelvin(85.0)
    density = four_kt * (1.3 * 30e-3 + 1 / 775.0)
    assert model.channel_gamma(density, 85.0, 1 / 775.0, 30e-3) == pytest.approx(1.3, rel=1e-12)


def test_noise_below_the_resistors_own_fails():
    four_kt = 4 * model.BOLTZMANN * model.kelvin(27.0)
    with pytest.raises(MeasurementError):
        model.channel_gamma(0.5 * four_kt / 775.0, 27.0, 1 / 775.0, 30e-3)


def test_core_gammas_set_the_device_noise():
    block = amplifier()
    block.gamma_input, block.gamma_output = 0.0, 0.0
    quiet = model.noise_factor(block, INDUCTOR, 4.5e9)
    assert quiet == pytest.approx(model.noise_factor(block, INDUCTOR, 4.5e9, gamma=0.0), rel=1e-12)
    block.gamma_output = 1.3
    assert model.noise_factor(block, INDUCTOR, 4.5e9) > quiet


def test_follower_noise_lands_at_s5():
    # gamma 1.5 of gm5 = 6 mS puts 4kT x 9 mS at S5 alone, and none at OUT
    block = core({(S5, S5): 10e-3, (OUT, OUT): 10e-3, (X, Y): -OPEN, (OUT, LOUT): -OPEN},
                 follower=model.Path(-6e-3, 0.0, 0.0),
                 capacitance=coupling(OUT, S5, 1e-6), temperature=300 - model.KELVIN_OFFSET)
    block.gamma_follower = 1.5
    sources = model.noise_sources(block, model.Inductor(3.5e-9, 9.9, 0.0), 4.5e9)
    at_s5 = [density for vector, density in sources if vector[S5] == 1 and not np.any(np.delete(vector, S5))]
    assert at_s5 == [pytest.approx(4 * model.BOLTZMANN * 300 * 9e-3, rel=1e-12)]


# ============================================================================
# Fixtures
# ============================================================================

def test_lin_resistance_gives_q_of_15():
    assert model.LIN_Q == pytest.approx(15, rel=1e-6)
    assert 2 * np.pi * 4.5e9 * fixtures.LIN / model.lin_resistance() == pytest.approx(15, rel=1e-6)


FIXTURE_DECK = """* source and load
.param lin_h    = 2.2n
.param rlin_ohm = {2 * 3.14159265 * 4.5e9 * lin_h / 20}

.subckt input_network s1 rfin
CDC    s1    s2    22p
LIN    s2    s3    {lin_h}
RLIN   s3    rfin  {rlin_ohm}
CPAD   rfin  0     150f   ; pad and ESD
.ends input_network

.subckt mixer_load rfout
CCM    rfout m1  4.7p
RMIX   m1    0   1.5k
CMIX   m1    0   330f
.ends mixer_load
"""


def test_fixture_values_read_back(tmp_path):
    path = tmp_path / "fixtures.sp"
    path.write_text(FIXTURE_DECK)
    elements = fixtures.read(path)
    assert elements[("input_network", "cdc")] == pytest.approx(22e-12)
    assert elements[("input_network", "lin")] == pytest.approx(2.2e-9)
    # 2 pi 4.5 GHz 2.2 nH / 20 = 3.1102 ohm
    assert elements[("input_network", "rlin")] == pytest.approx(3.1102, abs=1e-4)
    assert elements[("input_network", "cpad")] == pytest.approx(150e-15)
    assert elements[("mixer_load", "ccm")] == pytest.approx(4.7e-12)
    assert elements[("mixer_load", "rmix")] == pytest.approx(1500.0)
    assert elements[("mixer_load", "cmix")] == pytest.approx(330e-15)


@pytest.mark.parametrize("old, new", [
    ("CPAD   rfin  0     150f", "CPAD   rfin  0     l50f"),
    ("LIN    s2    s3    {lin_h}", "LIN    s2    s3    {lin_x}"),
    ("RMIX   m1    0   1.5k", "RMIX   m1    0   1.5k  tc=0.001"),
    (".ends mixer_load", ""),
    ("{2 * 3.14159265", "{__import__('os') * 3.14159265"),
])
def test_unread_fixture_line_fails(tmp_path, old, new):
    path = tmp_path / "fixtures.sp"
    path.write_text(FIXTURE_DECK.replace(old, new))
    with pytest.raises(MeasurementError):
        fixtures.read(path)


def test_missing_fixture_element_fails():
    with pytest.raises(MeasurementError):
        fixtures.element({("mixer_load", "rmix"): 1e3}, "mixer_load", "cmix")


def test_spice_numbers():
    assert fixtures.number("10p") == pytest.approx(10e-12)
    assert fixtures.number("1meg") == pytest.approx(1e6)
    assert fixtures.number("3.5nH") == pytest.approx(3.5e-9)
    assert fixtures.number("4.5e9") == pytest.approx(4.5e9)


# ============================================================================
# Nonlinearity
# ============================================================================

def test_emf_of_one_volt_is_available_power_of_3_98_dbm():
    # 1 V peak EMF puts 0.5 V peak on a matched 50 ohm load: 0.25 / 100 = 2.5 mW,
    # 3.9794 dBm. 0.2 V peak puts 0.1 V peak there: 0.01 / 100 = 0.1 mW, -10 dBm.
    assert model.emf_dbm(1.0) == pytest.approx(3.9794, abs=1e-4)
    assert model.emf_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)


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


def test_symmetric_form_averages_over_the_factors():
    path = model.Path(coefficients=[[0, 0, 3.0], [0, 2.0, 0], [5.0, 0, 0]])
    first, second = (1.0 + 1j, 2.0), (0.5, -1.0j)
    expected = 5.0 * first[0] * second[0] + 2.0 * (first[0] * second[1] + second[0] * first[1]) / 2 \
        + 3.0 * first[1] * second[1]
    assert model.symmetric_form(path, [first, second]) == pytest.approx(expected, rel=1e-12)


def test_symmetric_form_of_a_cube_is_the_cube():
    path = model.Path(coefficients=[[0, 0, 0, 0], [0, 0, 0, 0], [0, 4.0, 0, 0], [0, 0, 0, 0]])
    pair = (0.3, -0.2)
    assert model.symmetric_form(path, [pair, pair, pair]) == pytest.approx(4.0 * 0.3 ** 2 * -0.2, rel=1e-12)


def grid(count, low=-0.08, high=0.08):
    """Control and node offsets over a square grid about the operating point."""
    control, node = np.meshgrid(np.linspace(-0.08, 0.08, count), np.linspace(low, high, count))
    return control.ravel(), node.ravel()


def test_power_surface_recovers_polynomial():
    control, node = grid(17)
    current = (1e-3 + 40e-3 * control + 5e-3 * node + 50e-3 * control ** 2 + 9e-3 * control * node
               - 0.7e-3 * node ** 2 - 45e-3 * control ** 3 + 36e-3 * control ** 2 * node - 20e-3 * control * node ** 2
               + 4e-3 * node ** 3 + 0.2 * control ** 5)
    path = model.power_surface(control, node, current, order=5)
    expected = {(1, 0): 40e-3, (0, 1): 5e-3, (2, 0): 50e-3, (1, 1): 9e-3, (0, 2): -0.7e-3,
                (3, 0): -45e-3, (2, 1): 36e-3, (1, 2): -20e-3, (0, 3): 4e-3, (5, 0): 0.2}
    for (j, k), value in expected.items():
        assert path.coefficients[j, k] == pytest.approx(value, rel=1e-6, abs=1e-12)
    assert path.coefficients[0, 0] == 0
    assert (path.c1, path.c2, path.c3) == pytest.approx((40e-3, 50e-3, -45e-3), rel=1e-6)


def test_power_surface_on_one_side_of_the_node_fails():
    control, node = grid(9, low=0.01)
    with pytest.raises(MeasurementError):
        model.power_surface(control, node, control + node)


def test_power_surface_on_a_line_fails():
    control = np.linspace(-0.08, 0.08, 41)
    with pytest.raises(MeasurementError):
        model.power_surface(control, control, control ** 2)


def test_charge_surface_recovers_its_gradient():
    control, node = grid(5)
    # q = 150f u + 230f w - 85f u^2 + 13f u w + 33f w^2 + 120f u^3
    by_control = 150e-15 - 170e-15 * control + 13e-15 * node + 360e-15 * control ** 2
    by_node = 230e-15 + 13e-15 * control + 66e-15 * node
    charge = model.charge_surface(control, node, by_control, by_node, order=4)
    expected = {(1, 0): 150e-15, (0, 1): 230e-15, (2, 0): -85e-15, (1, 1): 13e-15, (0, 2): 33e-15, (3, 0): 120e-15}
    for (j, k), value in expected.items():
        assert charge.coefficients[j, k] == pytest.approx(value, rel=1e-6, abs=1e-22)


def test_square_law_in_the_node_gives_its_intercept():
    c1, c02 = 40e-3, 20e-3
    block = amplifier(gm_aux=c1, aux=model.Path(coefficients=[[0, 0, c02], [c1, 0, 0], [0, 0, 0]]))
    first, second = 2.0e9, 2.5e9
    tone_a, _ = model.transfer(block, INDUCTOR, first)
    tone_b, _ = model.transfer(block, INDUCTOR, second)
    wanted, _ = model.transfer(block, INDUCTOR, first + second)
    _, impedance = model.transfer(block, INDUCTOR, first + second)
    product = abs(impedance[OUT, OUT] * c02 * tone_a[OUT] * tone_b[OUT])
    expected = abs(wanted[OUT]) / product
    assert model.iip2_dbm(block, INDUCTOR, first, second) == pytest.approx(model.emf_dbm(expected), abs=1e-9)


def charge_intercept(q20, node, **charge):
    """Model IIP2 of a linear aux amplifier with one square charge term, and
    the intercept that the current j w q20 x_a x_b drawn at node gives."""
    c1 = 40e-3
    block = amplifier(gm_aux=c1, aux=model.Path(c1, 0.0, 0.0))
    block = model.Core(conductance=block.conductance, capacitance=block.capacitance, follower_gate=block.follower_gate,
                       input_path=FLAT, aux_path=block.aux_path, follower_path=FLAT,
                       **{name: model.Path(0.0, q20, 0.0) for name in charge})
    first, second = 2.0e9, 2.5e9
    tone_a, _ = model.transfer(block, INDUCTOR, first)
    tone_b, _ = model.transfer(block, INDUCTOR, second)
    wanted, impedance = model.transfer(block, INDUCTOR, first + second)
    current = 2j * np.pi * (first + second) * q20 * tone_a[X] * tone_b[X]
    expected = abs(wanted[OUT]) / abs(impedance[OUT, node] * current)
    return model.iip2_dbm(block, INDUCTOR, first, second), model.emf_dbm(expected)


def test_charge_product_grows_with_its_frequency():
    found, expected = charge_intercept(-80e-15, OUT, aux_charge=True)
    assert found == pytest.approx(expected, abs=1e-9)


def test_gate_charge_at_x_gives_its_intercept():
    # q = 60 fF/V x^2 at X draws j w 60f x_a x_b at the sum frequency, which
    # the network carries to OUT as a current drawn at X.
    found, expected = charge_intercept(60e-15, X, input_gate_charge=True)
    assert found == pytest.approx(expected, abs=1e-9)


def test_tenfold_square_term_lowers_iip3_by_20_db():
    # With no cube term, IM3 comes only from the square term acting twice.
    low = amplifier(gm_aux=40e-3, aux=model.Path(40e-3, 5e-3, 0.0))
    high = amplifier(gm_aux=40e-3, aux=model.Path(40e-3, 50e-3, 0.0))
    drop = model.iip3_dbm(low, INDUCTOR, 4.4e9, 4.5e9) - model.iip3_dbm(high, INDUCTOR, 4.4e9, 4.5e9)
    assert drop == pytest.approx(20.0, abs=1e-9)


def test_square_term_with_equal_tones_fails():
    block = amplifier(gm_aux=40e-3, aux=model.Path(40e-3, 5e-3, 0.0))
    with pytest.raises(MeasurementError):
        model.iip3_dbm(block, INDUCTOR, 4.5e9, 4.5e9)


def test_worse_product_is_the_lower_intercept():
    block = amplifier(gm_aux=40e-3, aux=model.Path(40e-3, 5e-3, -70e-3))
    both = (model.iip3_dbm(block, INDUCTOR, 4.4e9, 4.5e9), model.iip3_dbm(block, INDUCTOR, 4.5e9, 4.4e9))
    assert model.worse_iip3_dbm(block, INDUCTOR, 4.4e9, 4.5e9) == min(both)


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
    # the four-node block of the DC-coupled follower
    with pytest.raises(MeasurementError):
        model.Core(conductance=np.eye(4), capacitance=np.zeros((4, 4)), follower_gate=np.zeros(4),
                   input_path=FLAT, aux_path=FLAT, follower_path=FLAT)


def test_nan_in_matrix_fails():
    conductance = np.eye(NODE_COUNT)
    conductance[1, 2] = np.nan
    with pytest.raises(MeasurementError):
        model.Core(conductance=conductance, capacitance=np.zeros((NODE_COUNT, NODE_COUNT)),
                   follower_gate=np.zeros(NODE_COUNT), input_path=FLAT, aux_path=FLAT, follower_path=FLAT)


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
