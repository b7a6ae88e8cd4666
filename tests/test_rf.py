# ----------------------------------------------------------------------------
# test_rf.py : gain, S-parameter and noise figure measurements
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest
import skrf

from isocan import MeasurementError, read_wrdata
from isocan.rf import (BOLTZMANN, T0, band_max, band_min, gain_at_db, gain_db,
                       gain_figures, gain_tilt_db, gamma_in, kelvin, mixer_impedance,
                       nf_db, noise_figures, reflection, s11_max_db, stability,
                       stability_min, stability_minima)

CASES = Path(__file__).parent / "cases"
RS = 50.0


def sweep(low, high, count):
    return np.linspace(low, high, count)


# ============================================================================
# Gain
# ============================================================================

def test_gain_counts_twice_the_output():
    emf = np.array([1.0, 0.2j, -3.0])
    assert gain_db(0.5 * emf, emf) == pytest.approx([0, 0, 0], abs=1e-12)
    assert gain_db(2.5 * emf, emf) == pytest.approx([20 * np.log10(5)] * 3)
    assert gain_db(-0.05j * emf, emf) == pytest.approx([-20] * 3)


def tilted(slope, below, above):
    """Gain of 12 dB at 4.5 GHz tilting by slope dB/GHz, flat outside the band."""
    frequency = sweep(1e9, 8e9, 71)
    gain = 12 + slope * (frequency - 4.5e9) / 1e9
    gain[frequency < 3e9] = below
    gain[frequency > 5.9e9] = above
    emf = np.full(frequency.size, 0.3 + 0.1j)
    return frequency, emf / 2 * 10 ** (gain / 20), emf


@pytest.mark.parametrize("slope", [+1, -1])
def test_gain_band_minimum_either_way(slope):
    # deeper dips outside the band
    minimum, centre = gain_figures(*tilted(slope, 0, 0))
    assert minimum == pytest.approx(10.6 if slope > 0 else 10.7, abs=1e-9)
    assert centre == pytest.approx(12, abs=1e-9)


@pytest.mark.parametrize("slope", [+1, -1])
def test_gain_tilt_either_way(slope):
    # 1 dB/GHz over 2.7 GHz of band, with a peak below it and a dip above it
    assert gain_tilt_db(*tilted(slope, 30, 0)) == pytest.approx(2.7, abs=1e-9)


def test_gain_tilt_of_flat_gain_is_zero():
    frequency = sweep(3e9, 6e9, 31)
    emf = np.ones(frequency.size, dtype=complex)
    assert gain_tilt_db(frequency, -3j * emf, emf) == pytest.approx(0, abs=1e-12)


def test_gain_tilt_band_not_covered():
    frequency = sweep(3.2e9, 6e9, 29)
    emf = np.ones(frequency.size, dtype=complex)
    with pytest.raises(MeasurementError, match="does not cover"):
        gain_tilt_db(frequency, 2 * emf, emf)


def test_gain_at_one_point():
    # 2 x 2.5 = 5, so 13.9794 dB; 2 x 0.05 = 0.1, so -20 dB whatever the phase
    frequency = np.array([2.4e9])
    assert gain_at_db(frequency, [2.5 + 0j], [1 + 0j], 2.4e9) == pytest.approx(13.9794, abs=1e-4)
    assert gain_at_db(frequency, [-0.05j], [1 + 0j], 2.4e9) == pytest.approx(-20, abs=1e-9)
    assert gain_at_db(frequency, [0.5j], [-2 + 0j], 2.4e9) == pytest.approx(-6.0206, abs=1e-4)


def test_gain_at_point_between_two():
    # 10 dB at 2.3 GHz and 14 dB at 2.5 GHz, halfway in dB at 2.4 GHz
    frequency = np.array([2.3e9, 2.5e9])
    emf = np.ones(2, dtype=complex)
    out = emf / 2 * 10 ** (np.array([10.0, 14.0]) / 20)
    assert gain_at_db(frequency, out, emf, 2.4e9) == pytest.approx(12, abs=1e-9)


