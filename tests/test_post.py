# ----------------------------------------------------------------------------
# test_post.py : command-line figures of the ac, noise and sp benches
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from isocan.post import main

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
NEAR_ZERO = 1e-9


def run(capsys, monkeypatch, bench, folder=CASES, temperature="16.85"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if temperature is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    status = main([bench])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, output.err


def folder_with(tmp_path, name, text):
    (tmp_path / name).write_text(text)
    return tmp_path


def write_table(path, frequency, vectors):
    """Complex vectors in the form of wrdata with wr_singlescale and wr_vecnames."""
    names, columns = ["frequency"], [frequency]
    for name, values in vectors.items():
        names += [name, name]
        columns += [np.real(values), np.imag(values)]
    rows = [" ".join(f"{value: .8e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def rc_folder(tmp_path):
    """The rc.cir band sample with its 2.4 GHz point, 0.5 / (1 + j w 25 ohm 1 pF)."""
    shutil.copy(CASES / "ac.dat", tmp_path / "ac.dat")
    frequency = np.array([2.4e9])
    write_table(tmp_path / "ac_2g4.dat", frequency,
                {"v(emf)": np.ones(1), "v(rfout)": 0.5 / (1 + 2j * np.pi * frequency * 25e-12)})
    return tmp_path


def sp_grid(stop):
    """Frequencies of sp dec 20 100e6 stop, which ends at the last point below stop."""
    count = int(np.floor(20 * np.log10(stop / 100e6) + 1e-9)) + 1
    return 100e6 * 10 ** (np.arange(count) / 20)


def write_sp(folder, frequency, s11, s21, s12, s22):
    write_table(folder / "sp.dat", frequency,
                {"S_1_1": s11, "S_2_1": s21, "S_1_2": s12, "S_2_2": s22})
    return folder


# ============================================================================
# Figures from the samples
# ============================================================================

def test_ac(capsys, monkeypatch, tmp_path):
    status, figures, error = run(capsys, monkeypatch, "ac", rc_folder(tmp_path))
    assert status == 0 and error == ""
    assert list(figures) == ["gain_min_db", "gain_4g5_db", "gain_tilt_db", "gain_2g4_db"]
    assert figures["gain_min_db"] == pytest.approx(-2.6248, abs=2e-3)
    assert figures["gain_4g5_db"] == pytest.approx(-1.7599, abs=1e-3)

    # w RC = 0.48695 at 3.1 GHz and 0.91106 at 5.8 GHz: -0.92411 less -2.62459 dB
    assert figures["gain_tilt_db"] == pytest.approx(1.7005, abs=2e-3)

    # w RC = 0.37699 at 2.4 GHz: -10 log10(1.142122)
    assert figures["gain_2g4_db"] == pytest.approx(-0.57713, abs=1e-4)


def test_noise(capsys, monkeypatch):
    status, figures, _ = run(capsys, monkeypatch, "noise")
    assert status == 0
    assert figures == pytest.approx({"nf_max_db": 3.0103, "nf_4g5_db": 3.0103}, abs=1e-4)


def test_noise_at_another_corner(capsys, monkeypatch):
    # The sample was run at 290 K; read as 27 C, the source takes 300.15 K of it
    status, figures, _ = run(capsys, monkeypatch, "noise", temperature="27")
    assert status == 0
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(3 - 300.15 / 290), abs=1e-4)


def sample_two_port(frequency):
    """Network of amp_sp.cir from its admittance matrix."""
    omega = 2 * np.pi * frequency
    gf, gm, go = 1 / 300, 30e-3, 1 / 500
    y = np.empty((frequency.size, 2, 2), dtype=complex)
    y[:, 0, 0] = gf + 1j * omega * 0.3e-12
    y[:, 0, 1] = -gf
    y[:, 1, 0] = gm - gf
    y[:, 1, 1] = gf + go + 1j * omega * 0.1e-12
    grid = skrf.Frequency.from_f(frequency, unit="hz")
    return grid, skrf.Network(frequency=grid, s=skrf.network.y2s(y, z0=50), z0=50)


def test_sp(capsys, monkeypatch, tmp_path):
    _, network = sample_two_port(sp_grid(45e9))
    s = network.s
    folder = write_sp(tmp_path, network.f, s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1])
    status, figures, _ = run(capsys, monkeypatch, "sp", folder)
    assert status == 0
    assert list(figures) == ["s11_max_db", "mu_min", "mu_min_ghz", "mu_prime_min", "mu_prime_min_ghz",
                             "mu_min_40g", "mu_min_40g_ghz", "mu_prime_min_40g", "mu_prime_min_40g_ghz"]

    # Input match on a dense grid, the load joined by scikit-rf
    grid, network = sample_two_port(np.linspace(3.1e9, 5.8e9, 541))
    impedance = 1 / (1e-3 + 2j * np.pi * grid.f * 200e-15)
    load = skrf.Network(frequency=grid, z0=50,
                        s=((impedance - 50) / (impedance + 50)).reshape(-1, 1, 1))
    loaded = skrf.network.connect(network, 1, load, 0).s[:, 0, 0]
    worst = np.maximum(abs(network.s[:, 0, 0]), abs(loaded)).max()
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(worst), abs=1e-3)

    # Stability, both factors worst at the top of each band
    for top, suffix in ((20e9, ""), (40e9, "_40g")):
        _, network = sample_two_port(np.geomspace(0.1e9, top, 2001))
        s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
        s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
        delta = s11 * s22 - s12 * s21
        mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conj()) + abs(s12 * s21))
        mu_prime = (1 - abs(s22) ** 2) / (abs(s11 - delta * s22.conj()) + abs(s12 * s21))
        assert figures["mu_min" + suffix] == pytest.approx(mu.min(), abs=1e-3)
        assert figures["mu_prime_min" + suffix] == pytest.approx(mu_prime.min(), abs=1e-3)
        assert figures["mu_min" + suffix + "_ghz"] == pytest.approx(top / 1e9, rel=0.02)
        assert figures["mu_prime_min" + suffix + "_ghz"] == pytest.approx(top / 1e9, rel=0.02)


