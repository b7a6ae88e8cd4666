# ----------------------------------------------------------------------------
# rf.py : gain, S-parameter and noise figure measurements
# ----------------------------------------------------------------------------

import numpy as np

from . import fixtures
from .checks import MeasurementError, finite, matched, real, scale

# ============================================================================
# Constants
# ============================================================================

BOLTZMANN       = 1.380649e-23      # J/K
T0              = 290.0             # K, noise reference
Z0              = 50.0              # ohm, ports and source
KELVIN_OFFSET   = 273.15

BAND            = (3.1e9, 5.8e9)    # Hz
CENTRE          = 4.5e9             # Hz
BELOW_BAND      = 2.4e9             # Hz
STABILITY_BAND  = (0.1e9, 20e9)     # Hz
STABILITY_40G   = (0.1e9, 40e9)     # Hz, printed only

# mixer input, as the bench fixtures load the macro
MIXER_C         = fixtures.MIXER_C
MIXER_R         = fixtures.MIXER_R

# ngspice prints nine digits, so values that should meet (a sweep end and a
# band edge, a noise density and the source noise) may miss by this much.
PRINT_TOLERANCE = 1e-6


# ============================================================================
# Bands and points
# ============================================================================

def band_values(frequency, values, low, high):
    """Return (frequencies, values) over low..high, with both edges interpolated.

    The sweep must reach both edges, so a band that the sweep misses, even in
    part, raises instead of giving the figure of a narrower band.
    """
    frequency = scale("frequency", frequency)
    values = real("values", values)
    matched("frequency", frequency, values=values)
    if not low < high:
        raise MeasurementError(f"empty band {low:.6g} to {high:.6g} Hz")
    first, last = frequency[0], frequency[-1]
    if first > low * (1 + PRINT_TOLERANCE) or last < high * (1 - PRINT_TOLERANCE):
        raise MeasurementError(
            f"sweep {first:.6g} to {last:.6g} Hz does not cover "
            f"the band {low:.6g} to {high:.6g} Hz")

    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    return points, np.interp(points, frequency, values)


def band_min(frequency, values, low, high):
    return float(np.min(band_values(frequency, values, low, high)[1]))


def band_argmin(frequency, values, low, high):
    """Return (minimum, frequency of the minimum) over low..high."""
    points, inside = band_values(frequency, values, low, high)
    index = int(np.argmin(inside))
    return float(inside[index]), float(points[index])


def band_max(frequency, values, low, high):
    return float(np.max(band_values(frequency, values, low, high)[1]))


def value_at(frequency, values, point):
    """Value at one frequency, interpolated linearly between sweep points."""
    frequency = scale("frequency", frequency)
    values = real("values", values)
    matched("frequency", frequency, values=values)
    first, last = frequency[0], frequency[-1]
    if not first * (1 - PRINT_TOLERANCE) <= point <= last * (1 + PRINT_TOLERANCE):
        raise MeasurementError(
            f"{point:.6g} Hz lies outside the sweep {first:.6g} to {last:.6g} Hz")
    return float(np.interp(point, frequency, values))


def decibels(ratio, name="ratio"):
    """20 log10 of a magnitude, refusing zero."""
    magnitude = np.abs(finite(name, ratio))
    if np.any(magnitude == 0):
        raise MeasurementError(f"{name}: zero magnitude, no value in dB")
    return 20 * np.log10(magnitude)


# ============================================================================
# Gain
# ============================================================================

def gain_db(v_out, v_emf):
    """Voltage gain 2 V(out) / V(emf) in dB, point by point."""
    v_out = finite("v(out)", v_out)
    v_emf = finite("v(emf)", v_emf)
    matched("v(emf)", v_emf, v_out=v_out)
    if np.any(v_emf == 0):
        raise MeasurementError("v(emf): zero source voltage")
    return decibels(2 * v_out / v_emf, "gain")


def gain_figures(frequency, v_out, v_emf, band=BAND, centre=CENTRE):
    """Return (band minimum, value at centre) of the gain in dB."""
    gain = gain_db(v_out, v_emf)
    return band_min(frequency, gain, *band), value_at(frequency, gain, centre)


def gain_tilt_db(frequency, v_out, v_emf, band=BAND):
    """Highest less lowest gain over the band, in dB."""
    gain = gain_db(v_out, v_emf)
    return band_max(frequency, gain, *band) - band_min(frequency, gain, *band)


def gain_at_db(frequency, v_out, v_emf, point):
    """Gain in dB at one frequency, which the sweep must reach."""
    return value_at(frequency, gain_db(v_out, v_emf), point)


# ============================================================================
# S-parameters
# ============================================================================

def reflection(impedance, reference=Z0):
    """Reflection coefficient of an impedance against a real reference."""
    impedance = np.asarray(impedance, dtype=complex)
    return (impedance - reference) / (impedance + reference)