def test_gain_at_faulty_inputs():
    with pytest.raises(MeasurementError, match="outside the sweep"):
        gain_at_db(np.array([2.5e9]), [1 + 0j], [1 + 0j], 2.4e9)
    with pytest.raises(MeasurementError, match="zero source"):
        gain_at_db(np.array([2.4e9]), [1 + 0j], [0j], 2.4e9)
    with pytest.raises(MeasurementError, match="NaN"):
        gain_at_db(np.array([2.4e9]), [np.nan + 0j], [1 + 0j], 2.4e9)
    with pytest.raises(MeasurementError, match="points against"):
        gain_at_db(np.array([2.4e9]), [1 + 0j, 1 + 0j], [1 + 0j], 2.4e9)


def test_gain_band_edge_between_points():
    # Points at 3.0 and 3.2 GHz only, so the 3.1 GHz edge is interpolated
    frequency = np.array([3.0e9, 3.2e9, 4.5e9, 5.9e9])
    gain = np.array([8.0, 10.0, 14.0, 14.0])
    assert band_min(frequency, gain, 3.1e9, 5.8e9) == pytest.approx(9.0)
    assert band_max(frequency, -gain, 3.1e9, 5.8e9) == pytest.approx(-9.0)


def test_gain_of_rc_sample():
    table = read_wrdata(CASES / "ac.dat")
    minimum, centre = gain_figures(table.scale, table["v(rfout)"], table["v(emf)"])

    def expected(frequency):
        return -10 * np.log10(1 + (2 * np.pi * frequency * 25e-12) ** 2)

    assert minimum == pytest.approx(expected(5.8e9), abs=2e-3)
    assert centre == pytest.approx(expected(4.5e9), abs=1e-3)


@pytest.mark.parametrize("frequency, message", [
    (sweep(3.2e9, 6e9, 29), "does not cover"),
    (sweep(3e9, 5.7e9, 28), "does not cover"),
    (sweep(4.6e9, 5.7e9, 12), "does not cover"),
    (sweep(6e9, 3e9, 31), "not strictly increasing"),
])
def test_gain_band_not_covered(frequency, message):
    emf = np.ones(frequency.size)
    with pytest.raises(MeasurementError, match=message):
        gain_figures(frequency, 2 * emf, emf)


def test_gain_faulty_inputs():
    frequency = sweep(3e9, 6e9, 31)
    emf = np.ones(frequency.size, dtype=complex)
    out = 2 * emf
    with pytest.raises(MeasurementError, match="empty band"):
        band_min(frequency, np.ones(frequency.size), 5e9, 5e9)
    with pytest.raises(MeasurementError, match="zero source"):
        gain_figures(frequency, out, np.where(frequency > 5e9, 0, emf))
    with pytest.raises(MeasurementError, match="zero magnitude"):
        gain_figures(frequency, np.where(frequency > 5e9, 0, out), emf)
    with pytest.raises(MeasurementError, match="NaN"):
        gain_figures(frequency, np.where(frequency > 5e9, np.nan, out), emf)
    with pytest.raises(MeasurementError, match="points against"):
        gain_figures(frequency, out[:-1], emf[:-1])
    with pytest.raises(MeasurementError, match="outside the sweep"):
        gain_figures(frequency, out, emf, centre=7e9)


# ============================================================================
# Reflection and input match
# ============================================================================

def test_reflection_of_known_impedances():
    assert reflection(50) == 0
    assert reflection(0) == -1
    assert reflection(100) == pytest.approx(1 / 3)
    assert reflection(25) == pytest.approx(-1 / 3)
    assert reflection(1e12) == pytest.approx(1)


