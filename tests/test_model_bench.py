# ----------------------------------------------------------------------------
# test_model_bench.py : reading of the model bench's block runs
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from isocan.checks import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PROBES = ["v(rfin)", "v(xlna.y)", "v(rfout)", "v(lout)", "v(xlna.g5)"]


def write_injection(path, voltages):
    header = " frequency     " + "".join(f" {name} {name}" for name in PROBES)
    row = f" {bench.BLOCK_FREQUENCY:.8e}" + "".join(f" {value.real:.12e} {value.imag:.12e}" for value in voltages)
    path.write_text(header + "\n" + row + "\n")


def write_block_runs(folder, admittance, gate):
    impedance = np.linalg.inv(admittance)
    for column, name in enumerate(("ix", "iy", "io", "il")):
        voltages = list(impedance[:, column]) + [gate @ impedance[:, column]]
        write_injection(folder / f"{name}.dat", voltages)


def test_nodal_matrices_read_back(tmp_path):
    omega = 2 * np.pi * bench.BLOCK_FREQUENCY
    conductance = np.array([[1.3e-3, -1.3e-3, 0, 0], [30e-3, 4e-3, 0, 0],
                            [42e-3, -8e-3, 15e-3, -2.2e-3], [0, 0, -2.2e-3, 2.3e-3]])
    capacitance = np.diag([390e-15, 180e-15, 220e-15, 20e-15])
    gate = np.array([0, 0.9, 0.1, 0], dtype=complex)
    write_block_runs(tmp_path, conductance + 1j * omega * capacitance, gate)
    read_conductance, read_capacitance, read_gate = bench.nodal_matrices(tmp_path)
    assert np.allclose(read_conductance, conductance, atol=1e-9)
    assert np.allclose(read_capacitance, capacitance, atol=1e-19)
    assert np.allclose(read_gate, gate, atol=1e-9)


def test_missing_injection_fails(tmp_path):
    admittance = np.eye(4) * 1e-3
    write_block_runs(tmp_path, admittance, np.zeros(4))
    (tmp_path / "io.dat").unlink()
    with pytest.raises((MeasurementError, OSError)):
        bench.nodal_matrices(tmp_path)


def test_garbled_injection_fails(tmp_path):
    admittance = np.eye(4) * 1e-3
    write_block_runs(tmp_path, admittance, np.zeros(4))
    text = (tmp_path / "iy.dat").read_text().replace("e+", "e+e", 1)
    (tmp_path / "iy.dat").write_text(text)
    with pytest.raises(MeasurementError):
        bench.nodal_matrices(tmp_path)


def test_netlist_origin(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    netlist.write_text("* isocan_lna, extracted by Magic\n* isocan_bias, extracted by Magic\n")
    assert bench.source_of_blocks() == "layout"
    netlist.write_text("* isocan_lna, extracted by Magic\n* isocan_bias\n")
    assert bench.source_of_blocks() == "schematic"


def test_inductor_model_values():
    inductor = bench.read_inductor()
    assert (inductor.inductance, inductor.resistance, inductor.capacitance) == pytest.approx((3e-9, 8.5, 20e-15))
