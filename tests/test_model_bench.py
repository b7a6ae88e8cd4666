# ----------------------------------------------------------------------------
# test_model_bench.py : reading of the model bench's block runs
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from isocan import model
from isocan.checks import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PROBES = ["v(rfin)", "v(xlna.y)", "v(rfout)", "v(lout)", "v(xlna.g5)", "v(xlna.g2)", "v(xlna.g4)"]
OMEGA = 2 * np.pi * bench.BLOCK_FREQUENCY


def write_injection(path, voltages):
    header = " frequency     " + "".join(f" {name} {name}" for name in PROBES)
    row = f" {bench.BLOCK_FREQUENCY:.8e}" + "".join(f" {value.real:.12e} {value.imag:.12e}" for value in voltages)
    path.write_text(header + "\n" + row + "\n")


def write_block_runs(folder, admittance, gate, others=None):
    """Injection runs of a block whose g5, g2 and g4 follow the nodes by their maps."""
    others = others or {"g2": np.zeros(4), "g4": np.zeros(4)}
    impedance = np.linalg.inv(admittance)
    for column, name in enumerate(("ix", "iy", "io", "il")):
        nodes = impedance[:, column]
        voltages = list(nodes) + [gate @ nodes, others["g2"] @ nodes, others["g4"] @ nodes]
        write_injection(folder / f"{name}.dat", voltages)


def test_nodal_matrices_read_back(tmp_path):
    conductance = np.array([[1.3e-3, -1.3e-3, 0, 0], [30e-3, 4e-3, 0, 0],
                            [42e-3, -8e-3, 15e-3, -2.2e-3], [0, 0, -2.2e-3, 2.3e-3]])
    capacitance = np.diag([390e-15, 180e-15, 220e-15, 20e-15])
    gate = np.array([0, 0.9, 0.1, 0], dtype=complex)
    others = {"g2": np.array([0.8, 0.05, 0, 0], dtype=complex), "g4": np.array([0.85, 0, 0.01, 0], dtype=complex)}
    write_block_runs(tmp_path, conductance + 1j * OMEGA * capacitance, gate, others)
    read_conductance, read_capacitance, maps = bench.nodal_matrices(tmp_path)
    assert np.allclose(read_conductance, conductance, atol=1e-9)
    assert np.allclose(read_capacitance, capacitance, atol=1e-19)
    assert np.allclose(maps["g5"], gate, atol=1e-9)
    assert np.allclose(maps["g2"], others["g2"], atol=1e-9)
    assert np.allclose(maps["g4"], others["g4"], atol=1e-9)


# ============================================================================
# CC4's division
# ============================================================================

CC4, CGS4, CGD4 = 730e-15, 60e-15, 12e-15


def divided_block(tmp_path):
    """A block with M4's gate as a fifth node: CC4 from X, Cgs4 to ground and
    Cgd4 to OUT. Its injection runs see the gate only through its voltage."""
    five = np.zeros((5, 5), dtype=complex)
    five[:4, :4] = np.diag([1.3e-3, 4e-3, 15e-3, 2.3e-3]) + 1j * OMEGA * np.diag([390e-15, 180e-15, 220e-15, 20e-15])
    gate = 4
    for node, capacitance in ((0, CC4), (None, CGS4), (2, CGD4)):
        admittance = 1j * OMEGA * capacitance
        five[gate, gate] += admittance
        if node is not None:
            five[node, node] += admittance
            five[node, gate] -= admittance
            five[gate, node] -= admittance
    impedance = np.linalg.inv(five)
    for column, name in enumerate(("ix", "iy", "io", "il")):
        nodes = impedance[:4, column]
        write_injection(tmp_path / f"{name}.dat", list(nodes) + [0, 0, impedance[gate, column]])


def test_cc4_division_is_cc4_over_the_gate_total(tmp_path):
    divided_block(tmp_path)
    _, _, maps = bench.nodal_matrices(tmp_path)
    maps["g2"] = np.array([0.5, 0, 0, 0])
    divisions = bench.gate_divisions(maps)
    total = CC4 + CGS4 + CGD4
    assert divisions["g4"][0] == pytest.approx(CC4 / total, rel=1e-9)
    assert divisions["g4"][1] == pytest.approx(CGD4 / total, rel=1e-9)


def test_gate_that_does_not_follow_x_fails(tmp_path):
    divided_block(tmp_path)
    _, _, maps = bench.nodal_matrices(tmp_path)
    with pytest.raises(MeasurementError):
        bench.gate_divisions(maps)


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
    assert (inductor.inductance, inductor.resistance, inductor.capacitance) == pytest.approx((8e-9, 22.6, 40e-15))


# ============================================================================
# Grids
# ============================================================================

def grid_points(span=0.08, step=0.01):
    values = np.arange(-round(span / step), round(span / step) + 1) * step
    control, node = np.meshgrid(values, values)
    return control.ravel(), node.ravel()


