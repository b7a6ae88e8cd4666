# ----------------------------------------------------------------------------
# test_settle.py : wake-up timing and gain settling
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from isocan import MeasurementError, read_wrdata, tone_phasors, wake_figures
from isocan.rf import gain_db, value_at
from isocan.settle import crossings, gain_envelope

CASES = Path(__file__).parent / "cases"
F0 = 4.5e9
OMEGA = 2 * np.pi * F0
THRESHOLD = 0.6


# ============================================================================
# Synthetic wake traces
# ============================================================================

def time_axis(stop=800e-9, seed=7):
    """Uneven steps of 2 to 11 ps, as ngspice takes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 11e-12, size=int(stop / 6.5e-12 * 1.1))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def ramp(time, start, stop):
    return np.clip((time - start) / (stop - start), 0, 1) * 1.2


def wake_trace(gain=12.0, release=100e-9, ready=340e-9, tone=250e-9, stop=800e-9):
    """Time, out, emf, pd and ready of a wake-up run.

    gain is a number or a function of time, in dB, and ready None leaves READY low.
    """
    time = time_axis(stop)
    pd = ramp(time, 0, 50e-9) - ramp(time, release - 0.5e-9, release + 0.5e-9)
    ready_pin = np.zeros_like(time) if ready is None else ramp(time, ready - 0.5e-9, ready + 0.5e-9)

    on = time >= tone
    phase = OMEGA * (time - tone)
    level = gain(time) if callable(gain) else np.full_like(time, gain)
    emf = np.where(on, 0.1 * np.sin(phase), 0)
    out = 0.4 + np.where(on, 0.05 * 10 ** (level / 20) * np.sin(phase + 1.1)
                         + 0.02 * np.sin(2 * phase), 0)
    return time, out, emf, pd, ready_pin


def figures(trace, settled=12.0, **options):
    time, out, emf, pd, ready = trace
    return wake_figures(time, out, emf, pd, ready, THRESHOLD, settled, **options)


def steps(*changes):
    """Gain of 12 dB with (start, stop, offset) deviations."""
    def gain(time):
        level = np.full_like(time, 12.0)
        for start, stop, offset in changes:
            level[(time >= start) & (time < stop)] += offset
        return level
    return gain


# ============================================================================
# Tone phasors
# ============================================================================

def test_phasor_of_cosine_with_offset_and_harmonic():
    # Steps of 2 to 11 ps, taken as linear, lose about 0.3% of a 4.5 GHz tone
    time = time_axis(50e-9)
    signal = 0.2 + 0.3 * np.cos(OMEGA * time + 0.7) + 0.1 * np.cos(2 * OMEGA * time - 0.3)
    starts, amplitudes = tone_phasors(time, signal, F0, 1e-9, 50e-9)
    np.testing.assert_allclose(amplitudes, 0.3 * np.exp(0.7j), rtol=1e-2)
    np.testing.assert_allclose(np.diff(starts), 4 / F0)
    assert starts[0] == 1e-9
    assert starts[-1] + 4 / F0 <= 50e-9
    assert len(starts) == int(49e-9 * F0 / 4)


def test_phasor_sign_of_sine():
    time = time_axis(20e-9)
    _, amplitudes = tone_phasors(time, 0.3 * np.sin(OMEGA * time), F0, 0, 20e-9, periods=2)
    np.testing.assert_allclose(amplitudes, -0.3j, atol=3e-3)


def test_phasor_exact_on_coarse_linear_trace():
    # A triangle wave sampled only at its corners is exactly piecewise linear;
    # its fundamental is 8 / pi^2 of its peak
    period = 1 / F0
    time = np.arange(0, 41) * period / 2
    signal = np.where(np.arange(41) % 2 == 0, 1.0, -1.0)
    _, amplitudes = tone_phasors(time, signal, F0, 0, time[-1], periods=2)
    np.testing.assert_allclose(amplitudes, 8 / np.pi ** 2, rtol=1e-12)


def test_phasor_faulty_inputs():
    time = time_axis(10e-9)
    signal = np.sin(OMEGA * time)
    with pytest.raises(MeasurementError, match="outside the trace"):
        tone_phasors(time, signal, F0, 1e-9, 11e-9)
    with pytest.raises(MeasurementError, match="no whole window"):
        tone_phasors(time, signal, F0, 9.5e-9, 10e-9)
    with pytest.raises(MeasurementError, match="whole positive"):
        tone_phasors(time, signal, F0, 0, 10e-9, periods=2.5)
    with pytest.raises(MeasurementError, match="NaN"):
        tone_phasors(time, np.where(time > 5e-9, np.nan, signal), F0, 0, 10e-9)
    with pytest.raises(MeasurementError, match="non-decreasing"):
        tone_phasors(time[::-1], signal, F0, 0, 10e-9)


def test_envelope_needs_the_tone():
    time, out, emf, *_ = wake_trace()
    with pytest.raises(MeasurementError, match="no full source tone"):
        gain_envelope(time, out, emf, F0, 240e-9, 300e-9)


# ============================================================================
# Edges
# ============================================================================

def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    np.testing.assert_allclose(crossings(time, signal, 0.25, rising=True), [0.25, 2.25])
    np.testing.assert_allclose(crossings(time, signal, 0.25, rising=False), [1.75])


# ============================================================================
# Wake figures
# ============================================================================

def test_clean_wake():
    result = figures(wake_trace())
    assert result.ready_ns == pytest.approx(240, abs=1e-6)
    assert result.release == pytest.approx(100e-9, abs=1e-15)
    assert result.ready == pytest.approx(340e-9, abs=1e-15)
    assert result.gain_db == pytest.approx(12, abs=0.01)
    assert result.gain_error_db < 0.02
    assert result.window_starts[0] == result.ready


def test_ready_counts_from_release():
    result = figures(wake_trace(release=150e-9))
    assert result.ready_ns == pytest.approx(190, abs=1e-6)


def test_step_after_ready_fails_the_bar():
    result = figures(wake_trace(gain=steps((0, 400e-9, -1.5))))
    assert result.gain_error_db == pytest.approx(1.5, abs=0.02)
    assert result.gain_error_db > 1
    assert result.gain_db == pytest.approx(12, abs=0.01)


def test_step_before_ready_is_not_counted():
    result = figures(wake_trace(gain=steps((0, 330e-9, -1.5))))
    assert result.gain_error_db < 0.02


@pytest.mark.parametrize("first, second, worst", [
    (+0.8, -0.3, 0.8),
    (-0.3, +0.8, 0.8),
    (-0.9, +0.4, 0.9),
    (+0.4, -0.9, 0.9),
])
def test_largest_error_either_order(first, second, worst):
    gain = steps((360e-9, 380e-9, first), (500e-9, 520e-9, second))
    result = figures(wake_trace(gain=gain))
    assert result.gain_error_db == pytest.approx(worst, abs=0.02)


def test_error_against_settled_value():
    result = figures(wake_trace(), settled=12.7)
    assert result.gain_error_db == pytest.approx(0.7, abs=0.02)
    assert result.gain_db == pytest.approx(12, abs=0.01)


@pytest.mark.parametrize("before, after", [(12.0, 11.0), (11.0, 12.0)])
def test_final_gain_from_last_100_ns(before, after):
    def gain(time):
        return np.where(time < 700e-9, before, after)
    result = figures(wake_trace(gain=gain), settled=after)
    assert result.gain_db == pytest.approx(after, abs=0.01)
    assert result.gain_error_db == pytest.approx(1, abs=0.02)


# ============================================================================
# Faulty wake traces
# ============================================================================

def test_ready_never_rises():
    with pytest.raises(MeasurementError, match="READY never rises"):
        figures(wake_trace(ready=None))


def test_ready_stuck_high():
    time, out, emf, pd, _ = wake_trace()
    with pytest.raises(MeasurementError, match="READY never rises"):
        wake_figures(time, out, emf, pd, np.full_like(time, 1.2), THRESHOLD, 12)


def test_ready_pulse_before_release_only():
    time, out, emf, pd, _ = wake_trace()
    ready = ramp(time, 20e-9, 21e-9) - ramp(time, 30e-9, 31e-9)
    with pytest.raises(MeasurementError, match="READY never rises"):
        wake_figures(time, out, emf, pd, ready, THRESHOLD, 12)


def test_pd_inverted():
    time, out, emf, pd, ready = wake_trace()
    inverted = ramp(time, 99.5e-9, 100.5e-9)
    with pytest.raises(MeasurementError, match="pd never falls"):
        wake_figures(time, out, emf, inverted, ready, THRESHOLD, 12)


def test_pd_asserted_again():
    time, out, emf, pd, ready = wake_trace()
    pd = pd + ramp(time, 500e-9, 501e-9)
    with pytest.raises(MeasurementError, match="pd rises again"):
        wake_figures(time, out, emf, pd, ready, THRESHOLD, 12)


def test_ready_before_tone():
    with pytest.raises(MeasurementError, match="no full source tone"):
        figures(wake_trace(ready=200e-9))


def test_trace_short_of_final_span():
    with pytest.raises(MeasurementError, match="outside the trace"):
        figures(wake_trace(stop=750e-9))


def test_faulty_vectors():
    time, out, emf, pd, ready = wake_trace()
    with pytest.raises(MeasurementError, match="NaN"):
        wake_figures(time, np.where(time > 600e-9, np.nan, out), emf, pd, ready, THRESHOLD, 12)
    with pytest.raises(MeasurementError, match="points against"):
        wake_figures(time, out[:-5], emf, pd, ready, THRESHOLD, 12)
    with pytest.raises(MeasurementError, match="pd never falls"):
        wake_figures(time, out, emf, pd, ready, 600, 12)
    with pytest.raises(MeasurementError, match="settled gain"):
        wake_figures(time, out, emf, pd, ready, THRESHOLD, np.nan)


# ============================================================================
# Real ngspice transient
# ============================================================================

def test_rc_sample():
    table = read_wrdata(CASES / "tran.dat")
    ac = read_wrdata(CASES / "ac.dat")
    settled = value_at(ac.scale, gain_db(ac["v(rfout)"], ac["v(emf)"]), F0)

    result = wake_figures(table.scale, table["v(rfout)"], table["v(emf)"], table["v(pd)"],
                          table["v(ready)"], THRESHOLD, settled, final=(15e-9, 20e-9))
    assert result.ready_ns == pytest.approx(4.0, abs=1e-6)

    # The trapezoidal rule at the 20 ps step answers at (2/h) tan(w h/2), not w
    step = 20e-12
    warped = 2 / step * np.tan(OMEGA * step / 2)
    assert result.gain_db == pytest.approx(-10 * np.log10(1 + (warped * 25e-12) ** 2), abs=2e-3)
    assert result.gain_error_db < 0.1
