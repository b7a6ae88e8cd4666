#!/usr/bin/env python3
# ============================================================================
# logic.py : Icarus bench and reset test of the sequencer
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCH = ROOT / "benches" / "logic" / "isocan_seq_tb.sv"
RESET = ROOT / "benches" / "logic" / "isocan_seq_reset_tb.sv"
RTL = ROOT / "rtl" / "isocan_seq.sv"
NETLIST = ROOT / "build" / "isocan_seq.v"
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]

# Power-up with CLK unknown until late in the first power-down, or running from the start
RESET_RUNS = {
    # name      plusargs
    "stopped":  [],
    "running":  ["+clock_running"],
}

BENCH_KEYS = ("checks", "failures", "in_window", "taken_early", "taken_late")
RESET_KEYS = ("samples", "unknowns")
SUMMARY = re.compile(r"^SUMMARY\b(.*)$")
FIELD = re.compile(r"^(\w+)=(\d+)$")
REPORT = re.compile(r"^(FAIL|UNKNOWN) ")
SHOWN_REPORTS = 5


class LogicError(RuntimeError):
    """A compile or simulation that gave no count."""


# ============================================================================
# Simulator output
# ============================================================================

def parse_summary(text, keys):
    """Counts of the one SUMMARY line of a run."""
    lines = [match.group(1) for line in text.splitlines() if (match := SUMMARY.match(line.strip()))]
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} SUMMARY lines in the output, one expected")

    counts = {}
    for field in lines[0].split():
        match = FIELD.match(field)
        if not match:
            raise LogicError(f"garbled SUMMARY field '{field}'")
        counts[match.group(1)] = int(match.group(2))
    missing = [key for key in keys if key not in counts]
    if missing:
        raise LogicError(f"SUMMARY lacks {', '.join(missing)}")

    # a run that sampled nothing proves nothing, and a zero count beside a report is a broken bench
    if counts[keys[0]] == 0:
        raise LogicError(f"SUMMARY gives no {keys[0]}")
    reports = [line for line in text.splitlines() if REPORT.match(line)]
    if reports and counts[keys[1]] == 0:
        raise LogicError(f"SUMMARY counts no {keys[1]} but the run reports {len(reports)}")
    return counts


def reports(text):
    return [line.strip() for line in text.splitlines() if REPORT.match(line)]


# ============================================================================
# Icarus runs
# ============================================================================

def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicError("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / name for name in CELL_MODELS]


def require(paths):
    for path in paths:
        if not Path(path).is_file():
            raise LogicError(f"{path}: no such file")


def run(command, log, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{what}: {command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def compile_bench(tools, folder, bench, view, sources):
    image = folder / f"{bench.stem}_{view}.vvp"
    image.unlink(missing_ok=True)
    command = [tools.iverilog, "-g2012", "-o", str(image), "-s", bench.stem, str(bench), *map(str, sources)]
    run(command, folder / f"{bench.stem}_{view}.compile.log", f"{bench.stem} on the {view}")
    return image


def simulate(tools, folder, image, plusargs, keys):
    name = "_".join([image.stem, *(argument.lstrip("+") for argument in plusargs)])
    output = run([tools.vvp, "-n", str(image), *plusargs], folder / f"{name}.log", name)
    try:
        return parse_summary(output, keys), reports(output)
    except LogicError as error:
        raise LogicError(f"{name}: {error}") from None


def run_view(tools, folder, view, sources):
    bench_image = compile_bench(tools, folder, BENCH, view, sources)
    reset_image = compile_bench(tools, folder, RESET, view, sources)

    bench, shown = simulate(tools, folder, bench_image, [], BENCH_KEYS)
    unknowns = 0
    for plusargs in RESET_RUNS.values():
        reset, lines = simulate(tools, folder, reset_image, plusargs, RESET_KEYS)
        unknowns += reset["unknowns"]
        shown += lines
    return bench, unknowns, shown


# ============================================================================
# Figures
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="Icarus bench and reset test of the sequencer")
    parser.add_argument("--netlist", default=str(NETLIST), help="synthesised netlist on sg13g2_stdcell")
    parser.add_argument("--iverilog", default="iverilog", help="Icarus compiler")
    parser.add_argument("--vvp", default="vvp", help="Icarus runtime")
    tools = parser.parse_args()
    netlist = Path(tools.netlist)

    # every input is checked before anything runs
    models = cell_models()
    require([BENCH, RESET, RTL, netlist, *models])
    if netlist.stat().st_mtime < RTL.stat().st_mtime:
        raise LogicError(f"{netlist} is older than {RTL}, make build/isocan_seq.sp first")

    views = {
        # name       sources
        "rtl":       [RTL],
        "netlist":   [netlist, *models],
    }
    work = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
        folder = Path(work or scratch)
        results = {view: run_view(tools, folder, view, sources) for view, sources in views.items()}

    for view, (bench, _, lines) in results.items():
        for line in lines[:SHOWN_REPORTS]:
            print(f"{view}: {line}")
        cut = bench["in_window"] - bench["taken_early"] - bench["taken_late"]
        print(f"{view}: {bench['in_window']} releases near a CLK edge, either outcome accepted, "
              f"{bench['taken_early']} taken by that edge, {bench['taken_late']} by the next, {cut} ended by PD first")
    for view, (bench, unknowns, _) in results.items():
        print(f"checks_{view} = {bench['checks']}")
        print(f"releases_in_window_{view} = {bench['in_window']}")
        print(f"failures_{view} = {bench['failures']}")
        print(f"reset_unknowns_{view} = {unknowns}")
    print(f"failures = {sum(bench['failures'] for bench, _, _ in results.values())}")
    print(f"reset_unknowns = {sum(unknowns for _, unknowns, _ in results.values())}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
