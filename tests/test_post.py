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


# ============================================================================
# Figures from the samples
# ============================================================================

def test_ac(capsys, monkeypatch):
    status, figures, error = run(capsys, monkeypatch, "ac")
    assert status == 0 and error == ""
    assert list(figures) == ["gain_min_db", "gain_4g5_db"]
    assert figures["gain_min_db"] == pytest.approx(-2.6248, abs=2e-3)
    assert figures["gain_4g5_db"] == pytest.approx(-1.7599, abs=1e-3)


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


def test_sp(capsys, monkeypatch):
    status, figures, _ = run(capsys, monkeypatch, "sp")
    assert status == 0
    assert list(figures) == ["s11_max_db", "mu_min", "mu_min_ghz", "mu_prime_min", "mu_prime_min_ghz"]

    # Input match on a dense grid, the load joined by scikit-rf
    grid, network = sample_two_port(np.linspace(3.1e9, 5.8e9, 541))
    impedance = 1 / (1e-3 + 2j * np.pi * grid.f * 200e-15)
    load = skrf.Network(frequency=grid, z0=50,
                        s=((impedance - 50) / (impedance + 50)).reshape(-1, 1, 1))
    loaded = skrf.network.connect(network, 1, load, 0).s[:, 0, 0]
    worst = np.maximum(abs(network.s[:, 0, 0]), abs(loaded)).max()
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(worst), abs=1e-3)

    # Stability, both factors worst at 20 GHz
    _, network = sample_two_port(np.geomspace(0.1e9, 20e9, 2001))
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conj()) + abs(s12 * s21))
    mu_prime = (1 - abs(s22) ** 2) / (abs(s11 - delta * s22.conj()) + abs(s12 * s21))
    assert figures["mu_min"] == pytest.approx(mu.min(), abs=1e-3)
    assert figures["mu_prime_min"] == pytest.approx(mu_prime.min(), abs=1e-3)
    assert figures["mu_min_ghz"] == pytest.approx(20, rel=0.02)
    assert figures["mu_prime_min_ghz"] == pytest.approx(20, rel=0.02)


def test_command_line():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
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
