#!/usr/bin/env python3
# ============================================================================
# magic_drc.py : Magic full DRC error count of the drawn blocks
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isocan.rules import Layout, RuleError  # noqa: E402

BLOCKS = {
    # figure suffix   top cell
    "lna":            "isocan_lna",
    "bias":           "isocan_bias",
}

DRC_STYLE = "drc(full)"

# Magic reports an error box outside the shape that breaks the rule (a narrow
# wire's box lies beside it), and listall only sees what is under the box, so
# the box is grown past the cell by this margin.
MARGIN_UM = 10

SCRIPT = """\
gds read {{{gds}}}
if {{[lsearch -exact [cellname list allcells] {top}] < 0}} {{
    puts "magic_drc_fault no cell {top} in the GDS"
    quit -noprompt
}}
load {top}
select top cell
set bounds [box values]
box values [expr {{[lindex $bounds 0] - {margin}}}] [expr {{[lindex $bounds 1] - {margin}}}] \\
           [expr {{[lindex $bounds 2] + {margin}}}] [expr {{[lindex $bounds 3] + {margin}}}]
drc style {style}
if {{[drc list style] ne "{style}"}} {{
    puts "magic_drc_fault style [drc list style] in place of {style}"
    quit -noprompt
}}
drc check
drc catchup
foreach {{rule boxes}} [drc listall why] {{
    puts "magic_drc_rule [llength $boxes] $rule"
}}
puts "magic_drc_total [drc list count total]"
quit -noprompt
"""

TOTAL = re.compile(r"^magic_drc_total (\d+)\s*$")
RULE = re.compile(r"^magic_drc_rule (\d+) (.*)$")
FAULT = re.compile(r"^magic_drc_fault (.*)$")


class DrcError(RuntimeError):
    """A Magic run that gave no count."""


def magic_rcfile():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise DrcError("PDK_ROOT is not set")
    rcfile = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise DrcError(f"{rcfile}: no such file")
    return rcfile


def run_magic(magic, gds, top, folder):
    """Error count and per-rule lines of one block."""
    script = Path(folder) / f"{top}_drc.tcl"
    script.write_text(SCRIPT.format(gds=Path(gds).resolve(), top=top, style=DRC_STYLE, margin=MARGIN_UM))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), str(script)]

    # stdin is closed so that a script stopped by a Tcl error ends Magic too
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except OSError as error:
        raise DrcError(f"cannot run {magic}: {error}") from None
    (Path(folder) / f"{top}_drc.log").write_text(result.stdout + result.stderr)

    totals, rules = [], []
    for line in result.stdout.splitlines():
        if match := FAULT.match(line):
            raise DrcError(f"{top}: {match.group(1)}")
        if match := TOTAL.match(line):
            totals.append(int(match.group(1)))
        elif match := RULE.match(line):
            rules.append((int(match.group(1)), match.group(2).strip().replace("=", "is")))
    if result.returncode != 0:
        raise DrcError(f"{top}: {magic} exited with {result.returncode}")
    if len(totals) != 1:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise DrcError(f"{top}: {len(totals)} error counts in Magic's output, one expected ({tail})")
    if totals[0] == 0 and rules:
        raise DrcError(f"{top}: Magic counts no error but lists {sum(count for count, _ in rules)} boxes")
    return totals[0], rules


def main():
    parser = argparse.ArgumentParser(description="Magic full DRC error count of the drawn blocks")
    parser.add_argument("--layouts", default=str(ROOT / "build" / "layout"),
                        help="folder holding isocan_lna.gds and isocan_bias.gds")
    parser.add_argument("--magic", default="magic", help="Magic executable")
    arguments = parser.parse_args()
    folder = Path(arguments.layouts)

    # files are checked before Magic, which reads a missing cell as a new empty one
    for top in BLOCKS.values():
        Layout(folder / f"{top}.gds", top)

    work = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="magic_drc_") as scratch:
        results = {suffix: run_magic(arguments.magic, folder / f"{top}.gds", top, work or scratch)
                   for suffix, top in BLOCKS.items()}

    for suffix, (_, rules) in results.items():
        for count, rule in rules:
            print(f"{BLOCKS[suffix]}: {count} boxes, {rule}")
    for suffix, (total, _) in results.items():
        print(f"drc_errors_{suffix} = {total}")
    print(f"drc_errors = {sum(total for total, _ in results.values())}")


if __name__ == "__main__":
    try:
        main()
    except (DrcError, RuleError) as error:
        print(f"magic_drc: {error}", file=sys.stderr)
        sys.exit(1)
