#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py : datasheet figures from a sign-off run
# ============================================================================

import argparse
import csv
import hashlib
import importlib.util
import io
import json
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import FixedLocator, FormatStrFormatter, NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isocan.checks import MeasurementError  # noqa: E402
from isocan.post import sp_parameters, sweep, vector  # noqa: E402
from isocan.rf import (BAND, CENTRE, STABILITY_BAND, band_values, decibels, gain_db,  # noqa: E402
                       gain_figures, gamma_in, kelvin, mixer_impedance, nf_db,
                       noise_figures, reflection, s11_max_db, stability, stability_minima)
from isocan.settle import WINDOW_PERIODS, gain_envelope, wake_figures  # noqa: E402
from isocan.wrdata import read_wrdata  # noqa: E402

GENERATOR = "doc/datasheet_plots.py"
LIMITS    = ROOT / "signoff" / "isocan.limits.toml"
WAKE      = ROOT / "benches" / "wake.py"

SIZE_IN   = (6.4, 4.0)
DPI       = 100
MAX_BYTES = 100_000

COLOURS = {
    "tt":      "black",
    "ss_cold": "tab:blue",
    "ss_hot":  "tab:red",
    "ff_cold": "tab:cyan",
    "ff_hot":  "tab:orange",
}

WAKE_CORNER   = "tt"
LOGIC_PITCH   = 1.5                             # V, offset between logic traces
LOG_TICKS_GHZ = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20]


# ============================================================================
# Run folder
# ============================================================================

