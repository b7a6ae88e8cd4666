#!/usr/bin/env python3
# ============================================================================
# model.py : behavioural model against the extracted transistors
# ============================================================================
# Every model parameter comes from runs of the blocks below at this corner and
# sample. The amplifier's own gain at 4.5 GHz, and at the corner's own sample
# its two-tone intercepts, are run only as the references that the model is
# judged against. This bench is the only one that runs the two-tone, so its
# intercepts are printed here under the two-tone's own names.

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isocan import fixtures, model, twotone  # noqa: E402
from isocan.checks import MeasurementError  # noqa: E402
from isocan.ngspice import environment, macro_includes, simulate, tied_gain_deck  # noqa: E402
from isocan.rf import CENTRE, gain_db  # noqa: E402
from isocan.wrdata import read_wrdata  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
BLOCK_FREQUENCY = 1e9               # Hz, well below the band
GRID_SPAN       = 0.08              # V either side of the operating point
GRID_STEP       = 0.01              # V
CHARGE_STEP     = 0.04              # V
FIT_ORDER       = 5
CHARGE_ORDER    = 4
IIP2_TONES      = twotone.IIP2.tones    # 2.0 and 2.5 GHz, as the transistors
IIP3_TONES      = twotone.IIP3.tones    # 4.4 and 4.5 GHz, as the transistors
EN_NS           = 10                # en rises
FC_NS           = 100               # fast-charge, four 25 ns cycles
READY_NS        = 300               # READY, twelve cycles after en
STEP_STOP_NS    = 600
TOUCHSTONE      = np.linspace(0.5e9, 10e9, 96)

# injections and probes in the model's node order
INJECTIONS  = ("ix", "iy", "io", "is", "il", "ir")
NODE_PROBES = ("v(rfin)", "v(xlna.y)", "v(rfout)", "v(xlna.s5)", "v(lout)", "v(vref)")
GATES       = ("g5", "g2", "g4")
PROBES      = " ".join(NODE_PROBES + tuple(f"v(xlna.{gate})" for gate in GATES))


def includes():
    return f".include {environment('SIGNOFF_HEADER')}\n.include {environment('SIGNOFF_NETLIST')}"


def source_of_blocks():
    """'layout' when both blocks come extracted, else 'schematic'."""
    text = Path(environment("SIGNOFF_NETLIST")).read_text(errors="replace")
    extracted = all(re.search(rf"^\*\s*{name}, extracted", text, re.MULTILINE) for name in ("isocan_lna", "isocan_bias"))
    return "layout" if extracted else "schematic"


def read_inductor(path=ROOT / "spice/isocan_lout.sp"):
    """L, R and C of the output inductor model."""
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split(";")[0].split()
        if len(fields) >= 4 and fields[0].upper() in ("LOUT", "ROUT", "COUT"):
            values[fields[0].upper()] = fixtures.number(fields[3])
    if set(values) != {"LOUT", "ROUT", "COUT"}:
        raise MeasurementError(f"{path}: LOUT, ROUT or COUT not found")
    return model.Inductor(values["LOUT"], values["ROUT"], values["COUT"])


# ============================================================================
# Decks
# ============================================================================

def blocks_circuit(inductor):
    return f"""{includes()}

VDDA   vdda  0     {{vdd}}
VEN    en    0     {{vdd}}
VFC    fc    0     0
V4     vdda  vdd4  0
V5     vdda  vdd5  0
XLNA   vdda  0 rfin rfout lout en fc ib2 vref ibc vdd4 vdd5 isocan_lna
XBIAS  vdda  0 en fc ib2 ib5 ibc isocan_bias

* Lout's series resistance carries RL's current to vref, behind a feed open at RF
LFEED  lout  lfeed  1
RFEED  lfeed vref   {inductor.resistance}"""