def test_mixer_load_by_hand():
    # 1 kohm with 200 fF at 5.8 GHz: y = Y Z0 = 0.05 + j0.364425,
    # |Gamma|^2 = |1 - y|^2 / |1 + y|^2 = 1.035306 / 1.235306 = 0.838096
    impedance = mixer_impedance(np.array([0.0, 5.8e9]))
    assert impedance[0] == pytest.approx(1000)
    gamma = reflection(impedance)
    assert gamma[0] == pytest.approx(950 / 1050)
    assert 20 * np.log10(abs(gamma[1])) == pytest.approx(-0.76707, abs=1e-4)
    assert gamma[1].imag < 0


def test_gamma_in_reduces_to_s11():
    s11, s12, s21, s22 = 0.3 - 0.2j, 0.05j, -2.5 + 1j, 0.4 + 0.1j
    assert gamma_in(s11=s11, s12=s12, s21=s21, s22=s22, gamma_load=0) == s11
    assert gamma_in(s11=s11, s12=0, s21=s21, s22=s22, gamma_load=0.7j) == s11


def test_gamma_in_by_hand():
    # 0.2 + 0.1 * 2 * 0.4 / (1 - 0.5 * 0.4) = 0.2 + 0.08 / 0.8 = 0.3
    assert gamma_in(s11=0.2, s12=0.1, s21=2, s22=0.5, gamma_load=0.4) == pytest.approx(0.3)
    # Ports swapped: 0.5 + 2 * 0.1 * 0.4 / (1 - 0.2 * 0.4) = 0.5 + 0.08 / 0.92
    assert gamma_in(s11=0.5, s12=2, s21=0.1, s22=0.2, gamma_load=0.4) == pytest.approx(
        0.5 + 0.08 / 0.92)


def test_gamma_in_against_scikit_rf():
    frequency = skrf.Frequency.from_f([1e9, 4.5e9], unit="hz")
    s = np.array([[[0.3 - 0.2j, 0.05j], [-2.5 + 1j, 0.4 + 0.1j]]] * 2)
    load = np.array([0.6 - 0.3j, -0.2 + 0.5j])
    two_port = skrf.Network(frequency=frequency, s=s, z0=50)
    one_port = skrf.Network(frequency=frequency, s=load.reshape(-1, 1, 1), z0=50)
    expected = skrf.network.connect(two_port, 1, one_port, 0).s[:, 0, 0]
    found = gamma_in(s11=s[:, 0, 0], s12=s[:, 0, 1], s21=s[:, 1, 0], s22=s[:, 1, 1],
                     gamma_load=load)
    np.testing.assert_allclose(found, expected, rtol=1e-12)


def loaded_two_port(frequency, s11, offset):
    """S-parameters with S22 = 0 and S12 S21 Gamma_L = offset, so Gamma_in = S11 + offset."""
    load = reflection(mixer_impedance(frequency))
    return dict(s11=np.full(frequency.size, s11, dtype=complex),
                s12=np.full(frequency.size, 0.1, dtype=complex),
                s21=offset / (0.1 * load),
                s22=np.zeros(frequency.size, dtype=complex))


def test_s11_max_takes_s11_when_worse():
    frequency = sweep(3e9, 6e9, 31)
    parameters = loaded_two_port(frequency, 0.3, -0.2)
    assert s11_max_db(frequency, **parameters) == pytest.approx(20 * np.log10(0.3))


def test_s11_max_takes_gamma_in_when_worse():
    frequency = sweep(3e9, 6e9, 31)
    parameters = loaded_two_port(frequency, 0.1, 0.3)
    assert s11_max_db(frequency, **parameters) == pytest.approx(20 * np.log10(0.4))


def test_s11_max_uses_mixer_load():
    # S11 = S22 = 0 and S12 S21 = 1 leave Gamma_in = Gamma_L, worst at 5.8 GHz
    frequency = sweep(3e9, 6e9, 301)
    ones = np.ones(frequency.size, dtype=complex)
    figure = s11_max_db(frequency, s11=1e-9 * ones, s12=ones, s21=ones, s22=0 * ones)
    assert figure == pytest.approx(-0.76707, abs=1e-4)


