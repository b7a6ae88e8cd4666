# ----------------------------------------------------------------------------
# test_logic.py : counts of the sequencer bench and reset test
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from bench_output import figures

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "benches" / "logic.py"

specification = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


# ============================================================================
# Summary lines
# ============================================================================

def test_passing_bench():
    counts = logic.parse_summary(case("logic_bench_pass.log"), logic.BENCH_KEYS)
    assert counts == {"checks": 188287, "failures": 0, "in_window": 1092, "taken_early": 493, "taken_late": 518}


def test_failing_bench():
    text = case("logic_bench_fail.log")
    assert logic.parse_summary(text, logic.BENCH_KEYS)["failures"] == 10452
    assert logic.reports(text)[0] == "FAIL 351.000 ns, after CLK edge: en fc ready 100, expected 110"


def test_reset_runs():
    assert logic.parse_summary(case("logic_reset_pass.log"), logic.RESET_KEYS) == {"samples": 4924, "unknowns": 0}
    assert logic.parse_summary(case("logic_reset_fail.log"), logic.RESET_KEYS)["unknowns"] == 400


@pytest.mark.parametrize("name, words", [
    ("logic_garbled.log", "garbled SUMMARY field 'failures=O'"),
    ("logic_missing.log", "0 SUMMARY lines"),
    ("logic_twice.log", "2 SUMMARY lines"),
    ("logic_cut.log", "lacks in_window, taken_early, taken_late"),
    ("logic_empty.log", "no checks"),
    ("logic_contradiction.log", "counts no failures but the run reports 2"),
])
def test_summary_that_gives_no_count(name, words):
    with pytest.raises(logic.LogicError, match=words):
        logic.parse_summary(case(name), logic.BENCH_KEYS)


def test_reset_summary_read_as_bench():
    with pytest.raises(logic.LogicError, match="lacks checks"):
        logic.parse_summary(case("logic_reset_pass.log"), logic.BENCH_KEYS)


# ============================================================================
# Whole script with stand-in tools
# ============================================================================

def tool(folder, name, body):
    script = folder / name
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return str(script)


def fresh_netlist(folder):
    netlist = folder / "isocan_seq.v"
    netlist.write_text("module isocan_seq (clk, pd, en, fc, ready);\nendmodule\n")
    return netlist


def vvp_printing(folder, bench, reset, code=0):
    """A vvp that prints one case file for the bench and another for the reset test."""
    return tool(folder, "vvp", f'case "$(basename "$2")" in\n  *reset*) cat "{CASES / reset}" ;;\n'
                               f'  *) cat "{CASES / bench}" ;;\nesac\nexit {code}')


def run_script(folder, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *options], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def stand_ins(folder, vvp, netlist=None, iverilog="exit 0"):
    return ["--netlist", str(netlist or fresh_netlist(folder)),
            "--iverilog", tool(folder, "iverilog", iverilog), "--vvp", vvp]


needs_pdk = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="the cell models come from PDK_ROOT")


def assert_fails(result, words):
    assert result.returncode != 0
    assert words in result.stderr
    assert "failures" not in result.stdout and "reset_unknowns" not in result.stdout


@needs_pdk
def test_figures_add_both_views(tmp_path):
    vvp = vvp_printing(tmp_path, "logic_bench_fail.log", "logic_reset_fail.log")
    result = run_script(tmp_path, *stand_ins(tmp_path, vvp))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["failures_rtl"] == values["failures_netlist"] == 10452
    assert values["failures"] == 2 * 10452
    assert values["reset_unknowns_rtl"] == 2 * 400
    assert values["reset_unknowns"] == 4 * 400
    assert "rtl: FAIL 351.000 ns" in result.stdout


@needs_pdk
def test_clean_runs(tmp_path):
    vvp = vvp_printing(tmp_path, "logic_bench_pass.log", "logic_reset_pass.log")
    values = figures(run_script(tmp_path, *stand_ins(tmp_path, vvp)).stdout)
    assert values["failures"] == 0 and values["reset_unknowns"] == 0


@needs_pdk
def test_garbled_run(tmp_path):
    vvp = vvp_printing(tmp_path, "logic_garbled.log", "logic_reset_pass.log")
    assert_fails(run_script(tmp_path, *stand_ins(tmp_path, vvp)), "garbled SUMMARY field")


@needs_pdk
def test_run_without_summary(tmp_path):
    vvp = vvp_printing(tmp_path, "logic_bench_pass.log", "logic_missing.log")
    assert_fails(run_script(tmp_path, *stand_ins(tmp_path, vvp)), "0 SUMMARY lines")


@needs_pdk
def test_simulator_crash(tmp_path):
    vvp = vvp_printing(tmp_path, "logic_bench_pass.log", "logic_reset_pass.log", code=139)
    assert_fails(run_script(tmp_path, *stand_ins(tmp_path, vvp)), "exited with 139")


@needs_pdk
def test_compile_error(tmp_path):
    vvp = vvp_printing(tmp_path, "logic_bench_pass.log", "logic_reset_pass.log")
    options = stand_ins(tmp_path, vvp, iverilog="echo 'syntax error' >&2\nexit 2")
    assert_fails(run_script(tmp_path, *options), "iverilog exited with 2")


@needs_pdk
def test_missing_netlist(tmp_path):
    vvp = vvp_printing(tmp_path, "logic_bench_pass.log", "logic_reset_pass.log")
    options = stand_ins(tmp_path, vvp, netlist=tmp_path / "absent.v")
    assert_fails(run_script(tmp_path, *options), "absent.v: no such file")


@needs_pdk
def test_stale_netlist(tmp_path):
    vvp = vvp_printing(tmp_path, "logic_bench_pass.log", "logic_reset_pass.log")
    netlist = fresh_netlist(tmp_path)
    os.utime(netlist, (0, 0))
    assert_fails(run_script(tmp_path, *stand_ins(tmp_path, vvp, netlist=netlist)), "is older than")


@needs_pdk
def test_missing_simulator(tmp_path):
    options = stand_ins(tmp_path, str(tmp_path / "no_vvp"))
    assert_fails(run_script(tmp_path, *options), "cannot run")
