# ----------------------------------------------------------------------------
# settle.py : wake-up timing and gain settling from a transient
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .checks import MeasurementError, matched, real, scale
from .rf import CENTRE

# ============================================================================
# Defaults
# ============================================================================

WINDOW_PERIODS  = 4                     # tone periods in one envelope window
FINAL_SPAN      = (700e-9, 800e-9)      # s, settled part of the wake run
TIME_TOLERANCE  = 1e-12                 # s, slack on span ends against the trace

# Windows where the source tone is weaker than this, relative to its largest
# window, reach outside the tone burst, and their gain would be meaningless.
TONE_FLOOR      = 0.9


@dataclass(frozen=True)
class Wake:
    """Figures of one wake-up transient, times in seconds unless named _ns."""

    ready_ns: float
    gain_error_db: float
    gain_db: float
    release: float
    ready: float
    window_starts: np.ndarray
    window_gains_db: np.ndarray


# ============================================================================
# Edges
# ============================================================================

def crossings(time, signal, level, rising):
    """Times at which the signal crosses the level in one direction.

    A rising crossing goes from below the level to at or above it, a falling
    one from above to at or below. Times are interpolated linearly.
    """
    time = scale("time", time, strict=False)
    signal = real("signal", signal)
    matched("time", time, signal=signal)

    before, after = signal[:-1], signal[1:]
    if rising:
        found = (before < level) & (after >= level)
    else:
        found = (before > level) & (after <= level)
    index = np.flatnonzero(found)
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def release_time(time, pd, threshold):
    """Time of the falling edge of pd that releases power-down.

    pd must fall through the threshold once and stay low, so an inverted pd,
    one that never releases, or one that is asserted again raises.
    """
    falls = crossings(time, pd, threshold, rising=False)
    if falls.size == 0:
        raise MeasurementError(f"pd never falls through {threshold:.4g} V")
    release = falls[0]
    rises = crossings(time, pd, threshold, rising=True)
    if np.any(rises > release):
        raise MeasurementError(f"pd rises again after its release at {release * 1e9:.3f} ns")
    return float(release)


def ready_time(time, ready, threshold, after):
    """Time of the first rising edge of READY after the given time."""
    rises = crossings(time, ready, threshold, rising=True)
    rises = rises[rises > after]
    if rises.size == 0:
        raise MeasurementError(
            f"READY never rises through {threshold:.4g} V after {after * 1e9:.3f} ns")
    return float(rises[0])


# ============================================================================
# Tone envelope
# ============================================================================

def tone_phasors(time, signal, frequency, start, stop, periods=WINDOW_PERIODS):
    """Complex amplitude of one tone in consecutive windows from start.

    Every window holds a whole number of periods, and the last one ends at or
    before stop. The trace is taken as linear between its points and integrated
    exactly against exp(-j 2 pi f t), so the uneven time step of ngspice needs
    no resampling. A signal |A| cos(2 pi f t + arg A) gives A.

    Returns (window start times, complex amplitudes).
    """
    time = scale("time", time, strict=False)
    signal = real("signal", signal)
    matched("time", time, signal=signal)
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"tone frequency {frequency} Hz is not positive")
    if int(periods) != periods or periods < 1:
        raise MeasurementError(f"window of {periods} periods is not a whole positive number")
    if start < time[0] - TIME_TOLERANCE or stop > time[-1] + TIME_TOLERANCE:
        raise MeasurementError(
            f"span {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the trace "
            f"{time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")

    # Window edges
    length = periods / frequency
    count = int(np.floor((stop - start + TIME_TOLERANCE) / length))
    if count < 1:
        raise MeasurementError(
            f"span {start * 1e9:.3f} to {stop * 1e9:.3f} ns holds no whole window "
            f"of {periods} periods")
    edges = start + length * np.arange(count + 1)
    edges[-1] = min(edges[-1], time[-1])

    # Trace cut at the edges
    inside = (time > edges[0]) & (time < edges[-1])
    points = np.concatenate((edges, time[inside]))
    values = np.concatenate((np.interp(edges, time, signal), signal[inside]))
    order = np.argsort(points, kind="stable")
    points, values = points[order], values[order]

    # Exact integral on each linear segment
    omega = 2 * np.pi * frequency
    phase = np.exp(-1j * omega * points)
    width = np.diff(points)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.where(width > 0, np.diff(values) / width, 0.0)
    segment = (1j / omega) * np.diff(values * phase) + slope * np.diff(phase) / omega ** 2
    segment[width == 0] = 0

    # Sum by window
    window = np.clip(np.searchsorted(edges, points[:-1], side="right") - 1, 0, count - 1)
    total = (np.bincount(window, segment.real, minlength=count)
             + 1j * np.bincount(window, segment.imag, minlength=count))
    return edges[:-1], 2 * total / length


def gain_envelope(time, v_out, v_emf, frequency, start, stop, periods=WINDOW_PERIODS):
    """Gain 2 A_out / A_emf in dB of the tone, window by window.

    Returns (window start times, gains in dB).
    """
    starts, out = tone_phasors(time, v_out, frequency, start, stop, periods)
    _, emf = tone_phasors(time, v_emf, frequency, start, stop, periods)

    strength = np.abs(emf)
    weak = strength < TONE_FLOOR * strength.max()
    if strength.max() == 0 or np.any(weak):
        first = starts[np.argmax(weak)] if np.any(weak) else starts[0]
        raise MeasurementError(
            f"no full source tone in the window at {first * 1e9:.3f} ns")
    if np.any(out == 0):
        raise MeasurementError("output tone is exactly zero in a window")
    return starts, 20 * np.log10(np.abs(2 * out / emf))


# ============================================================================
# Wake-up figures
# ============================================================================

def wake_figures(time, v_out, v_emf, v_pd, v_ready, threshold, settled_gain_db,
                 frequency=CENTRE, final=FINAL_SPAN, periods=WINDOW_PERIODS):
    """Ready time, gain error after READY and final gain of a wake-up run.

    time, v_out, v_emf, v_pd and v_ready are the transient vectors (seconds and
    volts), threshold is the logic threshold in volts (half the supply), and
    settled_gain_db is the gain at the tone frequency from the .ac run of the
    same circuit. Windows for the gain error are laid from READY's rising edge
    to the end of the trace, and the final gain is the mean over the windows in
    the final span. Raises MeasurementError when pd never releases, READY never
    rises after it, or the tone is missing where it is measured.

    Returns a Wake record.
    """
    time = scale("time", time, strict=False)
    settled_gain_db = float(settled_gain_db)
    if not np.isfinite(settled_gain_db):
        raise MeasurementError("settled gain is not finite")
    if not np.isfinite(threshold):
        raise MeasurementError("threshold is not finite")

    release = release_time(time, v_pd, threshold)
    ready = ready_time(time, v_ready, threshold, after=release)

    starts, gains = gain_envelope(time, v_out, v_emf, frequency, ready, time[-1], periods)
    error = float(np.max(np.abs(gains - settled_gain_db)))

    _, final_gains = gain_envelope(time, v_out, v_emf, frequency, final[0], final[1], periods)
    return Wake(
        ready_ns=(ready - release) * 1e9,
        gain_error_db=error,
        gain_db=float(np.mean(final_gains)),
        release=release,
        ready=ready,
        window_starts=starts,
        window_gains_db=gains,
    )
