#!/usr/bin/env python3
# ============================================================================
# model.py : behavioural model against the extracted transistors
# ============================================================================
# Every model parameter comes from runs of the blocks below at this corner and
# sample. The amplifier's own response at 4.5 GHz is run only as the
# reference that the model is judged against.

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isocan import model  # noqa: E402
from isocan.checks import MeasurementError  # noqa: E402
from isocan.ngspice import environment, simulate, tied_gain_deck  # noqa: E402
from isocan.rf import CENTRE, gain_db  # noqa: E402
from isocan.wrdata import read_wrdata  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
BLOCK_FREQUENCY = 1e9               # Hz, well below the band
SWEEP_SPAN      = 0.08              # V either side of the operating point
SWEEP_STEP      = 0.004             # V
IIP2_TONES      = (2.0e9, 2.5e9)    # Hz, product at 4.5 GHz
IIP3_TONES      = (4.5e9, 4.51e9)   # Hz, product at 4.49 GHz
EN_NS           = 10                # en rises
FC_NS           = 100               # fast-charge, four 25 ns cycles
READY_NS        = 300               # READY, twelve cycles after en
STEP_STOP_NS    = 600
TOUCHSTONE      = np.linspace(0.5e9, 10e9, 96)

PROBES = "v(rfin) v(xlna.y) v(rfout) v(lout) v(xlna.g5)"


def includes():
    return f".include {environment('SIGNOFF_HEADER')}\n.include {environment('SIGNOFF_NETLIST')}"


def source_of_blocks():
    """'layout' when both blocks come extracted, else 'schematic'."""
    text = Path(environment("SIGNOFF_NETLIST")).read_text(errors="replace")
    extracted = all(re.search(rf"^\*\s*{name}, extracted", text, re.MULTILINE) for name in ("isocan_lna", "isocan_bias"))
    return "layout" if extracted else "schematic"


def read_inductor():
    """L, R and C of the output inductor model."""
    values = {}
    for line in (ROOT / "spice/isocan_lout.sp").read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper() in ("LOUT", "ROUT", "COUT"):
            values[fields[0].upper()] = float(fields[3].lower().replace("n", "e-9").replace("f", "e-15"))
    if set(values) != {"LOUT", "ROUT", "COUT"}:
        raise MeasurementError("spice/isocan_lout.sp: LOUT, ROUT or COUT not found")
    return model.Inductor(values["LOUT"], values["ROUT"], values["COUT"])


# ============================================================================
# Decks
# ============================================================================

