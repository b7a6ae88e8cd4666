# ----------------------------------------------------------------------------
# flow_reports.py : figures from the OpenROAD flow's final reports
# ----------------------------------------------------------------------------

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .checks import MeasurementError

PLATFORM = "ihp-sg13g2"
DESIGN = "isocan_seq"
VARIANT = "base"
CHECKS = ("max", "min")

PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$", re.MULTILINE)
CORNER = re.compile(r"^(?:Corner|Scene):\s*(\S+)\s*$", re.MULTILINE)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
DERATE = re.compile(r"^set_timing_derate\s+(.*)$", re.MULTILINE)

# The project's SDC derates every delay by 5%, early and late
DERATES = {"early": 0.95, "late": 1.05}

SETUP_WS = "finish__timing__setup__ws"
HOLD_WS = "finish__timing__hold__ws"
CELL_COUNT = "finish__design__instance__count__stdcell"
CELL_AREA = "finish__design__instance__area__stdcell"
DRC_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"


@dataclass(frozen=True)
class FlowFigures:
    """Final figures of one flow run.

    Each corner's slack comes from its own report. The flow's own worst slack
    over both corners bounds the worst of them, so a path that the parser
    misses can never pass.
    """

    setup_ns: dict
    hold_ns: dict
    setup_bound_ns: float
    hold_bound_ns: float
    drc_errors: int
    antenna_nets: int
    cell_count: int
    cell_area_um2: float

    @property
    def setup_slack_ns(self):
        return min(min(self.setup_ns.values()), self.setup_bound_ns)

    @property
    def hold_slack_ns(self):
        return min(min(self.hold_ns.values()), self.hold_bound_ns)

    @property
    def route_violations(self):
        return self.drc_errors + self.antenna_nets


# ============================================================================
# Timing reports
# ============================================================================

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: not finite: {text!r}")
    return value


def path_slacks(text, corner, source="report"):
    """Return the worst slack of the max and of the min paths in one corner's report_checks output."""
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise MeasurementError(f"{source}: no timing path")

    worst = {}
    for index, block in enumerate(blocks, 1):
        where = f"{source}: path {index}"
        kinds = PATH_TYPE.findall(block)
        corners = CORNER.findall(block)
        slacks = SLACK.findall(block)
        if len(kinds) != 1 or kinds[0] not in CHECKS:
            raise MeasurementError(f"{where}: no path type max or min")
        if corners != [corner]:
            raise MeasurementError(f"{where}: timed at {', '.join(corners) or 'no corner'}, expected {corner}")
        if len(slacks) != 1:
            raise MeasurementError(f"{where}: {len(slacks)} slack lines")
        slack = number(slacks[0][0], where)
        if (slacks[0][1] == "MET" and slack < 0) or (slacks[0][1] == "VIOLATED" and slack > 0):
            raise MeasurementError(f"{where}: slack {slack} marked {slacks[0][1]}")
        kind = kinds[0]
        worst[kind] = min(worst.get(kind, slack), slack)

    missing = [kind for kind in CHECKS if kind not in worst]
    if missing:
        raise MeasurementError(f"{source}: no {' or '.join(missing)} path")
    return worst


def timing_derates(text, source="constraints"):
    """Return the early and late derates of the constraints written at the final report."""
    found = {}
    for index, arguments in enumerate(DERATE.findall(text), 1):
        words = arguments.split()
        kinds = [word[1:] for word in words if word in ("-early", "-late")]
        values = [word for word in words if not word.startswith("-")]
        if len(kinds) != 1 or len(values) != 1:
            raise MeasurementError(f"{source}: derate {index} not read: {arguments!r}")
        if kinds[0] in found:
            raise MeasurementError(f"{source}: two {kinds[0]} derates")
        found[kinds[0]] = number(values[0], f"{source}: derate {index}")
    for kind, expected in DERATES.items():
        if kind not in found:
            raise MeasurementError(f"{source}: no {kind} derate in the final timing")
        if abs(found[kind] - expected) > 1e-6:
            raise MeasurementError(f"{source}: {kind} derate {found[kind]}, expected {expected}")
    return found


# ============================================================================
# Metrics
# ============================================================================

def read_metrics(path):
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, source="metrics"):
    if key not in metrics:
        raise MeasurementError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{source}: {key} is not a number: {value!r}")
    if not math.isfinite(value):
        raise MeasurementError(f"{source}: {key} is not finite")
    return value


def count(metrics, key, source="metrics"):
    value = metric(metrics, key, source)
    if value < 0 or value != int(value):
        raise MeasurementError(f"{source}: {key} is not a count: {value!r}")
    return int(value)


# ============================================================================
# Whole run
# ============================================================================

def flow_figures(work, corners=("slow", "fast")):
    work = Path(work)
    stem = Path(PLATFORM) / DESIGN / VARIANT
    reports = work / "reports" / stem
    logs = work / "logs" / stem

    final = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")

    constraints = reports / "6_timing_constraints.sdc"
    timing_derates(constraints.read_text(), str(constraints))

    setup, hold = {}, {}
    for corner in corners:
        path = reports / f"6_timing_{corner}.rpt"
        worst = path_slacks(path.read_text(), corner, str(path))
        setup[corner], hold[corner] = worst["max"], worst["min"]

    return FlowFigures(
        setup_ns=setup,
        hold_ns=hold,
        setup_bound_ns=metric(final, SETUP_WS, "6_report.json"),
        hold_bound_ns=metric(final, HOLD_WS, "6_report.json"),
        drc_errors=count(route, DRC_ERRORS, "5_2_route.json"),
        antenna_nets=count(route, ANTENNA_NETS, "5_2_route.json"),
        cell_count=count(final, CELL_COUNT, "6_report.json"),
        cell_area_um2=metric(final, CELL_AREA, "6_report.json"),
    )
