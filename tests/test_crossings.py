# ============================================================================
# test_crossings.py : reading the crossings run
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

COMPLETE = (ROOT / "tests" / "cases" / "crossings_complete.txt").read_text()


def test_complete_run_is_read():
    rows, figures = crossings.read_output(COMPLETE)
    assert len(rows) == 2
    assert rows[1][1] == "missed"
    assert len(figures) == len(crossings.BENCHES) * len(crossings.CORNERS)


def test_bench_missing_at_one_crossing_fails():
    partial = "\n".join(line for line in COMPLETE.splitlines() if not line.startswith("servo x_ff_hot_low"))
    with pytest.raises(ValueError, match="servo gave no figures at x_ff_hot_low"):
        crossings.read_output(partial)


def test_failed_bench_line_fails():
    failed = COMPLETE.replace("noise x_ss_fast_passives: first_figure=3.5, second_figure=-2e-3",
                              "noise x_ss_fast_passives: ngspice: timestep too small; see run.log")
    with pytest.raises(ValueError, match="timestep too small"):
        crossings.read_output(failed)


def test_row_not_measured_fails():
    unmeasured = COMPLETE + "row servo_settle, not measured: 1 of 4 runs gave no value\n"
    with pytest.raises(ValueError, match="not measured"):
        crossings.read_output(unmeasured)


def test_empty_output_fails():
    with pytest.raises(ValueError):
        crossings.read_output("")


@pytest.mark.parametrize("status", [
    "waived on the schematic",
    "metered at every crossing",
    "MET at every crossing",
])
def test_row_of_unknown_status_fails(status):
    line = f"row gain, {status}: 11.2 dB (at least 10) at x_ss_cold_high"
    with pytest.raises(ValueError, match="row not read as met or missed: row gain"):
        crossings.read_output(COMPLETE + line + "\n")


def test_met_row_without_its_figure_fails():
    cut = COMPLETE.replace("11.2 dB (at least 10) at x_ss_cold_high", "(at least 10)")
    with pytest.raises(ValueError, match="row not read"):
        crossings.read_output(cut)