def blocks_deck(inductor):
    injections = []
    for name in ("ix", "iy", "io", "il"):
        injections.append(f"alter @{name}[acmag] = 1\n"
                          f"ac lin 1 {BLOCK_FREQUENCY} {BLOCK_FREQUENCY}\n"
                          f"wrdata {name}.dat {PROBES}\n"
                          f"alter @{name}[acmag] = 0")
    holds = ["rhx", "rh4", "rh2", "rh5", "rhy", "rho"]
    closing = "\n".join(f"alter @{name}[resistance] = 1e-3" for name in holds)
    return f"""ISOCAN model parameters from block runs
{includes()}

VDDA   vdda  0     {{vdd}}
VEN    en    0     {{vdd}}
VFC    fc    0     0
XLNA   vdda  0 rfin rfout lout en fc ib2 ib5 ibc vdda vdda isocan_lna
XBIAS  vdda  0 en fc ib2 ib5 ibc isocan_bias

* Lout's series resistance carries RL's current, behind a feed open at RF
LFEED  lout  lfeed  1
RFEED  lfeed 0      {inductor.resistance}

* test currents
IX     0  rfin     dc 0 ac 0
IY     0  xlna.y   dc 0 ac 0
IO     0  rfout    dc 0 ac 0
IL     0  lout     dc 0 ac 0

* Holds for the DC sweeps. Each stays open (1 Tohm) until it is set to its
* node's operating point. M2's and M4's gates follow X, as CC2 and CC4 make
* them do at RF.
VD     d     0  dc 0
VD5    d5    0  dc 0
VRX    rx    0  dc 0
VR2    r2    0  dc 0
VR4    r4    0  dc 0
VR5    r5    0  dc 0
VRY    ry    0  dc 0
VRO    ro    0  dc 0
BX     hx    0  v = v(rx) + v(d)
B2     h2    0  v = v(r2) + v(d)
B4     h4    0  v = v(r4) + v(d)
B5     h5    0  v = v(r5) + v(d5)
RHX    hx    sx  1e12
RH2    h2    s2  1e12
RH4    h4    s4  1e12
RH5    h5    s5  1e12
RHY    ry    sy  1e12
RHO    ro    so  1e12
VMX    sx    rfin     0
VM2    s2    xlna.g2  0
VM4    s4    xlna.g4  0
VM5    s5    xlna.g5  0
VMY    sy    xlna.y   0
VMO    so    rfout    0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* operating point, and the holds set to it
op
let x0 = v(rfin)
let y0 = v(xlna.y)
let o0 = v(rfout)
let g20 = v(xlna.g2)
let g40 = v(xlna.g4)
let g50 = v(xlna.g5)
alter @vrx[dc] = $&x0
alter @vr2[dc] = $&g20
alter @vr4[dc] = $&g40
alter @vr5[dc] = $&g50
alter @vry[dc] = $&y0
alter @vro[dc] = $&o0

* nodal matrix, one injection at a time
{chr(10).join(injections)}

* path currents over the input and the follower's gate
{closing}
dc vd -{SWEEP_SPAN} {SWEEP_SPAN} {SWEEP_STEP}
wrdata sweep_input.dat i(vmy) i(vmo)
dc vd5 -{SWEEP_SPAN} {SWEEP_SPAN} {SWEEP_STEP}
wrdata sweep_follower.dat i(vmo)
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
XLNA   vdda  0 rfin rfout lout en fc ib2 ib5 ibc vdda vdda isocan_lna
XBIAS  vdda  0 en fc ib2 ib5 ibc isocan_bias
XLOUT  lout  0     isocan_lout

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
    """Conductance and capacitance at X, Y, OUT and LOUT, and M5's gate map."""
    columns, gates = [], []
    for name in ("ix", "iy", "io", "il"):
        table = read_wrdata(folder / f"{name}.dat")
        columns.append([table[probe][0] for probe in ("v(rfin)", "v(xlna.y)", "v(rfout)", "v(lout)")])
        gates.append(table["v(xlna.g5)"][0])
    impedance = np.array(columns, dtype=complex).T
    admittance = np.linalg.inv(impedance)
    omega = 2 * np.pi * BLOCK_FREQUENCY
    gate_map = np.array(gates, dtype=complex) @ admittance
    return admittance.real, admittance.imag / omega, gate_map


def block_core(folder, temperature):
    conductance, capacitance, gate_map = nodal_matrices(folder)
    sweep = read_wrdata(folder / "sweep_input.dat")
    follower = read_wrdata(folder / "sweep_follower.dat")
    return model.Core(
        conductance=conductance,
        capacitance=capacitance,
        follower_gate=gate_map,
        input_path=model.power_series(sweep.scale, sweep["i(vmy)"]),
        aux_path=model.power_series(sweep.scale, sweep["i(vmo)"]),
        follower_path=model.power_series(follower.scale, follower["i(vmo)"]),
        temperature=temperature,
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

def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))
    corner = environment("SIGNOFF_CORNER")
    origin = source_of_blocks()
    inductor = read_inductor()

    simulate(folder, "blocks", blocks_deck(inductor), "sweep_follower.dat")
    core = block_core(folder, temperature)
    step = simulate(folder, "step", step_deck(), "step.dat")
    bias_tau, servo_tau, error = wake_figures(step)
    reference = simulate(folder, "reference", tied_gain_deck("ISOCAN transistor-level gain at 4.5 GHz", CENTRE, "reference.dat"), "reference.dat")

    transistor_db = float(gain_db(reference["v(rfout)"], reference["v(emf)"])[0])
    model_db = model.gain_db(core, inductor, CENTRE)
    admittance = model.two_port(core, inductor, TOUCHSTONE)
    write_touchstone(folder / f"isocan_{corner}.s2p", TOUCHSTONE, admittance)

    figures = {
        "gain_error_db":       abs(model_db - transistor_db),
        "model_gain_db":       model_db,
        f"{origin}_gain_db":   transistor_db,
        "model_nf_db":         model.noise_figure_db(core, inductor, CENTRE),
        "iip2_dbm":            model.iip2_dbm(core, inductor, *IIP2_TONES),
        "model_iip3_dbm":      model.iip3_dbm(core, inductor, *IIP3_TONES),
        "gm_in_ms":            core.gm_in * 1e3,
        "gm_aux_ms":           core.gm_aux * 1e3,
        "gm5_ms":              core.gm5 * 1e3,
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