def blocks_deck(inductor):
    injections = []
    for name in INJECTIONS:
        injections.append(f"alter @{name}[acmag] = 1\n"
                          f"ac lin 1 {BLOCK_FREQUENCY} {BLOCK_FREQUENCY}\n"
                          f"wrdata {name}.dat {PROBES}\n"
                          f"alter @{name}[acmag] = 0")
    return f"""ISOCAN model parameters from block runs
{blocks_circuit(inductor)}

* test currents
IX     0  rfin     dc 0 ac 0
IY     0  xlna.y   dc 0 ac 0
IO     0  rfout    dc 0 ac 0
IS     0  xlna.s5  dc 0 ac 0
IL     0  lout     dc 0 ac 0
IR     0  vref     dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op

* nodal matrix, one injection at a time
{chr(10).join(injections)}
.endc
.end
"""


def charge_loops(control, node, probe, name, expression=None):
    """Small-signal runs over a coarser grid, driving the control and then the
    node, for the reactive current at the path's node. With an expression,
    the probe is a vector made of it after each run. Each run's plot is
    destroyed once written, because ngspice keeps every plot, and on the
    extracted netlists in mismatch samples the plots grew past 6 GB."""
    points = " ".join(f"{value:.4f}" for value in charge_points())
    made = f"let {probe} = {expression}\n" if expression else ""
    runs = []
    for source in (control, node):
        runs.append(f"alter @{source}[acmag] = 1\n"
                    f"ac lin 1 {BLOCK_FREQUENCY} {BLOCK_FREQUENCY}\n"
                    f"{made}"
                    f"let du = $u\n"
                    f"let dw = $w\n"
                    f"wrdata charge_{name}_{'control' if source == control else 'node'}.dat {probe} du dw\n"
                    f"destroy all\n"
                    f"alter @{source}[acmag] = 0")
    return f"""* charge of the {name} path
unset appendwrite
set wr_vecnames
foreach w {points}
foreach u {points}
alter @{control}[dc] = $u
alter @{node}[dc] = $w
{chr(10).join(runs)}
set appendwrite
unset wr_vecnames
end
end
alter @{control}[dc] = 0
alter @{node}[dc] = 0"""


def charge_points():
    count = int(round(GRID_SPAN / CHARGE_STEP))
    return np.arange(-count, count + 1) * CHARGE_STEP


def held_circuit(inductor, divisions):
    """The blocks with every node and gate held, and the control that sets
    the holds to the operating point.

    M2's and M4's gates follow the swept nodes by the divisions that CC2 and
    CC4 give at RF.
    """
    holds = ["rhx", "rhy", "rho", "rhs", "rh2", "rh4", "rh5", "rhv"]
    closing = "\n".join(f"alter @{name}[resistance] = 1e-3" for name in holds)
    circuit = f"""{blocks_circuit(inductor)}

* Holds. Each stays open (1 Tohm) until it is set to its node's operating
* point, so the first op sees the free circuit.
VDX    dx    0  dc 0 ac 0
VDY    dy    0  dc 0 ac 0
VDO    do    0  dc 0 ac 0
VDS    ds    0  dc 0 ac 0
VD5    d5    0  dc 0 ac 0
VRX    rx    0  dc 0
VRY    ry    0  dc 0
VRO    ro    0  dc 0
VRS    rs    0  dc 0
VR2    r2    0  dc 0
VR4    r4    0  dc 0
VR5    r5    0  dc 0
BX     hx    0  v = v(rx) + v(dx)
BY     hy    0  v = v(ry) + v(dy)
BO     ho    0  v = v(ro) + v(do)
BS     hs    0  v = v(rs) + v(ds)
B2     h2    0  v = v(r2) + {divisions['g2'][0]:.6f} * v(dx) + {divisions['g2'][1]:.6f} * v(dy)
B4     h4    0  v = v(r4) + {divisions['g4'][0]:.6f} * v(dx) + {divisions['g4'][1]:.6f} * v(do)
B5     h5    0  v = v(r5) + v(d5)
RHX    hx    sx  1e12
RHY    hy    sy  1e12
RHO    ho    so  1e12
RHS    hs    ss  1e12
RH2    h2    s2  1e12
RH4    h4    s4  1e12
RH5    h5    s5  1e12
VMX    sx    rfin     0
VMY    sy    xlna.y   0
VMO    so    rfout    0
VMS    ss    xlna.s5  0
VM2    s2    xlna.g2  0
VM4    s4    xlna.g4  0
VM5    s5    xlna.g5  0

* vref is decoupled at RF, but on its string alone RL's current would move
* it and the M4c gate tap over the grids, so it is held as well.
VRV    rv    0     dc 0
RHV    rv    vref  1e12"""
    control = f"""set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* operating point, and the holds set to it
op
let x0 = v(rfin)
let y0 = v(xlna.y)
let o0 = v(rfout)
let s0 = v(xlna.s5)
let v0 = v(vref)
let g20 = v(xlna.g2)
let g40 = v(xlna.g4)
let g50 = v(xlna.g5)
alter @vrx[dc] = $&x0
alter @vry[dc] = $&y0
alter @vro[dc] = $&o0
alter @vrs[dc] = $&s0
alter @vrv[dc] = $&v0
alter @vr2[dc] = $&g20
alter @vr4[dc] = $&g40
alter @vr5[dc] = $&g50
{closing}"""
    return circuit, control