def write_table(path, scale, columns):
    names = list(columns)
    lines = [" v-sweep " + " ".join(names)]
    for index, value in enumerate(scale):
        lines.append(f" {value:.12e} " + " ".join(f"{columns[name][index]:.12e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def test_path_surfaces_take_m5_out_of_out(tmp_path):
    control, node = grid_points()
    aux = 1e-3 + 40e-3 * control + 2e-3 * node + 50e-3 * control ** 2 + 9e-3 * control * node
    follower = 2e-3 + 9e-3 * control - 10e-3 * node + 70e-3 * control * node - 40e-3 * node ** 2
    at_rest = 2e-3 - 10e-3 * node - 40e-3 * node ** 2
    write_table(tmp_path / "grid_input.dat", control,
                {"v(dx)": control, "v(dy)": node, "i(vmy)": 30e-3 * control + 27e-3 * control ** 2})
    write_table(tmp_path / "grid_aux.dat", control,
                {"v(dx)": control, "v(do)": node, "i(vmo)": aux + at_rest, "i(v5)": -at_rest})
    write_table(tmp_path / "grid_follower.dat", control,
                {"v(d5)": control, "v(do)": node, "i(v5)": -follower})
    input_path, aux_path, follower_path = bench.path_surfaces(tmp_path)
    assert input_path.coefficients[2, 0] == pytest.approx(27e-3, rel=1e-6)
    assert aux_path.coefficients[1, 1] == pytest.approx(9e-3, rel=1e-6)
    assert aux_path.coefficients[2, 0] == pytest.approx(50e-3, rel=1e-6)
    assert follower_path.c1 == pytest.approx(9e-3, rel=1e-6)
    assert follower_path.coefficients[0, 2] == pytest.approx(-40e-3, rel=1e-6)


def write_charge_runs(folder, name, charge_by_control, charge_by_node, drop=0):
    control, node = grid_points(bench.GRID_SPAN, bench.CHARGE_STEP)
    control, node = control[drop:], node[drop:]
    for part, derivative in (("control", charge_by_control), ("node", charge_by_node)):
        current = 1j * OMEGA * derivative(control, node)
        lines = [" frequency i(vmo) i(vmo) du dw"]
        lines += [f" {bench.BLOCK_FREQUENCY:.8e} {value.real:.12e} {value.imag:.12e} {u:.6e} {w:.6e}"
                  for value, u, w in zip(current, control, node)]
        (folder / f"charge_{name}_{part}.dat").write_text("\n".join(lines) + "\n")


def test_charge_surface_from_reactive_currents(tmp_path):
    # q = 200f u - 80f u^2 + 30f u w + 40f w^2
    write_charge_runs(tmp_path, "aux", lambda u, w: 200e-15 - 160e-15 * u + 30e-15 * w,
                      lambda u, w: 30e-15 * u + 80e-15 * w)
    charge = bench.charge_surface(tmp_path, "aux", "i(vmo)")
    assert charge.coefficients[2, 0] == pytest.approx(-80e-15, rel=1e-6)
    assert charge.coefficients[1, 1] == pytest.approx(30e-15, rel=1e-6)
    assert charge.coefficients[0, 2] == pytest.approx(40e-15, rel=1e-6)


def test_charge_grid_short_of_points_fails(tmp_path):
    write_charge_runs(tmp_path, "aux", lambda u, w: 0 * u + 1e-13, lambda u, w: 0 * u + 1e-13, drop=1)
    with pytest.raises(MeasurementError):
        bench.charge_surface(tmp_path, "aux", "i(vmo)")


# ============================================================================
# Samples and agreement
# ============================================================================

def test_only_the_corner_itself_is_nominal(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/spec/model/tt")
    assert bench.nominal_sample()
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/spec/model/tt_sample_3")
    assert not bench.nominal_sample()


def test_agreement_leaves_out_an_untrusted_intercept():
    figures = {"model_iip3_dbm": 0.5, "iip2_dbm": 9.0}
    transistors = {"twotone_iip3_dbm": -1.0, "twotone_iip3_slope": 3.1,
                   "twotone_iip2_dbm": None, "twotone_iip2_slope": 1.4}
    errors = bench.agreement(figures, transistors)
    assert errors == {"iip3_error_db": pytest.approx(1.5)}


# ============================================================================
# Channel noise
# ============================================================================

def test_channel_noise_from_the_holds(tmp_path):
    conductance = np.array([[1 / 775, -1 / 775, 0, 0], [30e-3 - 1 / 775, 1 / 775 + 3e-3, 0, 0],
                            [45e-3, 0, 1 / 680 + 10e-3, -1 / 680], [0, 0, -1 / 680, 1 / 680]])
    core = model.Core(conductance=conductance, capacitance=np.zeros((4, 4)), follower_gate=np.zeros(4),
                      input_path=model.Path(), aux_path=model.Path(), follower_path=model.Path(-6.5e-3),
                      temperature=27.0)
    four_kt = 4 * model.BOLTZMANN * model.kelvin(27.0)
    at_y = four_kt * (1.33 * core.gm_in + 1 / core.rf)
    at_out = four_kt * (1.27 * (core.gm_aux + core.gm5) + 1 / core.rl)
    for name, density in (("noise_y.dat", at_y), ("noise_out.dat", at_out)):
        (tmp_path / name).write_text(f" frequency onoise_spectrum\n 4.5e9 {np.sqrt(density):.12e}\n")
    assert bench.channel_noise(tmp_path, core) == pytest.approx((1.33, 1.27), rel=1e-9)
