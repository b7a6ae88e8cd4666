# ----------------------------------------------------------------------------
# test_rules.py : LU.b and wide-metal spacing on small layouts
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bench_output import figures
from isocan.rules import LAYERS, RuleError, lub_violations, wide_metal_violations

ROOT = Path(__file__).resolve().parent.parent
TOP = "dut"
GATPOLY = (5, 0)


# ============================================================================
# Layout builder
# ============================================================================

def write_gds(path, shapes, top=TOP):
    """Write one cell holding boxes in um, given as {layer: [(l, b, r, t), ...]}.

    A layer is a name from the rule table or a (layer, datatype) pair.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS.get(name, name))
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def merge(*groups):
    shapes = {}
    for group in groups:
        for name, boxes in group.items():
            shapes.setdefault(name, []).extend(boxes)
    return shapes


def tie(left, bottom=0.0, width=1.0):
    """Contacted P+ Activ in the substrate."""
    right, top = left + width, bottom + 1.0
    return {"Activ": [(left, bottom, right, top)],
            "pSD":   [(left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)],
            "Cont":  [(left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)]}


def n_plus(left, right, bottom=0.0):
    return {"Activ": [(left, bottom, right, bottom + 1.0)]}


def lub(tmp_path, *groups):
    return lub_violations(write_gds(tmp_path / "lub.gds", merge(*groups)), TOP)


def metal(tmp_path, layer, *boxes):
    return wide_metal_violations(write_gds(tmp_path / "metal.gds", {layer: list(boxes)}), TOP)


# ============================================================================
# LU.b
# ============================================================================
# The tie spans x = 0 to 1 and the N+ Activ shares its y range, so the far
# end of the N+ Activ lies exactly (right - 1) um from the tie.

def test_lub_within_reach(tmp_path):
    assert lub(tmp_path, tie(0), n_plus(3, 20)) == []


def test_lub_beyond_reach(tmp_path):
    violations = lub(tmp_path, tie(0), n_plus(3, 22))
    assert len(violations) == 1
    assert violations[0].rule == "LU.b"
    assert violations[0].value_um == pytest.approx(21.0, abs=1e-3)
    assert violations[0].box_um[0] == pytest.approx(21.0, abs=0.01)


def test_lub_every_part_of_an_area(tmp_path):
    violations = lub(tmp_path, tie(0), n_plus(2, 40))
    assert len(violations) == 1
    assert violations[0].value_um == pytest.approx(39.0, abs=1e-3)


def test_lub_far_corner_in_both_orders(tmp_path):
    left = lub(tmp_path, tie(0), n_plus(22, 31))
    right = lub(tmp_path, tie(52), n_plus(22, 31))
    assert [item.value_um for item in left] == pytest.approx([30.0], abs=1e-3)
    assert [item.value_um for item in right] == pytest.approx([30.0], abs=1e-3)


def test_lub_unequal_pieces_in_both_orders(tmp_path):
    near_first = lub(tmp_path, tie(30), n_plus(0, 5), n_plus(53, 60))
    far_first = lub(tmp_path, n_plus(53, 60), n_plus(0, 5), tie(30))
    for violations in (near_first, far_first):
        assert sorted(item.value_um for item in violations) == pytest.approx([29.0, 30.0], abs=1e-3)


def test_lub_diagonal_distance(tmp_path):
    near = {"Activ": [(14.5, 14.5, 15.1, 15.1)]}
    far = {"Activ": [(14.5, 14.5, 15.2, 15.2)]}
    assert lub(tmp_path, tie(0), near) == []
    violations = lub(tmp_path, tie(0), far)
    assert len(violations) == 1
    assert violations[0].value_um == pytest.approx(14.2 * 2 ** 0.5, abs=1e-3)


def test_lub_guard_ring_keeps_its_hole(tmp_path):
    sides = [(0, 0, 60, 1), (0, 59, 60, 60), (0, 1, 1, 59), (59, 1, 60, 59)]
    ring = {"Activ": sides, "pSD": sides, "Cont": [(0.42, 0.42, 0.58, 0.58)]}
    assert lub(tmp_path, ring, n_plus(2, 20, bottom=2)) == []
    violations = lub(tmp_path, ring, n_plus(29, 31, bottom=29.5))
    assert len(violations) == 1
    assert violations[0].value_um == pytest.approx(29.0, abs=1e-3)


def test_lub_gate_is_active_area(tmp_path):
    gate = {GATPOLY: [(21.0, -0.2, 21.2, 1.2)]}
    violations = lub(tmp_path, tie(0), n_plus(3, 21.2), gate)
    assert len(violations) == 1
    assert violations[0].value_um == pytest.approx(20.2, abs=1e-3)


def test_lub_n_plus_in_nwell_is_exempt(tmp_path):
    well = {"NWell": [(30, -2, 40, 3)]}
    assert lub(tmp_path, tie(0), n_plus(32, 38), well) == []


def test_lub_p_plus_in_nwell_is_no_tie(tmp_path):
    well = {"NWell": [(-2, -2, 3, 3)]}
    violations = lub(tmp_path, tie(0), n_plus(6, 10), well)
    assert len(violations) == 1
    assert violations[0].value_um is None


def test_lub_tie_needs_a_contact(tmp_path):
    bare = tie(0)
    del bare["Cont"]
    assert len(lub(tmp_path, bare, n_plus(6, 10))) == 1


def test_lub_nsd_block_is_no_n_plus(tmp_path):
    block = {"nSD_block": [(29, -1, 41, 2)]}
    assert lub(tmp_path, tie(0), n_plus(30, 40), block) == []


def test_lub_pwell_block_is_no_substrate(tmp_path):
    block = {"PWell_block": [(29, -1, 41, 2)]}
    assert lub(tmp_path, tie(0), n_plus(30, 40), block) == []


def test_lub_needs_active(tmp_path):
    path = write_gds(tmp_path / "metal.gds", {"Metal1": [(0, 0, 1, 1)]})
    with pytest.raises(RuleError, match="no Activ"):
        lub_violations(path, TOP)


# ============================================================================
# Wide-metal spacing
# ============================================================================
# A 0.5 um Metal1 line at y = 0 to 0.5 and a 0.2 um line above it.

def beside(gap, run=5.0, width=0.5, other=0.2):
    return [(0, 0, 5, width), (0, width + gap, run, width + gap + other)]


def test_metal1_wide_space_met(tmp_path):
    assert metal(tmp_path, "Metal1", *beside(0.23)) == []


def test_metal1_wide_space_missed(tmp_path):
    violations = metal(tmp_path, "Metal1", *beside(0.21))
    assert [item.rule for item in violations] == ["M1.e"]
    assert violations[0].value_um == pytest.approx(0.21)


def test_metal1_narrow_lines_do_not_count(tmp_path):
    assert metal(tmp_path, "Metal1", *beside(0.20, width=0.2)) == []
    assert metal(tmp_path, "Metal1", *beside(0.20, width=0.30)) == []
    assert len(metal(tmp_path, "Metal1", *beside(0.20, width=0.31))) == 1


def test_metal1_short_run(tmp_path):
    assert metal(tmp_path, "Metal1", *beside(0.21, run=0.9)) == []
    assert metal(tmp_path, "Metal1", *beside(0.21, run=1.0)) == []
    assert len(metal(tmp_path, "Metal1", *beside(0.21, run=1.1))) == 1


def test_metal1_two_wide_lines(tmp_path):
    violations = metal(tmp_path, "Metal1", *beside(0.21, other=0.5))
    assert len(violations) == 1
    assert violations[0].value_um == pytest.approx(0.21)


def test_metal1_notch_of_one_line(tmp_path):
    u_shape = [(0, 0, 5, 0.5), (0, 0.71, 5, 1.21), (4.5, 0, 5, 1.21)]
    assert len(metal(tmp_path, "Metal1", *u_shape)) == 1


def test_metal1_worst_space_in_both_orders(tmp_path):
    steps = [(0, 0, 8, 0.5), (0, 0.71, 4, 0.91), (4, 0.69, 8, 0.91)]
    mirrored = [(0, 0, 8, 0.5), (4, 0.71, 8, 0.91), (0, 0.69, 4, 0.91)]
    for boxes in (steps, mirrored):
        violations = metal(tmp_path, "Metal1", *boxes)
        assert len(violations) == 1
        assert violations[0].value_um == pytest.approx(0.19)


def test_metal1_very_wide_line(tmp_path):
    wide = [(0, 0, 12, 12)]
    assert metal(tmp_path, "Metal1", *wide, (0, 12.61, 12, 12.81)) == []
    violations = metal(tmp_path, "Metal1", *wide, (0, 12.5, 12, 12.7))
    assert [item.rule for item in violations] == ["M1.f"]
    assert violations[0].value_um == pytest.approx(0.5)
    assert metal(tmp_path, "Metal1", *wide, (0, 12.5, 9, 12.7)) == []
    assert metal(tmp_path, "Metal1", (0, 0, 12, 9.9), (0, 10.4, 12, 10.6)) == []


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_upper_metal_wide_space(tmp_path, layer):
    rule = f"M{layer[-1]}.e"
    assert metal(tmp_path, layer, *beside(0.25)) == []
    violations = metal(tmp_path, layer, *beside(0.23))
    assert [item.rule for item in violations] == [rule]
    assert violations[0].value_um == pytest.approx(0.23)
    assert metal(tmp_path, layer, *beside(0.23, width=0.39)) == []
    assert len(metal(tmp_path, layer, *beside(0.23, width=0.40))) == 1


def test_upper_metal_very_wide_line(tmp_path):
    violations = metal(tmp_path, "Metal3", (0, 0, 12, 12), (0, 12.55, 12, 12.75))
    assert [item.rule for item in violations] == ["M3.f"]


def test_topmetal2_wide_space(tmp_path):
    line = (0, 0, 60, 6)
    assert metal(tmp_path, "TopMetal2", line, (0, 11.1, 60, 13.1)) == []
    violations = metal(tmp_path, "TopMetal2", line, (0, 10.5, 60, 12.5))
    assert [item.rule for item in violations] == ["TM2.bR"]
    assert violations[0].value_um == pytest.approx(4.5)
    assert metal(tmp_path, "TopMetal2", line, (0, 10.5, 40, 12.5)) == []
    assert metal(tmp_path, "TopMetal2", (0, 0, 60, 5), (0, 9.5, 60, 11.5)) == []


def test_metal_rules_count_every_layer(tmp_path):
    shapes = {"Metal1": beside(0.21), "Metal2": beside(0.23), "Metal5": beside(0.23)}
    path = write_gds(tmp_path / "all.gds", shapes)
    assert sorted(item.rule for item in wide_metal_violations(path, TOP)) == ["M1.e", "M2.e", "M5.e"]


def test_metal_rules_need_metal(tmp_path):
    path = write_gds(tmp_path / "active.gds", n_plus(0, 1))
    with pytest.raises(RuleError, match="no metal"):
        wide_metal_violations(path, TOP)


# ============================================================================
# Unreadable layouts
# ============================================================================

@pytest.fixture(params=[lub_violations, wide_metal_violations])
def check(request):
    return request.param


def test_missing_file(tmp_path, check):
    with pytest.raises(RuleError, match="no such file"):
        check(tmp_path / "absent.gds", TOP)


def test_garbled_file(tmp_path, check):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07" + b"\xff" * 64)
    with pytest.raises(RuleError, match="unreadable"):
        check(path, TOP)


def test_truncated_file(tmp_path, check):
    whole = write_gds(tmp_path / "whole.gds", merge(tie(0), n_plus(3, 22), {"Metal1": beside(0.21)}))
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:-40])
    with pytest.raises(RuleError):
        check(path, TOP)


def test_missing_top_cell(tmp_path, check):
    path = write_gds(tmp_path / "other.gds", merge(tie(0), {"Metal1": beside(0.21)}), top="other")
    with pytest.raises(RuleError, match="no cell dut"):
        check(path, TOP)


def test_empty_cell(tmp_path, check):
    path = write_gds(tmp_path / "empty.gds", {})
    with pytest.raises(RuleError, match="empty"):
        check(path, TOP)


# ============================================================================
# Bench script
# ============================================================================

def run_bench(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "rules.py"), "--layouts", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_bench_counts(tmp_path):
    write_gds(tmp_path / "isocan_lna.gds", merge(tie(0), n_plus(3, 22), {"Metal1": beside(0.21)}),
              top="isocan_lna")
    write_gds(tmp_path / "isocan_bias.gds", merge(tie(0), n_plus(3, 20), {"Metal2": beside(0.23)}),
              top="isocan_bias")
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lub_violations"] == 1
    assert values["wide_metal_violations"] == 2
    assert values["lub_violations_lna"] == 1
    assert values["lub_violations_bias"] == 0
    assert values["wide_metal_violations_bias"] == 1


def test_bench_fails_without_a_layout(tmp_path):
    write_gds(tmp_path / "isocan_lna.gds", merge(tie(0), n_plus(3, 20), {"Metal1": beside(0.3)}),
              top="isocan_lna")
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "isocan_bias.gds" in result.stderr
    assert "lub_violations =" not in result.stdout