def dipped_two_port(frequency, dips):
    """S-parameters with mu = mu' = 10 but at the dips, each (index, S11, S22, S12 S21).

    With S22 = 0, mu = (1 - |S11|) / |S12 S21| and mu' = 1 / (|S11| + |S12 S21|),
    and the other way round with S11 = 0. NEAR_ZERO stands for a zero, which
    the input match cannot take in dB.
    """
    s11 = np.full(frequency.size, NEAR_ZERO, dtype=complex)
    s22 = np.full(frequency.size, NEAR_ZERO, dtype=complex)
    s12 = np.full(frequency.size, 0.1, dtype=complex)
    s21 = np.full(frequency.size, 1.0, dtype=complex)
    for index, input_side, output_side, loop in dips:
        s11[index], s22[index], s21[index] = input_side, output_side, loop / 0.1
    return s11, s21, s12, s22


# Points of the sweep: 5.01187 and 10 GHz inside 20 GHz, 31.6228 and 35.4813 GHz beyond.
# A deep dip gives 0.5 (S11 or S22 of 0.5, loop 1) against 2/3 for the other
# factor; a shallow one gives 0.8 (0.2, loop 1) against 1/1.2.
@pytest.mark.parametrize("inside, beyond", [(0.2, 0.5), (0.5, 0.2)])
def test_sp_stability_bands_by_hand(capsys, monkeypatch, tmp_path, inside, beyond):
    frequency = sp_grid(45e9)
    dips = [(34, inside, NEAR_ZERO, 1.0), (40, NEAR_ZERO, inside, 1.0),
            (50, beyond, NEAR_ZERO, 1.0), (51, NEAR_ZERO, beyond, 1.0)]
    folder = write_sp(tmp_path, frequency, *dipped_two_port(frequency, dips))
    status, figures, error = run(capsys, monkeypatch, "sp", folder)
    assert status == 0 and error == ""

    # 0.1 to 20 GHz sees only the dips inside
    low = 1 - inside
    assert figures["mu_min"] == pytest.approx(low, abs=1e-6)
    assert figures["mu_min_ghz"] == pytest.approx(5.01187, abs=1e-4)
    assert figures["mu_prime_min"] == pytest.approx(low, abs=1e-6)
    assert figures["mu_prime_min_ghz"] == pytest.approx(10, abs=1e-4)

    # 0.1 to 40 GHz takes the deeper pair, wherever it sits
    deep = 1 - max(inside, beyond)
    mu_at, mu_prime_at = (31.6228, 35.4813) if beyond > inside else (5.01187, 10)
    assert figures["mu_min_40g"] == pytest.approx(deep, abs=1e-6)
    assert figures["mu_min_40g_ghz"] == pytest.approx(mu_at, abs=1e-4)
    assert figures["mu_prime_min_40g"] == pytest.approx(deep, abs=1e-6)
    assert figures["mu_prime_min_40g_ghz"] == pytest.approx(mu_prime_at, abs=1e-4)


