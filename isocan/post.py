# ----------------------------------------------------------------------------
# post.py : figures of the ac, noise and sp benches
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from .checks import MeasurementError
from .rf import (BAND, BELOW_BAND, STABILITY_40G, STABILITY_BAND, gain_at_db,
                 gain_figures, gain_tilt_db, kelvin, noise_figures, s11_max_db,
                 stability_minima)
from .wrdata import read_wrdata

USAGE = "usage: python -m isocan.post {ac,noise,sp}"


# ============================================================================
# Inputs
# ============================================================================

def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasurementError(f"environment variable {name} is not set")
    return value


def sweep(folder, file_name):
    table = read_wrdata(Path(folder) / file_name)
    if table.scale_name.lower() != "frequency":
        raise MeasurementError(f"{table.path}: scale is {table.scale_name}, expected frequency")
    return table


def vector(table, name, complex_values):
    values = table[name]
    if complex_values and values.dtype.kind != "c":
        raise MeasurementError(f"{table.path}: {name} is real, expected complex")
    if not complex_values and values.dtype.kind == "c":
        raise MeasurementError(f"{table.path}: {name} is complex, expected real")
    return values


# ============================================================================
# Benches
# ============================================================================

def gain_voltages(table):
    return dict(v_out=vector(table, "v(rfout)", True), v_emf=vector(table, "v(emf)", True))


def ac(folder):
    band = sweep(folder, "ac.dat")
    gain_min, gain_centre = gain_figures(band.scale, **gain_voltages(band))
    tilt = gain_tilt_db(band.scale, **gain_voltages(band))

    below = sweep(folder, "ac_2g4.dat")
    gain_below = gain_at_db(below.scale, **gain_voltages(below), point=BELOW_BAND)
    return [("gain_min_db",  gain_min),
            ("gain_4g5_db",  gain_centre),
            ("gain_tilt_db", tilt),
            ("gain_2g4_db",  gain_below)]


def noise(folder):
    temperature = kelvin(environment("SIGNOFF_TEMP"))
    table = sweep(folder, "noise.dat")
    nf_max, nf_centre = noise_figures(
        table.scale, vector(table, "inoise_spectrum", False), temperature)
    return [("nf_max_db", nf_max), ("nf_4g5_db", nf_centre)]


def sp_parameters(folder):
    """Return the frequencies and the four S-parameters by key (s11, s21, s12, s22)."""
    table = sweep(folder, "sp.dat")
    parameters = {key: vector(table, name, True)
                  for key, name in (("s11", "S_1_1"), ("s21", "S_2_1"),
                                    ("s12", "S_1_2"), ("s22", "S_2_2"))}
    return table.scale, parameters


def sp(folder):
    frequency, parameters = sp_parameters(folder)
    s11_max = s11_max_db(frequency, **parameters, band=BAND)
    (mu_min, mu_at), (mu_prime_min, mu_prime_at) = stability_minima(
        frequency, **parameters, band=STABILITY_BAND)
    (mu_wide, mu_wide_at), (mu_prime_wide, mu_prime_wide_at) = stability_minima(
        frequency, **parameters, band=STABILITY_40G)
    return [("s11_max_db",           s11_max),
            ("mu_min",               mu_min),
            ("mu_min_ghz",           mu_at / 1e9),
            ("mu_prime_min",         mu_prime_min),
            ("mu_prime_min_ghz",     mu_prime_at / 1e9),
            ("mu_min_40g",           mu_wide),
            ("mu_min_40g_ghz",       mu_wide_at / 1e9),
            ("mu_prime_min_40g",     mu_prime_wide),
            ("mu_prime_min_40g_ghz", mu_prime_wide_at / 1e9)]


BENCHES = {"ac": ac, "noise": noise, "sp": sp}


# ============================================================================
# Entry
# ============================================================================

def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments

    # Every failure, expected or not, ends in one line and a non-zero exit.
    try:
        if len(arguments) != 1 or arguments[0] not in BENCHES:
            raise MeasurementError(USAGE)
        figures = BENCHES[arguments[0]](environment("SIGNOFF_DIR"))
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite ({value})")
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"isocan.post: {type(error).__name__}: {message}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
