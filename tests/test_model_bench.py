# ----------------------------------------------------------------------------
# test_model_bench.py : reading of the model bench's block runs
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from isocan import model
from isocan.checks import MeasurementError
from isocan.model import LOUT, NODE_COUNT, OUT, S5, VREF, X, Y

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PROBES = ["v(rfin)", "v(xlna.y)", "v(rfout)", "v(xlna.s5)", "v(lout)", "v(vref)",
          "v(xlna.g5)", "v(xlna.g2)", "v(xlna.g4)"]
INJECTIONS = ("ix", "iy", "io", "is", "il", "ir")
OMEGA = 2 * np.pi * bench.BLOCK_FREQUENCY


def test_probes_follow_the_node_order():
    assert bench.PROBES.split() == PROBES
    assert bench.INJECTIONS == INJECTIONS
    assert [bench.NODE_PROBES[node] for node in (X, Y, OUT, S5, LOUT, VREF)] == PROBES[:6]


def write_injection(path, voltages):
    header = " frequency     " + "".join(f" {name} {name}" for name in PROBES)
    row = f" {bench.BLOCK_FREQUENCY:.8e}" + "".join(f" {value.real:.12e} {value.imag:.12e}" for value in voltages)
    path.write_text(header + "\n" + row + "\n")


def write_block_runs(folder, admittance, gate, others=None):
    """Injection runs of a block whose g5, g2 and g4 follow the nodes by their maps."""
    others = others or {"g2": np.zeros(NODE_COUNT), "g4": np.zeros(NODE_COUNT)}
    impedance = np.linalg.inv(admittance)
    for column, name in enumerate(INJECTIONS):
        nodes = impedance[:, column]
        voltages = list(nodes) + [gate @ nodes, others["g2"] @ nodes, others["g4"] @ nodes]
        write_injection(folder / f"{name}.dat", voltages)


def test_nodal_matrices_read_back(tmp_path):
    conductance = np.array([[1.3e-3, -1.3e-3, 0, 0, 0, 0],
                            [30e-3, 4e-3, 0, 0, 0, 0],
                            [42e-3, 0, 15e-3, 0, -10e-3, 0],
                            [0, -6e-3, 0, 7.5e-3, 0, 0],
                            [0, 0, -10e-3, 0, 10e-3, 0],
                            [0, 0, 0, 0, 0, 0.6e-3]])
    capacitance = np.diag([390e-15, 180e-15, 2720e-15, 2600e-15, 20e-15, 2500e-15])
    capacitance[OUT, S5] = capacitance[S5, OUT] = -2500e-15
    gate = np.array([0, 0.9, 0, 0.06, 0, 0], dtype=complex)
    others = {"g2": np.array([0.8, 0.05, 0, 0, 0, 0], dtype=complex),
              "g4": np.array([0.85, 0, 0.01, 0, 0, 0], dtype=complex)}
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
    gate = NODE_COUNT
    matrix = np.zeros((gate + 1, gate + 1), dtype=complex)
    matrix[:gate, :gate] = (np.diag([1.3e-3, 4e-3, 15e-3, 7.5e-3, 2.3e-3, 0.6e-3])
                            + 1j * OMEGA * np.diag([390e-15, 180e-15, 220e-15, 100e-15, 20e-15, 2500e-15]))
    for node, capacitance in ((X, CC4), (None, CGS4), (OUT, CGD4)):
        admittance = 1j * OMEGA * capacitance
        matrix[gate, gate] += admittance
        if node is not None:
            matrix[node, node] += admittance
            matrix[node, gate] -= admittance
            matrix[gate, node] -= admittance
    impedance = np.linalg.inv(matrix)
    for column, name in enumerate(INJECTIONS):
        nodes = impedance[:gate, column]
        write_injection(tmp_path / f"{name}.dat", list(nodes) + [0, 0, impedance[gate, column]])


def test_cc4_division_is_cc4_over_the_gate_total(tmp_path):
    divided_block(tmp_path)
    _, _, maps = bench.nodal_matrices(tmp_path)
    maps["g2"] = np.array([0.5, 0, 0, 0, 0, 0])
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
    admittance = np.eye(NODE_COUNT) * 1e-3
    write_block_runs(tmp_path, admittance, np.zeros(NODE_COUNT))
    (tmp_path / "is.dat").unlink()
    with pytest.raises((MeasurementError, OSError)):
        bench.nodal_matrices(tmp_path)