@dataclass(frozen=True)
class Run:
    folder: Path
    version: str
    verdict: str
    inputs: dict
    values: dict

    def bench(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no run folder for {bench} at {corner}")
        return folder

    def value(self, row, corner):
        if (row, corner) not in self.values:
            raise MeasurementError(f"{self.folder}/spec/values.csv: no row {row} at {corner}")
        return self.values[(row, corner)]


def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no run folder")
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{report_path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise MeasurementError(f"{report_path}: not a report")
    for key, kind in (("version", str), ("verdict", str), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise MeasurementError(f"{report_path}: no {key}")
    return Run(folder, report["version"], report["verdict"], report["inputs"],
               read_values(folder / "spec" / "values.csv"))


def read_values(path):
    """Map (row, where) to the value as printed, kept as a string."""
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: header lacks row, where or value")
        values = {}
        for number, entry in enumerate(reader, start=2):
            if None in entry or None in entry.values():
                raise MeasurementError(f"{path}:{number}: field count differs from the header")
            key = (entry["row"], entry["where"])
            if key in values:
                raise MeasurementError(f"{path}:{number}: row {key[0]} at {key[1]} appears twice")
            values[key] = entry["value"]
    return values


def agrees(run, row, corner, value):
    """Raise unless a recomputed figure matches the run's value to its printed digits."""
    text = run.value(row, corner)
    try:
        printed = Decimal(text.strip())
    except InvalidOperation:
        raise MeasurementError(f"values.csv: {row} at {corner} is not a number: {text!r}") from None
    if not printed.is_finite():
        raise MeasurementError(f"values.csv: {row} at {corner} is not finite: {text!r}")
    slack = 0.5 * 10.0 ** printed.as_tuple().exponent + 1e-9 * abs(value)
    if abs(value - float(printed)) > slack:
        raise MeasurementError(
            f"{row} at {corner}: the data give {value:.6g}, the run reported {text} "
            "(data and report are from different runs)")


# ============================================================================
# Specification
# ============================================================================

@dataclass(frozen=True)
class Corner:
    name: str
    celsius: float
    vddd: float


def read_limits(path=LIMITS):
    """Return (corners in order, limit of each binding row as (bound, value))."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = [Corner(entry["name"], float(entry["temp"]), float(entry["params"]["vddd"]))
               for entry in limits["corner"]]
    bounds = {}
    for row in limits["spec"]:
        for bound in ("min", "max"):
            if bound in row:
                bounds[row["name"]] = (bound, float(row[bound]))
    return corners, bounds


# ============================================================================
# Bench data
# ============================================================================

def gain_curve(run, corner):
    table = sweep(run.bench("ac", corner.name), "ac.dat")
    v_out, v_emf = vector(table, "v(rfout)", True), vector(table, "v(emf)", True)
    worst, _ = gain_figures(table.scale, v_out=v_out, v_emf=v_emf)
    agrees(run, "gain", corner.name, worst)
    return band_values(table.scale, gain_db(v_out, v_emf), *BAND) + (worst,)


def nf_curve(run, corner):
    table = sweep(run.bench("noise", corner.name), "noise.dat")
    inoise = vector(table, "inoise_spectrum", False)
    temperature = kelvin(corner.celsius)
    worst, _ = noise_figures(table.scale, inoise, temperature)
    agrees(run, "nf", corner.name, worst)
    return band_values(table.scale, nf_db(inoise, temperature), *BAND) + (worst,)


def reflection_curves(run, corner):
    """Band curves of |S11| and |Gamma_in| into the mixer load, in dB."""
    frequency, parameters = sp_parameters(run.bench("sp", corner.name))
    worst = s11_max_db(frequency, **parameters)
    agrees(run, "s11", corner.name, worst)
    load = reflection(mixer_impedance(frequency))
    loaded = gamma_in(**parameters, gamma_load=load)
    points, s11 = band_values(frequency, decibels(parameters["s11"], "S11"), *BAND)
    _, mixer = band_values(frequency, decibels(loaded, "Gamma_in"), *BAND)
    return points, s11, mixer, worst


def stability_curves(run, corner):
    frequency, parameters = sp_parameters(run.bench("sp", corner.name))
    (mu_min, _), (mu_prime_min, _) = stability_minima(frequency, **parameters)
    agrees(run, "mu", corner.name, mu_min)
    agrees(run, "mu_prime", corner.name, mu_prime_min)
    mu, mu_prime = stability(**parameters)
    points, mu = band_values(frequency, mu, *STABILITY_BAND)
    _, mu_prime = band_values(frequency, mu_prime, *STABILITY_BAND)
    return points, mu, mu_prime, mu_min, mu_prime_min


def tone_start():
    """Start of the wake bench's tone, taken from the bench itself."""
    spec = importlib.util.spec_from_file_location("wake_bench", WAKE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.TONE_START_NS * 1e-9


@dataclass(frozen=True)
class WakeTrace:
    time: np.ndarray
    logic: dict
    envelope_starts: np.ndarray
    envelope_db: np.ndarray
    settled_db: float
    threshold: float
    release: float
    ready: float
    ready_ns: float


def wake_trace(run, corner):
    folder = run.bench("wake", corner.name)
    settled = read_wrdata(folder / "settled.dat")
    settled_db = float(gain_db(vector(settled, "v(rfout)", True), vector(settled, "v(emf)", True))[0])

    table = read_wrdata(folder / "wake.dat")
    if table.scale_name.lower() != "time":
        raise MeasurementError(f"{table.path}: scale is {table.scale_name}, expected time")
    time = table.scale
    logic = {label: vector(table, name, False) for label, name in
             (("PD", "v(pd)"), ("en", "v(xdut.en)"), ("fc", "v(xdut.fc)"), ("READY", "v(ready)"))}
    v_out, v_emf = vector(table, "v(rfout)", False), vector(table, "v(emf)", False)

    # Same threshold and settled reference as the bench
    threshold = corner.vddd / 2
    figures = wake_figures(time, v_out, v_emf, logic["PD"], logic["READY"], threshold, settled_db)
    agrees(run, "ready", corner.name, figures.ready_ns)
    agrees(run, "wake_gain", corner.name, figures.gain_error_db)

    starts, envelope = gain_envelope(time, v_out, v_emf, CENTRE, tone_start(), time[-1])
    return WakeTrace(time, logic, starts, envelope, settled_db, threshold,
                     figures.release, figures.ready, figures.ready_ns)


# ============================================================================
# Provenance
# ============================================================================

def git(*arguments):
    result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True)
    if result.returncode != 0:
        message = result.stderr.decode(errors="replace").strip()
        raise MeasurementError(f"git {' '.join(arguments)}: {message}")
    return result.stdout


def commit_label(inputs):
    """Short commit of the tree, with +dirty unless every run input matches it.

    A tracked input must match both the file on disk and the file at HEAD,
    because either may differ from what ran. A build product must match the
    file on disk.
    """
    label = git("rev-parse", "--short", "HEAD").decode().strip()
    tracked = set(git("ls-files", "-z").decode().split("\0"))
    for name, digest in inputs.items():
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            return label + "+dirty"
        if name in tracked and hashlib.sha256(git("show", f"HEAD:{name}")).hexdigest() != digest:
            return label + "+dirty"
    return label


def run_name(folder):
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


# ============================================================================
# Drawing
# ============================================================================

def figure(title, footnote):
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, footnote, fontsize=6.5, color="dimgray")
    return fig, axes


def limit_line(axes, bound, value, label):
    """Limit as a dashed line, with the failing side shaded."""
    axes.axhline(value, color="dimgray", linestyle="--", linewidth=1.2, label=label)
    low, high = axes.get_ylim()
    low, high = min(low, value), max(high, value)
    margin = 0.08 * (high - low)
    if bound == "min":
        low = min(low, value - margin)
        axes.axhspan(low, value, color="tab:red", alpha=0.08, linewidth=0)
    else:
        high = max(high, value + margin)
        axes.axhspan(value, high, color="tab:red", alpha=0.08, linewidth=0)
    axes.set_ylim(low, high)


def band_axes(axes, ylabel):
    axes.set_xlabel("Frequency (GHz)", fontsize=9)
    axes.set_ylabel(ylabel, fontsize=9)
    axes.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.tick_params(labelsize=8)


def finish(fig, axes, title):
    axes.legend(title=title, fontsize=7, title_fontsize=7, loc="upper left",
                bbox_to_anchor=(1.01, 1), frameon=False)
    fig.tight_layout(rect=(0, 0.04, 1, 1))


def plot_gain(data, bounds, footnote):
    fig, axes = figure("Gain 2|V(RFOUT)/V(EMF)| into the mixer load, per corner", footnote)
    for corner, (points, gain, worst) in data.items():
        axes.plot(points / 1e9, gain, color=COLOURS[corner], label=f"{corner}  {worst:.2f} dB")
    bound, value = bounds["gain"]
    limit_line(axes, bound, value, f"limit  {value:g} dB")
    band_axes(axes, "Gain (dB)")
    finish(fig, axes, "Band minimum")
    return fig


def plot_nf(data, bounds, footnote):
    fig, axes = figure("Noise figure referred to a 290 K source, per corner", footnote)
    for corner, (points, nf, worst) in data.items():
        axes.plot(points / 1e9, nf, color=COLOURS[corner], label=f"{corner}  {worst:.2f} dB")
    axes.set_ylim(0, None)
    bound, value = bounds["nf"]
    limit_line(axes, bound, value, f"limit  {value:g} dB")
    band_axes(axes, "NF (dB)")
    finish(fig, axes, "Band maximum")
    return fig


def plot_s11(data, bounds, footnote):
    fig, axes = figure("Input reflection, S11 (solid) and into the mixer load (dashed)", footnote)
    for corner, (points, s11, mixer, worst) in data.items():
        axes.plot(points / 1e9, s11, color=COLOURS[corner], label=f"{corner}  {worst:.2f} dB")
        axes.plot(points / 1e9, mixer, color=COLOURS[corner], linestyle="--", linewidth=1)
    bound, value = bounds["s11"]
    limit_line(axes, bound, value, f"limit  {value:g} dB")
    band_axes(axes, "Reflection (dB)")
    finish(fig, axes, "Band maximum, worse of both")
    return fig


def plot_stability(data, bounds, footnote):
    fig, axes = figure("Stability factors mu (solid) and mu' (dashed), 50 ohm ports", footnote)
    for corner, (points, mu, mu_prime, mu_min, mu_prime_min) in data.items():
        axes.plot(points / 1e9, mu, color=COLOURS[corner],
                  label=f"{corner}  {mu_min:.3f} / {mu_prime_min:.3f}")
        axes.plot(points / 1e9, mu_prime, color=COLOURS[corner], linestyle="--", linewidth=1)
    axes.set_ylim(0.8, None)
    (bound, value), (bound_prime, value_prime) = bounds["mu"], bounds["mu_prime"]
    if (bound, value) != (bound_prime, value_prime):
        raise MeasurementError("mu and mu_prime have different limits, one line cannot show both")
    limit_line(axes, bound, value, f"limit  {value:g}")
    axes.set_xscale("log")
    axes.set_xlim(STABILITY_BAND[0] / 1e9, STABILITY_BAND[1] / 1e9)
    axes.xaxis.set_major_locator(FixedLocator(LOG_TICKS_GHZ))
    axes.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Frequency (GHz)", fontsize=9)
    axes.set_ylabel("mu, mu'", fontsize=9)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.6)
    axes.tick_params(labelsize=8)
    finish(fig, axes, "Minimum mu / mu'")
    return fig


def plot_wake(trace, bounds, footnote):
    fig, (gain_axes, logic_axes) = plt.subplots(
        2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI, gridspec_kw={"height_ratios": (3, 2)})
    gain_axes.set_title(f"Wake-up at {WAKE_CORNER}, gain at {CENTRE / 1e9:g} GHz "
                        f"in {WINDOW_PERIODS}-period windows", fontsize=10)
    fig.text(0.01, 0.01, footnote, fontsize=6.5, color="dimgray")

    # Gain envelope and the allowed error after READY
    _, error = bounds["wake_gain"]
    stop_ns = trace.time[-1] * 1e9
    gain_axes.plot(trace.envelope_starts * 1e9, trace.envelope_db, color="black", linewidth=1,
                   label="gain")
    gain_axes.axhline(trace.settled_db, color="tab:blue", linewidth=0.8, linestyle=":",
                      label=f"settled {trace.settled_db:.2f} dB (.ac)")
    gain_axes.fill_between([trace.ready * 1e9, stop_ns], trace.settled_db - error,
                           trace.settled_db + error, color="tab:green", alpha=0.15, linewidth=0,
                           label=f"settled +/- {error:g} dB from READY")
    gain_axes.set_ylabel("Gain (dB)", fontsize=9)
    gain_axes.grid(True, linewidth=0.4, alpha=0.6)
    gain_axes.tick_params(labelsize=8)
    gain_axes.legend(fontsize=7, loc="lower right", framealpha=0.9)

    # Logic traces, stacked
    for index, (label, volts) in enumerate(trace.logic.items()):
        offset = (len(trace.logic) - 1 - index) * LOGIC_PITCH
        logic_axes.plot(trace.time * 1e9, volts + offset, linewidth=1, color="tab:purple")
    logic_axes.set_yticks([(len(trace.logic) - 1 - index) * LOGIC_PITCH + trace.threshold
                           for index in range(len(trace.logic))])
    logic_axes.set_yticklabels(list(trace.logic), fontsize=8)
    logic_axes.tick_params(axis="x", labelsize=8)
    logic_axes.set_xlabel("Time (ns)", fontsize=9)
    logic_axes.grid(True, axis="x", linewidth=0.4, alpha=0.6)
    logic_axes.set_xlim(0, stop_ns)

    for axes in (gain_axes, logic_axes):
        axes.axvline(trace.release * 1e9, color="gray", linewidth=0.8, linestyle="--")
        axes.axvline(trace.ready * 1e9, color="gray", linewidth=0.8, linestyle="--")
    logic_axes.annotate(f"READY {trace.ready_ns:.1f} ns after PD release",
                        xy=(trace.ready * 1e9, trace.threshold), xytext=(6, 0), textcoords="offset points",
                        fontsize=7, va="center")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    return fig


# ============================================================================
# Plots
# ============================================================================

PLOTS = {
    "gain":      (gain_curve,        plot_gain),
    "nf":        (nf_curve,          plot_nf),
    "s11":       (reflection_curves, plot_s11),
    "stability": (stability_curves,  plot_stability),
}
NAMES = [*PLOTS, "wake"]


def collect(run, corners, names):
    """Read every corner of every plot before anything is drawn."""
    data = {}
    for name in names:
        if name == "wake":
            tt = [corner for corner in corners if corner.name == WAKE_CORNER]
            if not tt:
                raise MeasurementError(f"{LIMITS}: no corner {WAKE_CORNER}")
            data[name] = wake_trace(run, tt[0])
        else:
            reader = PLOTS[name][0]
            data[name] = {corner.name: reader(run, corner) for corner in corners}
    return data


def render(fig, name, footnote):
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI, metadata={
        "Title": f"ISOCAN datasheet, {name}",
        "Software": GENERATOR,
        "Description": footnote,
    })
    plt.close(fig)
    png = buffer.getvalue()
    if len(png) > MAX_BYTES:
        raise MeasurementError(f"datasheet_{name}.png is {len(png)} bytes, over {MAX_BYTES}")
    return png


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet figures from a sign-off run")
    parser.add_argument("run", help="run folder holding report.json and spec/")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to draw, of {', '.join(NAMES)} (default: all)")
    arguments = parser.parse_args(arguments)
    out = Path(arguments.out)
    plots = arguments.plots or NAMES
    unknown = sorted(set(plots) - set(NAMES))
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    # Everything is read and drawn in memory, so a failure writes no file.
    try:
        run = read_run(arguments.run)
        corners, bounds = read_limits()
        for corner in corners:
            if corner.name not in COLOURS:
                raise MeasurementError(f"{LIMITS}: corner {corner.name} has no colour")
        data = collect(run, corners, plots)
        footnote = (f"Generated by {GENERATOR} from run {run_name(run.folder)} "
                    f"(signoff {run.version}, verdict {run.verdict}), "
                    f"commit {commit_label(run.inputs)}")
        drawers = {name: PLOTS[name][1] for name in PLOTS} | {"wake": plot_wake}
        pictures = {name: render(drawers[name](data[name], bounds, footnote), name, footnote)
                    for name in plots}
        if not out.is_dir():
            raise MeasurementError(f"{out}: no such folder")
    except (MeasurementError, OSError, KeyError, TypeError, ValueError) as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"datasheet_plots: {type(error).__name__}: {message}", file=sys.stderr)
        return 1

    for name, png in pictures.items():
        path = out / f"datasheet_{name}.png"
        path.write_bytes(png)
        print(f"{path}: {len(png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