def test_sp_ending_short_of_40_ghz_fails(capsys, monkeypatch, tmp_path):
    # sp dec 20 100e6 40e9 stops at 39.8 GHz
    frequency = sp_grid(40e9)
    assert frequency[-1] == pytest.approx(39.81e9, rel=1e-3)
    folder = write_sp(tmp_path, frequency, *dipped_two_port(frequency, []))
    status, figures, error = run(capsys, monkeypatch, "sp", folder)
    assert status == 1 and figures == {}
    assert "does not cover the band 1e+08 to 4e+10 Hz" in error


def test_command_line(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(rc_folder(tmp_path)))
    result = subprocess.run([sys.executable, "-m", "isocan.post", "ac"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines()[0].startswith("gain_min_db = -2.62")


def test_command_line_failure():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "isocan.post", "ac"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "SIGNOFF_DIR" in result.stderr


# ============================================================================
# Failures
# ============================================================================

@pytest.mark.parametrize("bench", ["ac", "noise", "sp"])
def test_missing_file(capsys, monkeypatch, tmp_path, bench):
    status, figures, error = run(capsys, monkeypatch, bench, folder=tmp_path)
    assert status == 1 and figures == {}
    assert "FileNotFoundError" in error and error.count("\n") == 1


def test_unknown_bench(capsys, monkeypatch):
    status, figures, error = run(capsys, monkeypatch, "wake")
    assert status == 1 and figures == {} and "usage" in error


def test_missing_temperature(capsys, monkeypatch):
    status, figures, error = run(capsys, monkeypatch, "noise", temperature=None)
    assert status == 1 and figures == {} and "SIGNOFF_TEMP" in error


def test_garbled_temperature(capsys, monkeypatch):
    status, figures, _ = run(capsys, monkeypatch, "noise", temperature="warm")
    assert status == 1 and figures == {}


def test_missing_vector(capsys, monkeypatch, tmp_path):
    lines = (CASES / "sp.dat").read_text().splitlines()
    cut = "\n".join(" ".join(line.split()[:7]) for line in lines) + "\n"
    status, figures, error = run(capsys, monkeypatch, "sp", folder_with(tmp_path, "sp.dat", cut))
    assert status == 1 and figures == {} and "no vector S_2_2" in error


def test_real_vector_where_complex_expected(capsys, monkeypatch, tmp_path):
    text = " frequency v(emf) v(rfout)\n 3e9 1 1\n 6e9 1 1\n"
    status, figures, error = run(capsys, monkeypatch, "ac", folder_with(tmp_path, "ac.dat", text))
    assert status == 1 and figures == {} and "expected complex" in error


def test_time_scale_where_frequency_expected(capsys, monkeypatch, tmp_path):
    shutil.copy(CASES / "tran.dat", tmp_path / "noise.dat")
    status, figures, error = run(capsys, monkeypatch, "noise", folder=tmp_path)
    assert status == 1 and "expected frequency" in error


def test_garbled_file(capsys, monkeypatch, tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "ac.dat")
    status, figures, error = run(capsys, monkeypatch, "ac", folder=tmp_path)
    assert status == 1 and figures == {} and "not a number" in error


def test_nan_in_file(capsys, monkeypatch, tmp_path):
    text = (CASES / "noise.dat").read_text().replace("1.26552451e-09", "nan", 1)
    status, figures, error = run(capsys, monkeypatch, "noise",
                                 folder_with(tmp_path, "noise.dat", text))
    assert status == 1 and figures == {} and "not finite" in error


def test_missing_2g4_point(capsys, monkeypatch, tmp_path):
    shutil.copy(CASES / "ac.dat", tmp_path / "ac.dat")
    status, figures, error = run(capsys, monkeypatch, "ac", folder=tmp_path)
    assert status == 1 and figures == {}
    assert "FileNotFoundError" in error and "ac_2g4.dat" in error


@pytest.mark.parametrize("text, message", [
    (" frequency v(emf) v(emf) v(rfout) v(rfout)\n 2.5e9 1 0 0.5 -0.1\n", "outside the sweep"),
    (" frequency v(emf) v(rfout)\n 2.4e9 1 0.5\n", "expected complex"),
    (" frequency v(emf) v(emf) v(rfout) v(rfout)\n", "no data rows"),
    (" frequency v(emf) v(emf) v(rfout) v(rfout)\n 2.4e9 1 0 0.4.9 -0.1\n", "not a number"),
    (" frequency v(emf) v(emf) v(out) v(out)\n 2.4e9 1 0 0.5 -0.1\n", "no vector v(rfout)"),
])
def test_garbled_2g4_point(capsys, monkeypatch, tmp_path, text, message):
    folder = rc_folder(tmp_path)
    (folder / "ac_2g4.dat").write_text(text)
    status, figures, error = run(capsys, monkeypatch, "ac", folder)
    assert status == 1 and figures == {} and message in error