def gate_current(divisions):
    """Current drawn at X by the gates there. M2's and M4's gates are held,
    so what they draw reaches X through CC2 and CC4 by their divisions."""
    return (f"i(vmx) + {divisions['g2'][0]:.6f} * i(vm2) + {divisions['g4'][0]:.6f} * i(vm4)")


def grids_deck(inductor, divisions):
    """DC grids of each path's current over its control and its own node, and
    small-signal runs over a coarser grid for its charge."""
    span, step = GRID_SPAN, GRID_STEP
    circuit, control = held_circuit(inductor, divisions)
    return f"""ISOCAN path currents over DC grids
{circuit}

.control
{control}

* input path over X and Y
dc vdx -{span} {span} {step} vdy -{span} {span} {step}
wrdata grid_input.dat v(dx) v(dy) i(vmy)

* aux path over X and OUT
dc vdx -{span} {span} {step} vdo -{span} {span} {step}
wrdata grid_aux.dat v(dx) v(do) i(vmo)

* follower and its sink over M5's gate and S5
dc vd5 -{span} {span} {step} vds -{span} {span} {step}
wrdata grid_follower.dat v(d5) v(ds) i(vms)

{charge_loops("vdx", "vdy", "i(vmy)", "input")}
{charge_loops("vdx", "vdo", "i(vmo)", "aux")}
{charge_loops("vd5", "vds", "i(vms)", "follower")}
{charge_loops("vdx", "vdy", "drawn_x", "input_gate", gate_current(divisions))}
{charge_loops("vdx", "vdo", "drawn_x", "aux_gate", gate_current(divisions))}
.endc
.end
"""


def noise_deck(inductor, divisions):
    """Noise currents into the holds at Y, OUT and S5, read through noiseless
    one-ohm transresistances. Lout's end is grounded at RF, so RL adds
    exactly its own 4kT/RL at OUT."""
    circuit, control = held_circuit(inductor, divisions)
    return f"""ISOCAN device noise at Y, OUT and S5
{circuit}

HY     ny    0  VMY 1
HO     no    0  VMO 1
HS     ns    0  VMS 1
CLOUT  lout  0  1n

.control
{control}

* One frequency gives no integrated plot, so each spectrum stays current.
noise v(ny) vdx lin 1 {CENTRE} {CENTRE}
wrdata noise_y.dat onoise_spectrum
noise v(no) vdx lin 1 {CENTRE} {CENTRE}
wrdata noise_out.dat onoise_spectrum
noise v(ns) vdx lin 1 {CENTRE} {CENTRE}
wrdata noise_s5.dat onoise_spectrum
.endc
.end
"""


