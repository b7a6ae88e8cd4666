#!/usr/bin/env python3
# ============================================================================
# datasheet_tables.py : datasheet tables from a sign-off run
# ============================================================================
# Each table is written between its two marker lines in doc/datasheet.md, and
# everything between them is replaced.

import argparse
import csv
import importlib.util
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
GENERATOR = "doc/datasheet_tables.py"
CORNERS   = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURE    = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

MODEL_COLUMNS = [
    ("layout_gain_db",  "Transistors, extracted (dB)"),
    ("model_gain_db",   "Model (dB)"),
    ("gain_error_db",   "Error (dB)"),
    ("model_nf_db",       "Model NF (dB)"),
    ("iip3_dbm",          "Transistor IIP3 (dBm)"),
    ("model_iip3_dbm",    "Model IIP3 (dBm)"),
    ("iip2_at_4g5_dbm",   "Transistor IIP2 (dBm)"),
    ("iip2_dbm",          "Model IIP2 (dBm)"),
    ("bias_tau_ns",     "Bias tau (ns)"),
    ("servo_tau_ns",    "Servo tau (ns)"),
]


class TableError(ValueError):
    pass


# ============================================================================
# Run
# ============================================================================

def rows_of(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: missing")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: unreadable record {record}")
            corner = record["where"].replace(",", " ").split()[:1]
            if not corner or corner[0] not in CORNERS:
                continue
            values.setdefault(record["row"], {}).setdefault(corner[0], []).append(value)
    if not values:
        raise TableError(f"{path}: no rows")
    return values


def bench_figures(folder):
    """Every 'name = number' line that a bench run printed."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise TableError(f"{folder}: no figures")
    return figures


def plots_module():
    spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "doc" / "datasheet_plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_label(run):
    """The run folder, its verdict and the commit that its inputs match."""
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
        version, verdict, inputs = report["version"], report["verdict"], report.get("inputs", {})
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: {error}")
    plots = plots_module()
    try:
        commit = plots.commit_label(inputs)
    except plots.MeasurementError as error:
        raise TableError(str(error))
    return f"run {plots.run_name(run)} (signoff {version}, verdict {verdict}), commit {commit}"


# ============================================================================
# Tables
# ============================================================================

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts)


def worst(row, values):
    return min(values) if "min" in row and "max" not in row else max(values)


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def results_table(rows, values):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        measured = values.get(row["name"])
        if not measured:
            raise TableError(f"row {row['name']}: no value in the run")
        cells, status = [], "met"
        for corner in CORNERS:
            if corner not in measured:
                cells.append("")
                continue
            value = worst(row, measured[corner])
            cells.append(f"{value:.4g}")
            if not meets(row, value):
                status = "stretch, unmet" if row.get("stretch") else "unmet"
        about = row.get("about", row["name"]).replace("|", "\\|")
        if row.get("samples"):
            about += f" ({row['samples']} samples, worst)"
        lines.append(f"| {about} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


def model_table(run):
    lines = ["| Corner | " + " | ".join(title for _, title in MODEL_COLUMNS) + " |",
             "|---|" + "---|" * len(MODEL_COLUMNS)]
    for corner in CORNERS:
        figures = bench_figures(run / "spec" / "model" / corner)
        missing = [name for name, _ in MODEL_COLUMNS if name not in figures]
        if missing:
            raise TableError(f"model at {corner}: no {', '.join(missing)}")
        lines.append(f"| {corner} | " + " | ".join(f"{figures[name]:.4g}" for name, _ in MODEL_COLUMNS) + " |")
    return "\n".join(lines)


def replace_between(text, name, body, label):
    start = f"<!-- {name}: generated by {GENERATOR} -->"
    end = f"<!-- end {name} -->"
    if text.count(start) != 1 or text.count(end) != 1:
        raise TableError(f"datasheet: markers of {name} missing or repeated")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    note = f"Generated by {GENERATOR} from {label}."
    return f"{head}{start}\n{body}\n\n{note}\n{end}{tail}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from a sign-off run.")
    parser.add_argument("run", type=Path)
    parser.add_argument("documents", type=Path, nargs="+", help="files whose marked tables are replaced")
    options = parser.parse_args(arguments)

    rows = rows_of([ROOT / "signoff" / "isocan.limits.toml", ROOT / "signoff" / "isocan.toml"])
    values = read_values(options.run)
    label = run_label(options.run)
    tables = {"results": lambda: results_table(rows, values), "model": lambda: model_table(options.run)}

    written = {}
    for document in options.documents:
        text = document.read_text()
        found = [name for name in tables if f"<!-- {name}: generated by {GENERATOR} -->" in text]
        if not found:
            raise TableError(f"{document}: no table markers")
        for name in found:
            text = replace_between(text, name, tables[name](), label)
        written[document] = text
    for document, text in written.items():
        document.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        sys.exit(1)
