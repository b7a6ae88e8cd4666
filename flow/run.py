#!/usr/bin/env python3
# ============================================================================
# run.py : stock OpenROAD flow for isocan_seq
# ============================================================================

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORES = 3
STAGES = ("logs", "objects", "reports", "results")


def main():
    parser = argparse.ArgumentParser(description="Run isocan_seq through the OpenROAD flow to its final report.")
    parser.add_argument("work", nargs="?", default=str(ROOT / "build" / "flow"), help="work folder")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("run.py: FLOW_HOME is not set")

    # The flow does not track its configuration, so every run starts clean.
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)

    # Run from the work folder, so that stray files of the tools land there.
    # Yosys's abc hangs under a long TMPDIR, such as a sign-off run folder.
    environment = {**os.environ, "TMPDIR": "/tmp"}
    command = ["make", "--no-print-directory", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    log = work / "flow.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        sys.exit(f"run.py: the flow exited {result.returncode}, see {log}")


if __name__ == "__main__":
    main()