def step_deck():
    fc_end = EN_NS + FC_NS
    return f"""ISOCAN bias step response of the blocks
{includes()}
.include {ROOT / 'spice/isocan_lout.sp'}

VDDA   vdda  0     {{vdd}}
VEN    en    0     pwl(0 0 {EN_NS}n 0 {EN_NS + 1}n {{vdd}})
VFC    fc    0     pwl(0 0 {EN_NS}n 0 {EN_NS + 1}n {{vdd}} {fc_end}n {{vdd}} {fc_end + 1}n 0)
XLNA   vdda  0 rfin rfout lout en fc ib2 vref ibc vdda vdda isocan_lna
XBIAS  vdda  0 en fc ib2 ib5 ibc isocan_bias
XLOUT  lout  vref  isocan_lout

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.1n {STEP_STOP_NS}n 0 0.5n
wrdata step.dat i(vdda) v(rfout) v(xlna.y)
.endc
.end
"""


# ============================================================================
# Block parameters
# ============================================================================

def nodal_matrices(folder):
    """Conductance and capacitance at the model's nodes, and the gate maps.

    A gate map gives the gate's voltage from the node voltages, so its X entry
    is the division of CC2, CC4 or CC5 against the gate's own load.
    """
    columns, gates = [], {gate: [] for gate in GATES}
    for name in INJECTIONS:
        table = read_wrdata(folder / f"{name}.dat")
        columns.append([table[probe][0] for probe in NODE_PROBES])
        for gate in GATES:
            gates[gate].append(table[f"v(xlna.{gate})"][0])
    impedance = np.array(columns, dtype=complex).T
    admittance = np.linalg.inv(impedance)
    omega = 2 * np.pi * BLOCK_FREQUENCY
    maps = {gate: np.array(values, dtype=complex) @ admittance for gate, values in gates.items()}
    return admittance.real, admittance.imag / omega, maps


def gate_divisions(maps):
    """How M2's gate follows X and Y, and M4's gate X and OUT, at RF."""
    return {"g2": (model.gate_division(maps["g2"], model.X), float(maps["g2"][model.Y].real)),
            "g4": (model.gate_division(maps["g4"], model.X), float(maps["g4"][model.OUT].real))}


def path_surfaces(folder):
    """Input, aux and follower paths fitted to the DC grids. The follower's
    is what S5 draws, M6's current less M5's."""
    grid = read_wrdata(folder / "grid_input.dat")
    input_path = model.power_surface(grid["v(dx)"], grid["v(dy)"], grid["i(vmy)"], FIT_ORDER)

    grid = read_wrdata(folder / "grid_aux.dat")
    aux_path = model.power_surface(grid["v(dx)"], grid["v(do)"], grid["i(vmo)"], FIT_ORDER)

    grid = read_wrdata(folder / "grid_follower.dat")
    follower_path = model.power_surface(grid["v(d5)"], grid["v(ds)"], grid["i(vms)"], FIT_ORDER)
    return input_path, aux_path, follower_path


def charge_surface(folder, name, probe):
    """Charge at a path's node from the reactive currents over its grid."""
    omega = 2 * np.pi * BLOCK_FREQUENCY
    by_control = read_wrdata(folder / f"charge_{name}_control.dat")
    by_node = read_wrdata(folder / f"charge_{name}_node.dat")
    count = len(charge_points()) ** 2
    for table in (by_control, by_node):
        if len(table.scale) != count:
            raise MeasurementError(f"{table.path}: {len(table.scale)} rows, the grid has {count}")
    if not (np.allclose(by_control["du"], by_node["du"]) and np.allclose(by_control["dw"], by_node["dw"])):
        raise MeasurementError(f"charge grids of the {name} path do not share their points")
    return model.charge_surface(by_control["du"], by_control["dw"], by_control[probe].imag / omega,
                                by_node[probe].imag / omega, CHARGE_ORDER)


def path_charges(folder):
    """Input, aux and follower charges."""
    return (charge_surface(folder, "input", "i(vmy)"), charge_surface(folder, "aux", "i(vmo)"),
            charge_surface(folder, "follower", "i(vms)"))


def gate_charges(folder):
    """Gate charges at X over X and Y, and over X and OUT. Their terms in X
    alone are the same in both grids, so they are kept in the first."""
    aux_gate = charge_surface(folder, "aux_gate", "drawn_x")
    aux_gate.coefficients[:, 0] = 0
    return charge_surface(folder, "input_gate", "drawn_x"), aux_gate


