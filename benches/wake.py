#!/usr/bin/env python3
# ============================================================================
# wake.py : wake-up transient of the whole macro
# ============================================================================
# The settled gain comes from an .ac run of the same netlist held in its
# settled state, not from the end of the transient, so a bias that still
# drifts at 800 ns shows as gain error.

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isocan.checks import MeasurementError  # noqa: E402
from isocan.ngspice import environment, macro_includes, simulate, tied_gain_deck  # noqa: E402
from isocan.rf import CENTRE, gain_db  # noqa: E402
from isocan.settle import wake_figures  # noqa: E402

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
RAMP_START_NS   = 1
RAMP_END_NS     = 21
RELEASE_NS      = 101      # 1 ns after the CLK edge at 100 ns, the slowest phase
TONE_START_NS   = 250
STOP_NS         = 800
STEP_PS         = 11
POWER_SPAN_NS   = (700, 800)
TONE_AMPLITUDE  = 2e-3

def transient_deck():
    return f"""ISOCAN wake-up transient
{macro_includes()}

* supplies ramp with PD high, then PD is released after a CLK edge
VDDA   vdda   0  pwl(0 0 {RAMP_START_NS}n 0 {RAMP_END_NS}n {{vdd}})
VDDD   vddd   0  pwl(0 0 {RAMP_START_NS}n 0 {RAMP_END_NS}n {{vddd}})
VPD    pdsrc  0  pwl(0 0 {RAMP_START_NS}n 0 {RAMP_END_NS}n {{vddd}} {RELEASE_NS - 1}n {{vddd}} {RELEASE_NS}n 0)
RPD    pdsrc  pd 50
VCLK   clksrc 0  pulse(0 {{vddd}} 24.5n 1n 1n 11.5n 25n)
RCLK   clksrc clk 50

* tone, source and load
VS     emf    0  sin(0 {TONE_AMPLITUDE} {CENTRE} {TONE_START_NS}n)
RS     emf    in 50
XIN    in     rfin  input_network
XDUT   rfin   rfout pd clk ready vdda vddd 0 isocan
XMIX   rfout  mixer_load
XRDY   ready_load ready vddd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(emf) v(rfout) v(pd) v(ready) i(vdda) i(vddd) v(xdut.en) v(xdut.fc)
tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p
wrdata wake.dat v(emf) v(rfout) v(pd) v(ready) i(vdda) i(vddd) v(xdut.en) v(xdut.fc)
.endc
.end
"""


def average_power_mw(time, current, supply, span):
    inside = (time >= span[0]) & (time <= span[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no samples in the power window")
    return -np.trapezoid(current[inside], time[inside]) / (span[1] - span[0]) * supply * 1e3


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vddd = float(environment("SIGNOFF_VDDD"))

    # settled reference
    settled = simulate(folder, "settled", tied_gain_deck("ISOCAN settled gain at the tone frequency", CENTRE, "settled.dat"), "settled.dat")
    reference_db = float(gain_db(settled.vectors["v(rfout)"], settled.vectors["v(emf)"])[0])

    # wake-up run
    run = simulate(folder, "wake", transient_deck(), "wake.dat")
    time = run.scale
    wake = wake_figures(time, run.vectors["v(rfout)"], run.vectors["v(emf)"], run.vectors["v(pd)"],
                        run.vectors["v(ready)"], vddd / 2, reference_db)
    span = (POWER_SPAN_NS[0] * 1e-9, POWER_SPAN_NS[1] * 1e-9)
    power = (average_power_mw(time, run.vectors["i(vdda)"], vdd, span)
             + average_power_mw(time, run.vectors["i(vddd)"], vddd, span))

    print(f"settled_gain_db = {reference_db:.4f}")
    print(f"ready_ns = {wake.ready_ns:.3f}")
    print(f"gain_error_db = {wake.gain_error_db:.4f}")
    print(f"gain_db = {wake.gain_db:.4f}")
    print(f"power_mw = {power:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
