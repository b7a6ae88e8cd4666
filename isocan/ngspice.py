# ----------------------------------------------------------------------------
# ngspice.py : batch runs of generated decks
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

from .checks import MeasurementError
from .wrdata import read_wrdata

FAILURE_MARKERS = ("Error", "Timestep too small", "timestep too small", "simulation aborted")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"environment variable {name} is not set")
    return value


def run_deck(folder, name, text):
    """Write name.sp into folder, run it in batch and return the log's text."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited {result.returncode} on {deck.name}, see {log}")
    for marker in FAILURE_MARKERS:
        if marker in text:
            raise MeasurementError(f"ngspice reported '{marker}' on {deck.name}, see {log}")
    return text


def simulate(folder, name, text, data):
    """Run a deck that writes one wrdata file, and read that file."""
    folder = Path(folder)
    (folder / data).unlink(missing_ok=True)
    run_deck(folder, name, text)
    return read_wrdata(folder / data)


# ============================================================================
# Shared decks
# ============================================================================
ROOT   = Path(__file__).resolve().parent.parent
LEVELS = ["spice/isocan_lout.sp", "spice/isocan_analog.sp", "spice/isocan.sp", "benches/fixtures.sp"]


def macro_includes():
    """Models and cells from signoff, then the macro's levels and fixtures."""
    lines = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    return "\n".join(lines)


def tied_circuit(source):
    """Supplies, the 50 ohm source network, the tied macro and the mixer load, behind a source into emf."""
    return f"""VDDA   vdda   0  {{vdd}}
VDDD   vddd   0  {{vddd}}
{source}
RS     emf    in 50
XIN    in     rfin  input_network
XDUT   rfin   rfout vdda vddd 0 vdda vdda isocan_tied
XMIX   rfout  mixer_load"""


def tied_gain_deck(title, frequency, data, includes=None, points=1, stop=None):
    """The tied macro's .ac, with the bench source and load, at one frequency or over a linear sweep."""
    includes = macro_includes() if includes is None else includes
    stop = frequency if stop is None else stop
    return f"""{title}
{includes}

{tied_circuit("VS     emf    0  dc 0 ac 1")}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin {points} {frequency:.6g} {stop:.6g}
wrdata {data} v(emf) v(rfout)
.endc
.end
"""