def channel_noise(folder, core):
    """gamma at Y, OUT and S5 from the noise into the holds there.

    Rf feeds Y and RL feeds OUT, so their own noise is taken out first. The
    20 kohm sense and replica resistors stay in, as they add 50 uS each. No
    resistor feeds S5, and M6's noise there is counted against gm5.
    """
    at_y = read_wrdata(folder / "noise_y.dat")["onoise_spectrum"][0] ** 2
    at_out = read_wrdata(folder / "noise_out.dat")["onoise_spectrum"][0] ** 2
    at_s5 = read_wrdata(folder / "noise_s5.dat")["onoise_spectrum"][0] ** 2
    return (model.channel_gamma(at_y, core.temperature, 1 / core.rf, core.gm_in),
            model.channel_gamma(at_out, core.temperature, 1 / core.rl, core.gm_aux),
            model.channel_gamma(at_s5, core.temperature, 0.0, core.gm5))


def block_core(folder, temperature, conductance, capacitance, maps):
    input_path, aux_path, follower_path = path_surfaces(folder)
    input_charge, aux_charge, follower_charge = path_charges(folder)
    input_gate_charge, aux_gate_charge = gate_charges(folder)
    return model.Core(
        conductance=conductance,
        capacitance=capacitance,
        follower_gate=maps["g5"],
        input_path=input_path,
        aux_path=aux_path,
        follower_path=follower_path,
        temperature=temperature,
        input_charge=input_charge,
        aux_charge=aux_charge,
        follower_charge=follower_charge,
        input_gate_charge=input_gate_charge,
        aux_gate_charge=aux_gate_charge,
    )


def wake_figures(table):
    """Time constants of the bias start-up and of the balance servo, and the
    larger relative error of either at READY."""
    time = table.scale
    current = -table["i(vdda)"]
    output = table["v(rfout)"]
    start, release = (EN_NS + 1) * 1e-9, (EN_NS + FC_NS + 5) * 1e-9
    ready = (EN_NS + READY_NS) * 1e-9
    bias = model.settling_tau(time, current, start)
    servo = model.settling_tau(time, output, release)
    error = max(model.settled_error(time, current, start, bias, ready),
                model.settled_error(time, output, release, servo, ready))
    return bias, servo, error


# ============================================================================
# Main
# ============================================================================

def nominal_sample():
    """True for the corner's own run, false for a mismatch sample."""
    return not re.search(r"_sample_\d+$", environment("SIGNOFF_DIR").rstrip("/"))


# The model's IIP2 keeps the name iip2_dbm, which the stretch row reads at
# every mismatch sample, so the transistors' IIP2 goes by its product alone.
TRANSISTOR_IIP2 = f"iip2_at_{twotone.gigahertz(twotone.IIP2.products[0])}_dbm"
COMPARED        = (("iip3", "model_iip3_dbm", "iip3_dbm"), ("iip2", "iip2_dbm", TRANSISTOR_IIP2))


def transistor_figures(folder):
    """The macro's own two-tone figures, under the two-tone's names."""
    figures = twotone.measure(folder, macro_includes())
    if len(twotone.IIP2.products) != 1 or TRANSISTOR_IIP2 not in figures:
        raise MeasurementError("the IIP2 test no longer reads one product at 4.5 GHz")
    del figures["iip2_dbm"]
    return figures