def mixer_impedance(frequency, capacitance=MIXER_C, resistance=MIXER_R):
    """Mixer input, a capacitance in parallel with a resistance.

    Its coupling capacitor is left out, because the bench's DC block in front of
    port 2 is already inside the measured two-port.
    """
    frequency = real("frequency", frequency)
    return 1 / (1 / resistance + 2j * np.pi * frequency * capacitance)


def _two_port(s11, s12, s21, s22):
    """Check the four S-parameters and return them as complex arrays."""
    arrays = {name: np.asarray(finite(name, value), dtype=complex)
              for name, value in (("S11", s11), ("S12", s12), ("S21", s21), ("S22", s22))}
    matched("S11", arrays["S11"], **arrays)
    return arrays["S11"], arrays["S12"], arrays["S21"], arrays["S22"]


def gamma_in(*, s11, s12, s21, s22, gamma_load):
    """Input reflection of the two-port with a load reflection on port 2."""
    return s11 + s12 * s21 * gamma_load / (1 - s22 * gamma_load)


def s11_max_db(frequency, *, s11, s12, s21, s22, band=BAND):
    """Worse of |S11| and |Gamma_in| into the mixer load, band maximum in dB."""
    frequency = scale("frequency", frequency)
    s11, s12, s21, s22 = _two_port(s11, s12, s21, s22)
    matched("frequency", frequency, S11=s11)

    load = reflection(mixer_impedance(frequency))
    loaded = gamma_in(s11=s11, s12=s12, s21=s21, s22=s22, gamma_load=load)
    worst = np.maximum(decibels(s11, "S11"), decibels(loaded, "Gamma_in"))
    return band_max(frequency, worst, *band)


def stability(*, s11, s12, s21, s22):
    """Edwards-Sinsky factors (mu, mu_prime), point by point.

    A two-port with no reverse path and no mismatch term gets infinity, which is
    the limit of both factors.
    """
    s11, s12, s21, s22 = _two_port(s11, s12, s21, s22)
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)

    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
        mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + loop)
    if np.any(np.isnan(mu)) or np.any(np.isnan(mu_prime)):
        raise MeasurementError("stability factor undefined (zero over zero)")
    return mu, mu_prime


def stability_min(frequency, *, s11, s12, s21, s22, band=STABILITY_BAND):
    """Return (mu_min, mu_prime_min) over the band."""
    frequency = scale("frequency", frequency)
    mu, mu_prime = stability(s11=s11, s12=s12, s21=s21, s22=s22)
    matched("frequency", frequency, mu=mu)
    return band_min(frequency, mu, *band), band_min(frequency, mu_prime, *band)


def stability_minima(frequency, *, s11, s12, s21, s22, band=STABILITY_BAND):
    """Return ((mu_min, f_mu), (mu_prime_min, f_mu_prime)) over the band."""
    frequency = scale("frequency", frequency)
    mu, mu_prime = stability(s11=s11, s12=s12, s21=s21, s22=s22)
    matched("frequency", frequency, mu=mu)
    return band_argmin(frequency, mu, *band), band_argmin(frequency, mu_prime, *band)


# ============================================================================
# Noise figure
# ============================================================================

def kelvin(celsius):
    celsius = float(celsius)
    if not np.isfinite(celsius) or celsius <= -KELVIN_OFFSET:
        raise MeasurementError(f"temperature {celsius} C is not physical")
    return celsius + KELVIN_OFFSET


def noise_factor(inoise, temperature, resistance=Z0):
    """Noise factor referred to a source at T0, from the input noise density.

    inoise is ngspice's inoise_spectrum in V/sqrt(Hz). It holds the source
    resistor's own noise at the circuit temperature, which is taken out and
    replaced by the noise of the same resistor at T0.
    """
    inoise = real("inoise_spectrum", inoise)
    temperature = float(temperature)
    if not np.isfinite(temperature) or temperature <= 0:
        raise MeasurementError(f"temperature {temperature} K is not physical")
    if np.any(inoise < 0):
        raise MeasurementError("inoise_spectrum: negative density")

    source = 4 * BOLTZMANN * temperature * resistance
    reference = 4 * BOLTZMANN * T0 * resistance

    # Less noise than the source resistor alone means a wrong temperature or vector.
    if np.any(inoise ** 2 < source * (1 - PRINT_TOLERANCE)):
        raise MeasurementError(
            "inoise_spectrum: below the source resistor's own noise "
            f"at {temperature:.2f} K (wrong temperature, or not V/sqrt(Hz))")
    return 1 + (inoise ** 2 - source) / reference


def nf_db(inoise, temperature, resistance=Z0):
    return 10 * np.log10(noise_factor(inoise, temperature, resistance))


def noise_figures(frequency, inoise, temperature, band=BAND, centre=CENTRE):
    """Return (band maximum, value at centre) of the noise figure in dB."""
    figure = nf_db(inoise, temperature)
    return band_max(frequency, figure, *band), value_at(frequency, figure, centre)