def test_garbled_injection_fails(tmp_path):
    admittance = np.eye(NODE_COUNT) * 1e-3
    write_block_runs(tmp_path, admittance, np.zeros(NODE_COUNT))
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


LOUT_DECK = """* output inductor
.subckt isocan_lout top bottom
LOUT   top  mid     3.5n
ROUT   mid  bottom  9.9     ; Q = 10 at 4.5 GHz
COUT   top  bottom  40f
.ends isocan_lout
"""


def test_inductor_model_values(tmp_path):
    path = tmp_path / "lout.sp"
    path.write_text(LOUT_DECK)
    inductor = bench.read_inductor(path)
    assert (inductor.inductance, inductor.resistance, inductor.capacitance) == pytest.approx((3.5e-9, 9.9, 40e-15))


def test_inductor_without_its_capacitance_fails(tmp_path):
    path = tmp_path / "lout.sp"
    path.write_text(LOUT_DECK.replace("COUT", "* COUT"))
    with pytest.raises(MeasurementError):
        bench.read_inductor(path)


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


def test_path_surfaces_read_each_node(tmp_path):
    # S5 draws M6's current less M5's: 1.5 mA - (1.5 mA + 6 mS u + 3 mS u w
    # - 7.5 mS w) + 0.4 mS w from M6's drain
    control, node = grid_points()
    aux = 1e-3 + 40e-3 * control + 2e-3 * node + 50e-3 * control ** 2 + 9e-3 * control * node
    drawn = -6e-3 * control + 7.9e-3 * node - 3e-3 * control * node
    write_table(tmp_path / "grid_input.dat", control,
                {"v(dx)": control, "v(dy)": node, "i(vmy)": 30e-3 * control + 27e-3 * control ** 2})
    write_table(tmp_path / "grid_aux.dat", control, {"v(dx)": control, "v(do)": node, "i(vmo)": aux})
    write_table(tmp_path / "grid_follower.dat", control, {"v(d5)": control, "v(ds)": node, "i(vms)": drawn})
    input_path, aux_path, follower_path = bench.path_surfaces(tmp_path)
    assert input_path.coefficients[2, 0] == pytest.approx(27e-3, rel=1e-6)
    assert aux_path.coefficients[1, 1] == pytest.approx(9e-3, rel=1e-6)
    assert aux_path.coefficients[2, 0] == pytest.approx(50e-3, rel=1e-6)
    assert follower_path.c1 == pytest.approx(-6e-3, rel=1e-6)
    assert follower_path.coefficients[0, 1] == pytest.approx(7.9e-3, rel=1e-6)
    assert follower_path.coefficients[1, 1] == pytest.approx(-3e-3, rel=1e-6)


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


def write_gate_runs(folder, name, by_control, by_node):
    """Reactive currents of the gates at X, written as the bench's drawn_x."""
    write_charge_runs(folder, name, by_control, by_node)
    for part in ("control", "node"):
        path = folder / f"charge_{name}_{part}.dat"
        path.write_text(path.read_text().replace("i(vmo) i(vmo)", "drawn_x drawn_x", 1))


def test_gate_charges_count_x_alone_once(tmp_path):
    # both grids hold q = 400f x - 90f x^2, the first adds 20f x y and the
    # second 35f x o
    write_gate_runs(tmp_path, "input_gate", lambda u, w: 400e-15 - 180e-15 * u + 20e-15 * w,
                    lambda u, w: 20e-15 * u)
    write_gate_runs(tmp_path, "aux_gate", lambda u, w: 400e-15 - 180e-15 * u + 35e-15 * w,
                    lambda u, w: 35e-15 * u)
    input_gate, aux_gate = bench.gate_charges(tmp_path)
    assert input_gate.coefficients[2, 0] == pytest.approx(-90e-15, rel=1e-6)
    assert input_gate.coefficients[1, 1] == pytest.approx(20e-15, rel=1e-6)
    assert np.all(aux_gate.coefficients[:, 0] == 0)
    assert aux_gate.coefficients[1, 1] == pytest.approx(35e-15, rel=1e-6)


