#!/usr/bin/env python3
# ============================================================================
# twotone.py : IIP3 and IIP2 of the macro on its transistors
# ============================================================================
# Sign-off reads these figures from the model bench, which runs the same
# two-tone at each corner's own sample. This bench runs it alone.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isocan import twotone  # noqa: E402
from isocan.checks import MeasurementError  # noqa: E402
from isocan.ngspice import environment  # noqa: E402


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    figures = twotone.measure(folder)
    for name, value in figures.items():
        if value is None:
            print(f"twotone: {name} withheld, its product's slope is off its order", file=sys.stderr)
            continue
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        sys.exit(1)