def agreement(figures, transistors):
    """Model against transistors for each intercept whose slope held.

    An intercept that the two-tone could not trust is None, and then its
    error is left out, so that its row fails as missing.
    """
    errors = {}
    for name, modelled, measured in COMPARED:
        if transistors[measured] is None:
            print(f"model: the transistors' {name} slope is {transistors[f'{name}_slope']:.3g}, "
                  f"so no {name}_error_db", file=sys.stderr)
        else:
            errors[f"{name}_error_db"] = abs(figures[modelled] - transistors[measured])
    return errors


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))
    corner = environment("SIGNOFF_CORNER")
    origin = source_of_blocks()
    inductor = read_inductor()

    simulate(folder, "blocks", blocks_deck(inductor), f"{INJECTIONS[-1]}.dat")
    conductance, capacitance, maps = nodal_matrices(folder)
    divisions = gate_divisions(maps)
    simulate(folder, "grids", grids_deck(inductor, divisions), "grid_follower.dat")
    simulate(folder, "noise", noise_deck(inductor, divisions), "noise_s5.dat")
    core = block_core(folder, temperature, conductance, capacitance, maps)
    core.gamma_input, core.gamma_output, core.gamma_follower = channel_noise(folder, core)
    step = simulate(folder, "step", step_deck(), "step.dat")
    bias_tau, servo_tau, error = wake_figures(step)
    reference = simulate(folder, "reference", tied_gain_deck("ISOCAN transistor-level gain at 4.5 GHz", CENTRE, "reference.dat"), "reference.dat")

    transistor_db = float(gain_db(reference["v(rfout)"], reference["v(emf)"])[0])
    model_db = model.gain_db(core, inductor, CENTRE)
    admittance = model.two_port(core, inductor, TOUCHSTONE)
    write_touchstone(folder / f"isocan_{corner}.s2p", TOUCHSTONE, admittance)

    first, second = IIP3_TONES
    products = {2 * first - second: model.iip3_dbm(core, inductor, first, second),
                2 * second - first: model.iip3_dbm(core, inductor, second, first)}
    figures = {
        "gain_error_db":       abs(model_db - transistor_db),
        "model_gain_db":       model_db,
        f"{origin}_gain_db":   transistor_db,
        "model_nf_db":         model.noise_figure_db(core, inductor, CENTRE),
        "model_nf_gamma1_db":  model.noise_figure_db(core, inductor, CENTRE, gamma=1.0),
        "gamma_input":         core.gamma_input,
        "gamma_output":        core.gamma_output,
        "gamma_follower":      core.gamma_follower,
        "iip2_dbm":            model.iip2_dbm(core, inductor, *IIP2_TONES),
        "model_iip3_dbm":      model.worse_iip3_dbm(core, inductor, *IIP3_TONES),
        "cc2_division":        divisions["g2"][0],
        "cc4_division":        divisions["g4"][0],
        "cc5_division":        float(maps["g5"][model.Y].real),
        "gm_in_ms":            core.gm_in * 1e3,
        "gm_aux_ms":           core.gm_aux * 1e3,
        "gm5_ms":              core.gm5 * 1e3,
        "g_s5_ms":             core.g_s5 * 1e3,
        "cc6_ff":              core.c_couple * 1e15,
        "follower_share_db":   float(20 * np.log10(abs(model.follower_share(core.g_s5, core.c_couple, CENTRE)))),
        "rf_ohm":              core.rf,
        "ro_ohm":              core.ro,
        "rl_ohm":              core.rl,
        "g_out_ms":            core.g_out * 1e3,
        "cx_ff":               core.c_x * 1e15,
        "cy_ff":               core.c_y * 1e15,
        "cout_ff":             core.c_out * 1e15,
        "a1_low":              abs(model.stage_gain(core.gm_in, core.rf, core.ro)),
        "rin_ohm":             model.input_resistance(core.gm_in, core.rf, core.ro),
        "bias_tau_ns":         bias_tau * 1e9,
        "servo_tau_ns":        servo_tau * 1e9,
        "wake_error_db":       float(20 * np.log10(1 + error)),
    }
    for frequency, value in products.items():
        figures[f"model_iip3_at_{twotone.gigahertz(frequency)}_dbm"] = value

    # The two-tone transients take minutes, so they run at the corner's own
    # sample alone.
    if nominal_sample():
        transistors = transistor_figures(folder)
        figures.update(agreement(figures, transistors))
        for name, value in transistors.items():
            if value is None:
                print(f"model: {name} withheld, its product's slope is off its order", file=sys.stderr)
            else:
                figures[name] = value

    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def write_touchstone(path, frequencies, admittance):
    import skrf

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"),
                           s=skrf.network.y2s(admittance, z0=model.Z0), z0=model.Z0)
    network.comments = "ISOCAN two-port RFIN to RFOUT from the behavioural model, generated by benches/model.py"
    network.write_touchstone(str(path.with_suffix("")))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
