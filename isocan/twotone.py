# ----------------------------------------------------------------------------
# twotone.py : two-tone intercepts of the whole macro
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from .checks import MeasurementError, matched, real, scale
from .model import emf_dbm
from .ngspice import macro_includes, simulate, tied_circuit, tied_gain_deck
from .rf import Z0

# ============================================================================
# Settings
# ============================================================================
# The DC block (10 pF into about 100 ohm) settles with 1 ns, and Lin with it
# is overdamped. The mixer's 10 pF coupling keeps 10 ns, but what the tone
# start leaves there is slow, and the window rejects it. Settling for 10 ns
# or 20 ns moved IIP3 by 0.01 dB at tt, so 10 ns is taken.
SETTLE            = 10e-9       # s
WINDOW            = 20e-9       # s, two whole 10 ns repeats of every tone
POINTS_PER_PERIOD = 8           # fewest samples a period that the reader accepts
RESAMPLE          = 64          # even points a period of the highest frequency
SLOPE_TOLERANCE   = 0.3
GAIN_SWEEP        = (2.0e9, 4.6e9, 27)  # Hz, 0.1 GHz apart, every tone and product
RESOLUTION        = 1e-6        # smallest product told from zero, against a tone
TIME_TOLERANCE    = 1e-15       # s

# ngspice's default tolerances leave an error of about 0.3 dB in the
# third-order products at -40 dBm a tone, so they are tightened.
TOLERANCES        = "reltol=1e-4 abstol=1e-14 vntol=1e-8"


@dataclass(frozen=True)
class TwoTone:
    """Tones, the products read, their order, two powers, a floor bin and the step."""

    name: str
    tones: tuple
    products: tuple
    order: int
    powers: tuple
    floor: float
    step: float


# Every tone and product repeats in 10 ns. The floor bin of the IIP3 test
# holds a ninth-order product only (5 x 4.4 - 4 x 4.5 GHz), and that of the
# IIP2 test nothing. The IIP2 test keeps to 10 ps, which moved its figure by
# 0.05 dB against 5 ps at tt, at half the time.
IIP3 = TwoTone("iip3", (4.4e9, 4.5e9), (4.3e9, 4.6e9), 3, (-35.0, -25.0), 4.0e9, 5e-12)
IIP2 = TwoTone("iip2", (2.0e9, 2.5e9), (4.5e9,), 2, (-40.0, -30.0), 4.25e9, 10e-12)


def tone_emf(power_dbm):
    """EMF amplitude whose available power from 50 ohm is power_dbm."""
    return float(np.sqrt(8 * Z0 * 1e-3 * 10 ** (power_dbm / 10)))


# ============================================================================
# Spectral reading
# ============================================================================

