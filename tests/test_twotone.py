# ----------------------------------------------------------------------------
# test_twotone.py : spectral reading and intercepts of the two-tone bench
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isocan import twotone  # noqa: E402
from isocan.checks import MeasurementError  # noqa: E402
from isocan.model import emf_dbm  # noqa: E402
from isocan.wrdata import read_wrdata  # noqa: E402

SPEC = importlib.util.spec_from_file_location("twotone_bench", ROOT / "benches/twotone.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

GAIN = 2.0      # v(rfout) / v(emf) of the synthetic amplifier


# ============================================================================
# Synthetic records
# ============================================================================

def uneven_time(stop, step, seed=3):
    """Time points of about step, jittered as an adaptive solver leaves them."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.0, int(stop / (0.6 * step)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < stop].tolist() + [stop]


def two_tones(time, tones, amplitude):
    time = np.asarray(time)
    return amplitude * (np.cos(2 * np.pi * tones[0] * time) + np.cos(2 * np.pi * tones[1] * time))


def write_record(path, time, emf, out):
    lines = [" time v(emf) v(rfout)"]
    lines += [f" {t:.15e} {e:.15e} {o:.15e}" for t, e, o in zip(time, emf, out)]
    path.write_text("\n".join(lines) + "\n")
    return read_wrdata(path)


def polynomial_records(folder, test, coefficients, extra=None):
    """Records of out = sum c_k emf^k for each power of the test.

    extra, a function of time and power, is added to out.
    """
    time = uneven_time(twotone.SETTLE + twotone.WINDOW, test.step)
    records = []
    for power in test.powers:
        emf = two_tones(time, test.tones, twotone.tone_emf(power))
        out = sum(value * emf ** order for order, value in enumerate(coefficients, start=1))
        if extra is not None:
            out = out + extra(np.asarray(time), power)
        records.append(write_record(folder / f"{test.name}_{-power:g}.dat", time, emf, out))
    return records


def flat_gains(test, gain=GAIN):
    return {frequency: complex(gain) for frequency in test.tones + test.products}


# ============================================================================
# Spectral reading
# ============================================================================

def test_tone_amplitudes_on_uneven_points():
    time = np.array(uneven_time(40e-9, 5e-12))
    wanted = {4.3e9: 1e-5 * np.exp(0.4j), 4.4e9: 0.04, 4.5e9: 0.03j, 4.6e9: 2e-5 * np.exp(-2.0j)}
    signal = 0.45 + 1e-3 * time / 40e-9 + sum(
        abs(value) * np.cos(2 * np.pi * frequency * time + np.angle(value)) for frequency, value in wanted.items())
    read = twotone.tone_amplitudes(time, signal, list(wanted), 20e-9, 20e-9)
    for value, expected in zip(read, wanted.values()):
        assert abs(value - expected) < 5e-8


def test_slow_ramp_stays_out_of_the_product_bins():
    # 1 mV across the window, which a plain window would leak at 3.7 uV
    time = np.linspace(0, 40e-9, 8001)
    ramp = 2e-3 * time / 40e-9
    read = twotone.tone_amplitudes(time, ramp, [4.3e9, 4.6e9], 20e-9, 20e-9)
    assert np.max(np.abs(read)) < 1e-9


def test_spline_against_straight_lines():
    time = np.array(uneven_time(40e-9, 5e-12))
    signal = two_tones(time, (4.4e9, 4.5e9), 0.04)
    count = 20000
    grid = 20e-9 + 20e-9 * np.arange(count) / count
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    linear = np.interp(grid, time, signal) * window
    for frequency, tone in ((4.3e9, 0), (4.4e9, 0.04), (4.0e9, 0)):
        straight = 2 * np.sum(linear * np.exp(-2j * np.pi * frequency * (grid - 20e-9))) / np.sum(window)
        spline = twotone.tone_amplitudes(time, signal, [frequency], 20e-9, 20e-9)[0]
        assert abs(spline - tone) < 5e-8
        assert abs(straight - tone) > 100 * abs(spline - tone)


@pytest.mark.parametrize("frequencies, span, message", [
    ([4.3e9, 4.33e9], 20e-9, "whole number"),
    ([4.3e9, 4.35e9], 20e-9, "two bins"),
    ([4.3e9], 30e-9, "does not cover"),
])
def test_unreadable_windows_fail(frequencies, span, message):
    time = np.linspace(0, 40e-9, 8001)
    with pytest.raises(MeasurementError, match=message):
        twotone.tone_amplitudes(time, np.zeros_like(time), frequencies, 20e-9, span)


def test_coarse_step_fails():
    time = np.linspace(0, 40e-9, 1001)
    with pytest.raises(MeasurementError, match="too coarse"):
        twotone.tone_amplitudes(time, np.zeros_like(time), [4.6e9], 20e-9, 20e-9)


def test_time_running_back_fails():
    time = np.linspace(0, 40e-9, 8001)
    time[5000] = time[4998]
    with pytest.raises(MeasurementError):
        twotone.tone_amplitudes(time, np.zeros_like(time), [4.6e9], 20e-9, 20e-9)


# ============================================================================
# Intercept arithmetic
# ============================================================================

def test_tone_emf_is_available_power():
    assert twotone.tone_emf(-30) == pytest.approx(0.02)
    for power in (-40.0, -25.0, 3.0):
        assert emf_dbm(twotone.tone_emf(power)) == pytest.approx(power)


def test_intercept_and_slope():
    assert twotone.intercept_dbm(-30, -90, 3) == pytest.approx(0)
    assert twotone.intercept_dbm(-30, -70, 2) == pytest.approx(10)
    assert twotone.slope((-30, -20), (-90, -60)) == pytest.approx(3)
    with pytest.raises(MeasurementError):
        twotone.slope((-20, -30), (-60, -90))


def test_referral_through_gain():
    assert twotone.referred_dbm(2 * twotone.tone_emf(-50), 2) == pytest.approx(-50)
    with pytest.raises(MeasurementError):
        twotone.referred_dbm(1e-6, 0)
    with pytest.raises(MeasurementError):
        twotone.referred_dbm(0, 2)


def test_cubic_gives_its_closed_form_iip3(tmp_path):
    # out = a1 x + a2 x^2 + a3 x^3 puts (3/4) a3 A^3 at 2 f1 - f2 and at
    # 2 f2 - f1, so the intercept is the EMF sqrt(4 a1 / (3 |a3|))
    a1, a2, a3 = GAIN, 0.8, -6.0
    test = twotone.IIP3
    records = polynomial_records(tmp_path, test, (a1, a2, a3))
    figures = twotone.evaluate(test, records, flat_gains(test))
    expected = emf_dbm(np.sqrt(4 * a1 / (3 * abs(a3))))
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=1e-4)
    assert figures["iip3_slope"] == pytest.approx(3, abs=1e-4)
    assert figures["iip3_at_4g3_dbm"] == pytest.approx(figures["iip3_at_4g6_dbm"], abs=1e-4)


def test_cubic_gives_its_closed_form_iip2(tmp_path):
    # a2 x^2 puts a2 A^2 at f1 + f2, so the intercept is the EMF a1 / a2
    a1, a2, a3 = GAIN, 0.8, -6.0
    test = twotone.IIP2
    records = polynomial_records(tmp_path, test, (a1, a2, a3))
    figures = twotone.evaluate(test, records, flat_gains(test))
    assert figures["iip2_dbm"] == pytest.approx(emf_dbm(a1 / a2), abs=1e-4)
    assert figures["iip2_slope"] == pytest.approx(2, abs=1e-4)


def test_fundamental_gain_and_compression(tmp_path):
    # the tone itself gains (9/4) a3 A^3 from the cubic
    a1, a3 = GAIN, -6.0
    test = twotone.IIP3
    records = polynomial_records(tmp_path, test, (a1, 0.0, a3))
    figures = twotone.evaluate(test, records, flat_gains(test))
    low, high = (twotone.tone_emf(power) for power in test.powers)
    assert figures["iip3_fundamental_gain_db"] == pytest.approx(20 * np.log10(2 * (a1 + 2.25 * a3 * low ** 2)), abs=1e-5)
    assert figures["iip3_compression_db"] == pytest.approx(-20 * np.log10(1 + 2.25 * a3 * high ** 2 / a1), abs=1e-5)


def test_gain_at_product_frequency_refers_the_product(tmp_path):
    test = twotone.IIP3
    records = polynomial_records(tmp_path, test, (GAIN, 0.0, -6.0))
    gains = flat_gains(test)
    flat = twotone.evaluate(test, records, gains)
    gains[4.3e9] = GAIN / 2
    halved = twotone.evaluate(test, records, gains)
    # the product reads 6 dB larger at the input, so its intercept falls 3 dB
    assert halved["iip3_at_4g3_dbm"] == pytest.approx(flat["iip3_at_4g3_dbm"] - 10 * np.log10(4) / 2, abs=1e-4)
    assert halved["iip3_at_4g6_dbm"] == pytest.approx(flat["iip3_at_4g6_dbm"], abs=1e-6)
    assert halved["iip3_dbm"] == pytest.approx(halved["iip3_at_4g3_dbm"])


def test_slope_off_its_order_withholds_the_figure(tmp_path):
    # a fifth-order term strong enough to bend the product at the upper power
    test = twotone.IIP3
    records = polynomial_records(tmp_path, test, (GAIN, 0.0, -6.0, 0.0, -3e4))
    figures = twotone.evaluate(test, records, flat_gains(test))
    assert figures["iip3_dbm"] is None
    assert figures["iip3_at_4g3_dbm"] is None and figures["iip3_at_4g6_dbm"] is None
    assert abs(figures["iip3_slope"] - 3) > twotone.SLOPE_TOLERANCE


def test_one_product_off_its_slope_withholds_the_figure(tmp_path):
    # doubling the upper product at the upper power bends its slope to 3.6
    a1, a3 = GAIN, -6.0
    test = twotone.IIP3

    def doubled(time, power):
        if power != test.powers[1]:
            return 0 * time
        amplitude = 0.75 * abs(a3) * twotone.tone_emf(power) ** 3
        return -amplitude * np.cos(2 * np.pi * 4.6e9 * time)

    records = polynomial_records(tmp_path, test, (a1, 0.0, a3), doubled)
    figures = twotone.evaluate(test, records, flat_gains(test))
    assert figures["iip3_slope"] == pytest.approx(3 + 20 * np.log10(2) / 10, abs=1e-3)
    assert figures["iip3_dbm"] is None
    assert figures["iip3_at_4g6_dbm"] is None
    assert figures["iip3_at_4g3_dbm"] == pytest.approx(emf_dbm(np.sqrt(4 * a1 / (3 * abs(a3)))), abs=1e-4)


def test_linear_amplifier_has_no_intercept(tmp_path):
    test = twotone.IIP2
    records = polynomial_records(tmp_path, test, (GAIN,))
    with pytest.raises(MeasurementError, match="resolution"):
        twotone.evaluate(test, records, flat_gains(test))


# ============================================================================
# Records that must not be read
# ============================================================================

def test_short_record_fails(tmp_path):
    test = twotone.IIP3
    time = uneven_time(twotone.SETTLE + 0.5 * twotone.WINDOW, test.step)
    records = []
    for power in test.powers:
        emf = two_tones(time, test.tones, twotone.tone_emf(power))
        records.append(write_record(tmp_path / f"{-power:g}.dat", time, emf, GAIN * emf))
    with pytest.raises(MeasurementError, match="settling"):
        twotone.evaluate(test, records, flat_gains(test))


def test_record_of_the_wrong_power_fails(tmp_path):
    test = twotone.IIP3
    records = polynomial_records(tmp_path, test, (GAIN, 0.0, -6.0))
    with pytest.raises(MeasurementError, match="source tones"):
        twotone.evaluate(test, records[::-1], flat_gains(test))


def test_one_record_for_two_powers_fails(tmp_path):
    test = twotone.IIP3
    records = polynomial_records(tmp_path, test, (GAIN, 0.0, -6.0))
    with pytest.raises(MeasurementError, match="records"):
        twotone.evaluate(test, records[:1], flat_gains(test))


def test_garbled_record_fails(tmp_path):
    test = twotone.IIP3
    polynomial_records(tmp_path, test, (GAIN, 0.0, -6.0))
    path = tmp_path / f"{test.name}_{-test.powers[0]:g}.dat"
    lines = path.read_text().splitlines()
    lines[4000] = lines[4000].replace("e-", "e-e", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_wrdata(path)


def test_record_without_output_fails(tmp_path):
    test = twotone.IIP3
    time = uneven_time(twotone.SETTLE + twotone.WINDOW, test.step)
    emf = two_tones(time, test.tones, twotone.tone_emf(test.powers[0]))
    path = tmp_path / "emf_only.dat"
    path.write_text(" time v(emf)\n" + "".join(f" {t:.15e} {e:.15e}\n" for t, e in zip(time, emf)))
    record = read_wrdata(path)
    with pytest.raises(MeasurementError, match="v\\(rfout\\)"):
        twotone.evaluate(test, [record, record], flat_gains(test))


def test_gain_sweep_without_the_product_frequency_fails(tmp_path):
    path = tmp_path / "gain.dat"
    frequencies = np.linspace(2e9, 4.5e9, 26)
    path.write_text(" frequency v(emf) v(emf) v(rfout) v(rfout)\n"
                    + "".join(f" {f:.8e} 1 0 2 0\n" for f in frequencies))
    with pytest.raises(MeasurementError, match="4.6 GHz"):
        twotone.small_signal_gains(read_wrdata(path), [4.4e9, 4.6e9])


def test_gain_sweep_read_back(tmp_path):
    path = tmp_path / "gain.dat"
    low, high, count = twotone.GAIN_SWEEP
    frequencies = np.linspace(low, high, count)
    path.write_text(" frequency v(emf) v(emf) v(rfout) v(rfout)\n"
                    + "".join(f" {f:.8e} 1 0 {f / 1e9:.6f} -1\n" for f in frequencies))
    gains = twotone.small_signal_gains(read_wrdata(path), [2.0e9, 4.3e9, 4.6e9])
    assert gains[4.3e9] == pytest.approx(4.3 - 1j)
    assert gains[2.0e9] == pytest.approx(2.0 - 1j)


# ============================================================================
# Decks and the bench
# ============================================================================

def test_tone_deck_holds_the_source_and_timing():
    test = twotone.IIP3
    deck = twotone.tone_deck("title", ".include cells.spice", test, twotone.tone_emf(-30), "out.dat")
    assert deck.startswith("title\n")
    assert "sin(0 0.02 4.4e+09)" in deck and "sin(0 0.02 4.5e+09)" in deck
    assert "isocan_tied" in deck and "mixer_load" in deck and "input_network" in deck
    stop = twotone.SETTLE + twotone.WINDOW
    fields = next(line for line in deck.splitlines() if line.startswith("tran ")).split()
    assert float(fields[2]) == pytest.approx(stop)
    assert float(fields[4]) == pytest.approx(test.step)
    assert "set num_threads=1" in deck


def test_bench_prints_no_withheld_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.twotone, "measure", lambda folder: {"iip3_dbm": None, "iip3_slope": 3.6, "iip2_dbm": 8.5})
    bench.main()
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["iip3_slope = 3.6", "iip2_dbm = 8.5"]


def test_bench_fails_without_its_folder(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches/twotone.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""