def test_gate_current_refers_m2_and_m4_to_x():
    expression = bench.gate_current({"g2": (0.84, 0.01), "g4": (0.77, 0.02)})
    assert expression == "i(vmx) + 0.840000 * i(vm2) + 0.770000 * i(vm4)"
    loops = bench.charge_loops("vdx", "vdy", "drawn_x", "input_gate", expression)
    assert loops.count(f"let drawn_x = {expression}") == 2
    assert "wrdata charge_input_gate_control.dat drawn_x du dw" in loops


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
    transistors = {"iip3_dbm": -1.0, "iip3_slope": 3.1, "iip2_at_4g5_dbm": None, "iip2_slope": 1.4}
    errors = bench.agreement(figures, transistors)
    assert errors == {"iip3_error_db": pytest.approx(1.5)}


def test_agreement_of_both_intercepts():
    figures = {"model_iip3_dbm": -3.2, "iip2_dbm": 4.5}
    transistors = {"iip3_dbm": -3.6, "iip3_slope": 2.95, "iip2_at_4g5_dbm": 4.8, "iip2_slope": 1.96}
    errors = bench.agreement(figures, transistors)
    assert errors == {"iip3_error_db": pytest.approx(0.4), "iip2_error_db": pytest.approx(0.3)}


TWOTONE_FIGURES = {"iip3_dbm": -3.57, "iip3_slope": 2.95, "iip3_at_4g3_dbm": -2.77, "iip3_at_4g6_dbm": -3.57,
                   "iip2_dbm": 4.78, "iip2_slope": 1.96, "iip2_at_4g5_dbm": 4.78}


def test_transistor_figures_keep_the_two_tone_names(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(bench.twotone, "measure", lambda folder, includes: dict(TWOTONE_FIGURES))
    figures = bench.transistor_figures(tmp_path)
    assert "iip2_dbm" not in figures
    assert figures["iip3_dbm"] == -3.57
    assert figures["iip2_at_4g5_dbm"] == 4.78
    assert set(figures) == set(TWOTONE_FIGURES) - {"iip2_dbm"}


# ============================================================================
# Channel noise
# ============================================================================

def noisy_core():
    """Rf 775 ohm, gm_in 30 mS, gm3 + gm4 45 mS, RL 50 ohm, gm5 6.5 mS."""
    conductance = np.zeros((NODE_COUNT, NODE_COUNT))
    conductance[np.ix_([X, Y], [X, Y])] = [[1 / 775, -1 / 775], [30e-3 - 1 / 775, 1 / 775 + 3e-3]]
    conductance[np.ix_([OUT, LOUT], [OUT, LOUT])] = [[1 / 50 + 3e-3, -1 / 50], [-1 / 50, 1 / 50]]
    conductance[OUT, X] = 45e-3
    conductance[S5, S5] = 7.5e-3
    conductance[VREF, VREF] = 0.6e-3
    core = model.Core(conductance=conductance, capacitance=np.zeros((NODE_COUNT, NODE_COUNT)),
                      follower_gate=np.zeros(NODE_COUNT), input_path=model.Path(), aux_path=model.Path(),
                      follower_path=model.Path(-6.5e-3), temperature=27.0)
    return core


def test_channel_noise_from_the_holds(tmp_path):
    core = noisy_core()
    four_kt = 4 * model.BOLTZMANN * model.kelvin(27.0)
    at_y = four_kt * (1.33 * 30e-3 + 1 / 775)
    at_out = four_kt * (1.27 * 45e-3 + 1 / 50)
    at_s5 = four_kt * 1.6 * 6.5e-3
    for name, density in (("noise_y.dat", at_y), ("noise_out.dat", at_out), ("noise_s5.dat", at_s5)):
        (tmp_path / name).write_text(f" frequency onoise_spectrum\n 4.5e9 {np.sqrt(density):.12e}\n")
    assert bench.channel_noise(tmp_path, core) == pytest.approx((1.33, 1.27, 1.6), rel=1e-9)


def test_channel_noise_without_s5_fails(tmp_path):
    four_kt = 4 * model.BOLTZMANN * model.kelvin(27.0)
    for name, density in (("noise_y.dat", four_kt * 0.05), ("noise_out.dat", four_kt * 0.1)):
        (tmp_path / name).write_text(f" frequency onoise_spectrum\n 4.5e9 {np.sqrt(density):.12e}\n")
    with pytest.raises(OSError):
        bench.channel_noise(tmp_path, noisy_core())