@pytest.mark.parametrize("low, high", [(0.35, 0.25), (0.25, 0.35)])
def test_s11_max_over_band_only(low, high):
    frequency = sweep(2e9, 7e9, 51)
    s11 = np.full(frequency.size, 0.1, dtype=complex)
    s11[np.isclose(frequency, 3.2e9)] = low
    s11[np.isclose(frequency, 5.7e9)] = high
    s11[frequency < 3e9] = 0.9
    s11[frequency > 6e9] = 0.9
    zeros = np.zeros(frequency.size, dtype=complex)
    figure = s11_max_db(frequency, s11=s11, s12=zeros, s21=zeros + 3, s22=zeros)
    assert figure == pytest.approx(20 * np.log10(0.35))


def test_s11_max_faulty_inputs():
    frequency = sweep(3e9, 6e9, 31)
    ones = np.ones(frequency.size, dtype=complex)
    with pytest.raises(MeasurementError, match="NaN"):
        s11_max_db(frequency, s11=np.where(frequency > 4e9, np.nan, 0.1), s12=ones,
                   s21=ones, s22=0 * ones)
    with pytest.raises(MeasurementError, match="points against"):
        s11_max_db(frequency, s11=0.1 * ones, s12=ones[:-1], s21=ones, s22=0 * ones)
    with pytest.raises(MeasurementError, match="does not cover"):
        s11_max_db(frequency + 0.2e9, s11=0.1 * ones, s12=ones, s21=ones, s22=0 * ones)


# ============================================================================
# Stability
# ============================================================================

def test_stability_of_isolator():
    mu, mu_prime = stability(s11=[0], s12=[0.01], s21=[0.9], s22=[0])
    assert mu[0] == pytest.approx(1 / 0.009)
    assert mu_prime[0] == pytest.approx(1 / 0.009)

    mu, mu_prime = stability(s11=[0], s12=[0], s21=[0.9], s22=[0])
    assert np.isinf(mu[0]) and np.isinf(mu_prime[0])


def test_stability_of_unstable_two_port_by_hand():
    # S11 = 0.6j, S22 = 0.3, S12 = 0.1, S21 = 5:
    # Delta = 0.18j - 0.5, |S12 S21| = 0.5
    # mu:  S22 - Delta conj(S11) = 0.3 - (0.108 + 0.3j) = 0.192 - 0.3j, abs 0.356180
    #      mu = 0.64 / 0.856180 = 0.747506
    # mu': S11 - Delta conj(S22) = 0.6j - (-0.15 + 0.054j) = 0.15 + 0.546j, abs 0.566229
    #      mu' = 0.91 / 1.066229 = 0.853473
    mu, mu_prime = stability(s11=[0.6j], s12=[0.1], s21=[5], s22=[0.3])
    assert mu[0] == pytest.approx(0.747506, abs=2e-6)
    assert mu_prime[0] == pytest.approx(0.853473, abs=2e-6)

    # Swapping the ports swaps the two factors
    mu, mu_prime = stability(s11=[0.3], s12=[5], s21=[0.1], s22=[0.6j])
    assert mu[0] == pytest.approx(0.853473, abs=2e-6)
    assert mu_prime[0] == pytest.approx(0.747506, abs=2e-6)


def test_stability_of_stable_two_port_by_hand():
    # Same with S21 = 2: Delta = -0.2 + 0.18j, |S12 S21| = 0.2
    # S22 - Delta conj(S11) = 0.192 - 0.12j, abs 0.226416, mu = 0.64 / 0.426416 = 1.500883
    mu, _ = stability(s11=[0.6j], s12=[0.1], s21=[2], s22=[0.3])
    assert mu[0] == pytest.approx(1.500883, abs=2e-6)


def test_stability_of_passive_attenuator_above_one():
    # Matched 6 dB pad, lossy and reciprocal
    mu, mu_prime = stability(s11=[0], s12=[0.5], s21=[0.5], s22=[0])
    assert mu[0] == pytest.approx(4) and mu_prime[0] == pytest.approx(4)


