# ----------------------------------------------------------------------------
# test_magic_drc.py : Magic DRC count bench on small layouts
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db

from bench_output import figures

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "magic_drc.py"
METAL1 = (8, 0)


# ============================================================================
# Layouts and runs
# ============================================================================

def write_gds(path, top, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    index = layout.layer(*METAL1)
    for box in boxes:
        cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))


def clean(folder, top="isocan_lna"):
    write_gds(folder / f"{top}.gds", top, [(0, 0, 5, 0.3), (0, 0.8, 5, 1.1)])


def narrow(folder, top="isocan_bias"):
    write_gds(folder / f"{top}.gds", top, [(0, 0, 5, 0.3), (0, 0.8, 5, 0.9)])


def run_bench(folder, *options):
    return subprocess.run([sys.executable, str(BENCH), "--layouts", str(folder), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def fake_magic(folder, text, code):
    script = folder / "fake_magic"
    script.write_text(f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    script.chmod(0o755)
    return str(script)


# ============================================================================
# Counts
# ============================================================================

def test_clean_and_narrow_wire(tmp_path):
    clean(tmp_path)
    narrow(tmp_path)
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["drc_errors_lna"] == 0
    assert values["drc_errors_bias"] >= 1
    assert values["drc_errors"] == values["drc_errors_bias"]
    assert "(M1.a)" in result.stdout


def test_counts_follow_the_block(tmp_path):
    narrow(tmp_path, "isocan_lna")
    clean(tmp_path, "isocan_bias")
    values = figures(run_bench(tmp_path).stdout)
    assert values["drc_errors_lna"] >= 1
    assert values["drc_errors_bias"] == 0


# ============================================================================
# Runs that give no count
# ============================================================================

def assert_fails(result, words):
    assert result.returncode != 0
    assert words in result.stderr
    assert "drc_errors" not in result.stdout


def test_missing_layout(tmp_path):
    clean(tmp_path)
    assert_fails(run_bench(tmp_path), "isocan_bias.gds: no such file")


def test_missing_top_cell(tmp_path):
    clean(tmp_path)
    narrow(tmp_path, "other")
    (tmp_path / "other.gds").rename(tmp_path / "isocan_bias.gds")
    assert_fails(run_bench(tmp_path), "no cell isocan_bias")


def test_garbled_layout(tmp_path):
    clean(tmp_path)
    (tmp_path / "isocan_bias.gds").write_bytes(b"\x00\x06\x00\x02\x00\x07" + b"\xff" * 64)
    assert_fails(run_bench(tmp_path), "unreadable")


def test_missing_magic(tmp_path):
    clean(tmp_path)
    narrow(tmp_path)
    assert_fails(run_bench(tmp_path, "--magic", str(tmp_path / "no_magic")), "cannot run")


def test_magic_prints_no_count(tmp_path):
    clean(tmp_path)
    narrow(tmp_path)
    magic = fake_magic(tmp_path, "Sourcing design .magicrc", 0)
    assert_fails(run_bench(tmp_path, "--magic", magic), "0 error counts")


def test_magic_crashes(tmp_path):
    clean(tmp_path)
    narrow(tmp_path)
    magic = fake_magic(tmp_path, "magic_drc_total 0", 139)
    assert_fails(run_bench(tmp_path, "--magic", magic), "exited with 139")


def test_magic_contradicts_itself(tmp_path):
    clean(tmp_path)
    narrow(tmp_path)
    magic = fake_magic(tmp_path, "magic_drc_rule 2 Metal1 width < 0.16 (M1.a)\nmagic_drc_total 0", 0)
    assert_fails(run_bench(tmp_path, "--magic", magic), "lists 2 boxes")
