#!/usr/bin/env python3
# ============================================================================
# flow.py : place and route of the sequencer, final slack and violations
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isocan.checks import MeasurementError  # noqa: E402
from isocan.flow_reports import flow_figures  # noqa: E402

CORNERS = ("slow", "fast")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) / "flow" if folder else ROOT / "build" / "flow"

    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), str(work)])
    if result.returncode != 0:
        raise MeasurementError(f"the flow driver exited {result.returncode}")

    figures = flow_figures(work, CORNERS)
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures.setup_ns[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {figures.hold_ns[corner]:.4f}")
    print(f"setup_slack_ns = {figures.setup_slack_ns:.4f}")
    print(f"hold_slack_ns = {figures.hold_slack_ns:.4f}")
    print(f"drc_errors = {figures.drc_errors}")
    print(f"antenna_nets = {figures.antenna_nets}")
    print(f"route_violations = {figures.route_violations}")
    print(f"cell_count = {figures.cell_count}")
    print(f"cell_area_um2 = {figures.cell_area_um2:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