@pytest.mark.parametrize("order", [1, -1])
def test_stability_minimum_either_way(order):
    # mu falls (or rises) across the band, with a lower point beyond 20 GHz
    frequency = np.array([0.05e9, 0.1e9, 1e9, 10e9, 20e9, 25e9])
    s21 = np.array([9, 1, 2, 3, 4, 9])[::order] + 0j
    s21[0] = s21[-1] = 9
    zeros = np.zeros(frequency.size, dtype=complex)
    mu_min, mu_prime_min = stability_min(frequency, s11=zeros, s12=zeros + 0.1,
                                         s21=s21, s22=zeros)
    assert mu_min == pytest.approx(1 / 0.4)
    assert mu_prime_min == pytest.approx(1 / 0.4)


@pytest.mark.parametrize("order, where", [(1, 20e9), (-1, 0.1e9)])
def test_stability_minimum_frequency_either_way(order, where):
    # The lowest mu sits at the band edge where |S21| peaks inside the band
    frequency = np.array([0.05e9, 0.1e9, 1e9, 10e9, 20e9, 25e9])
    s21 = np.array([9, 1, 2, 3, 4, 9])[::order] + 0j
    s21[0] = s21[-1] = 9
    zeros = np.zeros(frequency.size, dtype=complex)
    (mu_min, mu_at), (mu_prime_min, mu_prime_at) = stability_minima(
        frequency, s11=zeros, s12=zeros + 0.1, s21=s21, s22=zeros)
    assert mu_min == pytest.approx(1 / 0.4)
    assert mu_at == pytest.approx(where)
    assert mu_prime_at == pytest.approx(where)


def test_stability_mu_and_mu_prime_apart():
    frequency = np.array([0.1e9, 20e9])
    mu_min, mu_prime_min = stability_min(
        frequency, s11=[0.6j, 0.6j], s12=[0.1, 0.1], s21=[5, 5], s22=[0.3, 0.3])
    assert mu_min == pytest.approx(0.747506, abs=2e-6)
    assert mu_prime_min == pytest.approx(0.853473, abs=2e-6)


def test_stability_faulty_inputs():
    # A dec sweep that stops at 19.95 GHz misses the band edge
    frequency = np.array([0.1e9, 1e9, 19.95e9])
    ones = np.ones(3, dtype=complex)
    with pytest.raises(MeasurementError, match="does not cover"):
        stability_min(frequency, s11=0 * ones, s12=0.1 * ones, s21=ones, s22=0 * ones)
    with pytest.raises(MeasurementError, match="zero over zero"):
        stability(s11=[1], s12=[0], s21=[1], s22=[0])
    with pytest.raises(MeasurementError, match="NaN"):
        stability(s11=[np.nan], s12=[0.1], s21=[1], s22=[0])


def test_stability_of_sp_sample():
    # Feedback transconductor of amp_sp.cir, from its admittance matrix
    table = read_wrdata(CASES / "sp.dat")
    omega = 2 * np.pi * table.scale
    gf, gm, go = 1 / 300, 30e-3, 1 / 500
    y = np.empty((table.scale.size, 2, 2), dtype=complex)
    y[:, 0, 0] = gf + 1j * omega * 0.3e-12
    y[:, 0, 1] = -gf
    y[:, 1, 0] = gm - gf
    y[:, 1, 1] = gf + go + 1j * omega * 0.1e-12
    s = skrf.network.y2s(y, z0=50)
    for name, (row, column) in (("S_1_1", (0, 0)), ("S_2_1", (1, 0)),
                                ("S_1_2", (0, 1)), ("S_2_2", (1, 1))):
        np.testing.assert_allclose(table[name], s[:, row, column], rtol=1e-6, atol=1e-8)

    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conj()) + abs(s12 * s21))
    found, _ = stability(s11=table["S_1_1"], s12=table["S_1_2"], s21=table["S_2_1"],
                         s22=table["S_2_2"])
    np.testing.assert_allclose(found, mu, rtol=1e-5)