def tone_amplitudes(time, values, frequencies, start, span):
    """Complex amplitudes of values at each frequency over start..start+span.

    The trace is fitted with a cubic spline, resampled evenly and projected
    under a periodic Hann window. Straight lines between the uneven points of
    a 5 ps trace would lose 0.01 dB of a tone and scatter about -100 dBc into
    every bin. With whole periods of every component, Hann reads a tone
    exactly once its neighbours sit two bins or more away, and keeps the slow
    drift of the bias nodes out of the bins, where a plain window would leak
    a 1 mV drift at about -110 dBV into the third-order bins. A signal
    |A| cos(2 pi f t + arg A) gives A.
    """
    time = scale("time", time)
    values = real("values", values)
    matched("time", time, values=values)
    frequencies = real("frequencies", frequencies)
    stop = start + span
    resolution = 1 / span

    # Window and bins
    if not span > 0:
        raise MeasurementError(f"window of {span} s is not positive")
    if time[0] > start + TIME_TOLERANCE or time[-1] < stop - TIME_TOLERANCE:
        raise MeasurementError(
            f"trace {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns does not cover "
            f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    bins = frequencies / resolution
    if np.any(np.abs(bins - np.round(bins)) > 1e-6) or np.any(np.round(bins) < 2):
        raise MeasurementError(f"window of {span * 1e9:.3f} ns holds no whole number of "
                               f"periods of every frequency (at least two)")
    spacing = np.abs(np.subtract.outer(np.round(bins), np.round(bins)))
    if np.any(spacing[~np.eye(len(bins), dtype=bool)] < 2):
        raise MeasurementError("frequencies closer than two bins, where the window mixes them")

    # Even resampling
    inside = (time >= start - TIME_TOLERANCE) & (time <= stop + TIME_TOLERANCE)
    first = max(np.argmax(inside) - 2, 0)
    last = min(len(time) - np.argmax(inside[::-1]) + 2, len(time))
    largest = float(np.max(np.diff(time[first:last])))
    highest = float(np.max(frequencies))
    if largest * highest * POINTS_PER_PERIOD > 1:
        raise MeasurementError(f"time step up to {largest * 1e12:.3g} ps is too coarse "
                               f"for {highest / 1e9:.3g} GHz")
    count = int(np.ceil(span * highest * RESAMPLE))
    grid = start + span * np.arange(count) / count
    samples = CubicSpline(time[first:last], values[first:last])(grid)

    # Projection
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    phase = np.exp(-2j * np.pi * np.outer(frequencies, grid - start))
    return 2 * (phase @ (samples * window)) / np.sum(window)


# ============================================================================
# Intercepts
# ============================================================================

def referred_dbm(amplitude, gain):
    """Available source power that gives amplitude at OUT through gain."""
    if not (np.isfinite(gain) and abs(gain) > 0):
        raise MeasurementError(f"gain {gain} cannot refer a product to the input")
    if not (np.isfinite(amplitude) and abs(amplitude) > 0):
        raise MeasurementError(f"product amplitude {amplitude} is zero or not finite")
    return emf_dbm(abs(amplitude) / abs(gain))


def intercept_dbm(power_dbm, product_dbm, order):
    """Input at which the product, on its own slope, meets the tone's line."""
    return (order * power_dbm - product_dbm) / (order - 1)


def slope(powers, products):
    low, high = powers
    if not high > low:
        raise MeasurementError(f"powers {powers} dBm do not rise")
    return (products[1] - products[0]) / (high - low)


def small_signal_gains(table, frequencies):
    """v(rfout) / v(emf) from the .ac run at each frequency."""
    sweep = scale("frequency", table.scale)
    gain = table["v(rfout)"] / table["v(emf)"]
    gains = {}
    for frequency in frequencies:
        index = int(np.argmin(np.abs(sweep - frequency)))
        if abs(sweep[index] - frequency) > 1e-6 * frequency:
            raise MeasurementError(f".ac sweep has no point at {frequency / 1e9:.4g} GHz")
        gains[frequency] = complex(gain[index])
    return gains


def evaluate(test, records, gains):
    """Figures of one test from its two transient records and the .ac gains.

    A product at OUT is referred to the input through the small-signal gain
    at its own frequency, so the intercept is the input-referred one of the
    macro with its source network, as in the model. The tones' line is the
    small-signal one, so compression of the fundamental shows only in the
    printed fundamental gain. Of two products the weaker intercept is taken.
    A product whose slope strays from its order by more than the tolerance
    gives None, for itself and for the test's figure.
    """
    if len(records) != len(test.powers):
        raise MeasurementError(f"{test.name}: {len(records)} records for {len(test.powers)} powers")
    frequencies = tuple(test.tones) + tuple(test.products) + (test.floor,)
    referred = {product: [] for product in test.products}
    fundamental, floor, margin = [], [], []
    for power, table in zip(test.powers, records):
        start = table.scale[-1] - WINDOW
        if start < SETTLE - TIME_TOLERANCE:
            raise MeasurementError(f"{table.path}: record ends before the settling time and a window")
        source = tone_amplitudes(table.scale, table["v(emf)"], test.tones, start, WINDOW)
        emf = tone_emf(power)
        if np.any(np.abs(np.abs(source) / emf - 1) > 1e-3):
            raise MeasurementError(f"{table.path}: source tones read {np.abs(source)} V, set {emf:.6g} V")
        output = tone_amplitudes(table.scale, table["v(rfout)"], frequencies, start, WINDOW)
        tones = output[:len(test.tones)]
        products = output[len(test.tones):-1]
        fundamental.append(float(np.mean(20 * np.log10(2 * np.abs(tones) / emf))))
        if np.min(np.abs(products)) < RESOLUTION * np.max(np.abs(tones)):
            raise MeasurementError(f"{table.path}: a product lies under the reading's resolution")
        for product, amplitude in zip(test.products, products):
            referred[product].append(referred_dbm(amplitude, gains[product]))
        floor.append(float(20 * np.log10(abs(output[-1]))))
        margin.append(float(20 * np.log10(np.min(np.abs(products)) / abs(output[-1]))))

    intercepts = {product: intercept_dbm(test.powers[0], referred[product][0], test.order)
                  for product in test.products}
    slopes = {product: slope(test.powers, referred[product]) for product in test.products}
    passed = {product: abs(slopes[product] - test.order) <= SLOPE_TOLERANCE for product in test.products}
    small_signal_db = float(np.mean([20 * np.log10(2 * abs(gains[tone])) for tone in test.tones]))

    figures = {
        f"{test.name}_dbm":                     min(intercepts.values()) if all(passed.values()) else None,
        f"{test.name}_slope":                   max(slopes.values(), key=lambda rise: abs(rise - test.order)),
        f"{test.name}_fundamental_gain_db":     fundamental[0],
        f"{test.name}_compression_db":          small_signal_db - fundamental[-1],
        f"{test.name}_floor_dbv":               floor[0],
        f"{test.name}_product_over_floor_db":   margin[0],
    }
    for product in test.products:
        figures[f"{test.name}_at_{gigahertz(product)}_dbm"] = intercepts[product] if passed[product] else None
    return figures


def gigahertz(frequency):
    """4.3e9 gives 4g3, 4.25e9 gives 4g25."""
    return f"{frequency / 1e9:g}".replace(".", "g")


# ============================================================================
# Decks
# ============================================================================

def tone_deck(title, includes, test, amplitude, data):
    """Two equal tones from the 50 ohm source into the tied macro."""
    tones = test.tones
    stop = SETTLE + WINDOW
    sources = (f"VTA    tone   0  dc 0 sin(0 {amplitude:.9g} {tones[0]:.9g})\n"
               f"VTB    emf    tone  dc 0 sin(0 {amplitude:.9g} {tones[1]:.9g})")
    return f"""{title}
{includes}

{tied_circuit(sources)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option {TOLERANCES}
save v(emf) v(rfout)
tran {test.step:.6g} {stop:.6g} {SETTLE - 2 * test.step:.6g} {test.step:.6g}
wrdata {data} v(emf) v(rfout)
.endc
.end
"""


def gain_deck(title, includes, data):
    low, high, count = GAIN_SWEEP
    return tied_gain_deck(title, low, data, includes, count, high)


# ============================================================================
# Measurement
# ============================================================================

def measure(folder, includes=None):
    """Run the .ac and the four transients in folder and return the figures."""
    includes = macro_includes() if includes is None else includes
    table = simulate(folder, "twotone_gain", gain_deck("ISOCAN small-signal gain for the two-tone tests",
                                                      includes, "twotone_gain.dat"), "twotone_gain.dat")
    wanted = {frequency for test in (IIP3, IIP2) for frequency in test.tones + test.products}
    gains = small_signal_gains(table, sorted(wanted))

    figures = {}
    for test in (IIP3, IIP2):
        records = []
        for power in test.powers:
            name = f"{test.name}_{'m' if power < 0 else 'p'}{abs(power):g}dbm"
            title = f"ISOCAN two tones at {test.tones[0] / 1e9:g} and {test.tones[1] / 1e9:g} GHz, {power:g} dBm each"
            deck = tone_deck(title, includes, test, tone_emf(power), f"{name}.dat")
            records.append(simulate(folder, name, deck, f"{name}.dat"))
        figures.update(evaluate(test, records, gains))
    return figures
