#!/usr/bin/env python3
# ============================================================================
# rules.py : LU.b and wide-metal spacing on the drawn blocks
# ============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isocan.rules import Layout, RuleError, lub_violations, wide_metal_violations  # noqa: E402

BLOCKS = {
    # figure suffix   top cell
    "lna":            "isocan_lna",
    "bias":           "isocan_bias",
}


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on the drawn blocks")
    parser.add_argument("--layouts", default=str(ROOT / "build" / "layout"),
                        help="folder holding isocan_lna.gds and isocan_bias.gds")
    folder = Path(parser.parse_args().layouts)

    # every block is read before anything is printed
    results = {}
    for suffix, top in BLOCKS.items():
        layout = Layout(folder / f"{top}.gds", top)
        results[suffix] = (lub_violations(layout), wide_metal_violations(layout))

    for suffix, (lub, wide) in results.items():
        for violation in lub + wide:
            print(f"{BLOCKS[suffix]}: {violation}")

    for suffix, (lub, wide) in results.items():
        print(f"lub_violations_{suffix} = {len(lub)}")
        print(f"wide_metal_violations_{suffix} = {len(wide)}")
    print(f"lub_violations = {sum(len(lub) for lub, _ in results.values())}")
    print(f"wide_metal_violations = {sum(len(wide) for _, wide in results.values())}")


if __name__ == "__main__":
    try:
        main()
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(1)