# ============================================================================
# Noise figure
# ============================================================================

def source_density(temperature):
    return np.sqrt(4 * BOLTZMANN * temperature * RS)


def test_kelvin():
    assert kelvin(27) == pytest.approx(300.15)
    assert kelvin("-20") == pytest.approx(253.15)
    with pytest.raises(MeasurementError):
        kelvin(-300)
    with pytest.raises(ValueError):
        kelvin("hot")


@pytest.mark.parametrize("temperature", [T0, 253.15, 358.15])
def test_noiseless_amplifier(temperature):
    inoise = np.full(3, source_density(temperature))
    assert nf_db(inoise, temperature) == pytest.approx([0, 0, 0], abs=1e-9)


def test_noiseless_amplifier_judged_at_wrong_temperature():
    # The source at 85 C referred to 290 K looks like an amplifier with T/T0 - 1 of excess
    inoise = np.full(1, source_density(358.15))
    assert nf_db(inoise, T0)[0] == pytest.approx(10 * np.log10(358.15 / 290), abs=1e-9)


@pytest.mark.parametrize("temperature", [T0, 253.15, 358.15])
def test_known_excess_noise(temperature):
    # Excess equal to the reference noise gives F = 2 at every corner
    excess = 4 * BOLTZMANN * T0 * RS
    inoise = np.sqrt(source_density(temperature) ** 2 + excess)
    assert nf_db(np.array([inoise]), temperature)[0] == pytest.approx(10 * np.log10(2))

    # Excess of 4 k T Rs at the corner gives F = 1 + T / T0
    inoise = np.sqrt(2) * source_density(temperature)
    assert nf_db(np.array([inoise]), temperature)[0] == pytest.approx(
        10 * np.log10(1 + temperature / T0))


@pytest.mark.parametrize("slope", [+1, -1])
def test_noise_band_maximum_either_way(slope):
    frequency = sweep(1e9, 8e9, 71)
    factor = 2 + slope * 0.5 * (frequency - 4.5e9) / 1e9
    factor[(frequency < 3e9) | (frequency > 5.9e9)] = 10
    temperature = 300.15
    inoise = np.sqrt(source_density(temperature) ** 2 + (factor - 1) * 4 * BOLTZMANN * T0 * RS)
    maximum, centre = noise_figures(frequency, inoise, temperature)
    assert maximum == pytest.approx(10 * np.log10(2.65 if slope > 0 else 2.7))
    assert centre == pytest.approx(10 * np.log10(2))


def test_noise_of_rc_sample():
    # ngspice's Boltzmann constant (1.38064852e-23) sits 3.5e-7 below the SI one,
    # which moves this figure by 1.5e-6 dB
    table = read_wrdata(CASES / "noise.dat")
    maximum, centre = noise_figures(table.scale, table["inoise_spectrum"], T0)
    assert maximum == pytest.approx(10 * np.log10(2), abs=1e-5)
    assert centre == pytest.approx(10 * np.log10(2), abs=1e-5)


def test_noise_faulty_inputs():
    frequency = sweep(3e9, 6e9, 4)
    inoise = np.full(4, 2 * source_density(T0))
    with pytest.raises(MeasurementError, match="below the source"):
        noise_figures(frequency, inoise ** 2, T0)
    with pytest.raises(MeasurementError, match="below the source"):
        noise_figures(frequency, inoise, 273.15 + 1000)
    with pytest.raises(MeasurementError, match="not physical"):
        noise_figures(frequency, inoise, 0)
    with pytest.raises(MeasurementError, match="NaN"):
        noise_figures(frequency, np.array([1e-9, np.nan, 1e-9, 1e-9]), T0)
    with pytest.raises(MeasurementError, match="complex"):
        noise_figures(frequency, inoise + 0j, T0)
    with pytest.raises(MeasurementError, match="does not cover"):
        noise_figures(frequency + 1e9, inoise, T0)
