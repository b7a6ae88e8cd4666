#!/usr/bin/env python3
# ============================================================================
# gds_markers.py : resistor markers that Magic leaves out
# ============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype
PSD       = (14, 0)
NSD       = (7, 0)
EXTBLOCK  = (111, 0)
POLYRES   = (128, 0)

# Magic names each generated resistor cell after its device
MARKERS = {
    # cell prefix   layers the pSD outline is copied to
    "rppd":         (EXTBLOCK,),
    "rhigh":        (EXTBLOCK, NSD),
}


def kind_of(cell):
    for prefix in MARKERS:
        if cell.name.lower().startswith(prefix + "_") or cell.name.lower() == prefix:
            return prefix
    return None


def mark(layout):
    """Copy the pSD outline of every rppd and rhigh cell to its markers."""
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    marked = 0
    for cell in layout.each_cell():
        kind = kind_of(cell)
        if kind is None:
            continue
        body = db.Region(cell.shapes(polyres))
        outline = db.Region(cell.shapes(psd)).interacting(body)
        if outline.is_empty():
            raise SystemExit(f"gds_markers: cell {cell.name} has no pSD over a resistor body")
        for marker in MARKERS[kind]:
            index = layout.layer(*marker)
            present = db.Region(cell.shapes(index))
            cell.shapes(index).insert(outline - present)
        marked += 1
    return marked


def main():
    parser = argparse.ArgumentParser(description="add EXTBlock and nSD over Magic's rppd and rhigh cells")
    parser.add_argument("gds", help="GDS file, edited in place")
    gds = Path(parser.parse_args().gds)
    if not gds.is_file():
        raise SystemExit(f"gds_markers: {gds}: no such file")

    layout = db.Layout()
    layout.read(str(gds))
    marked = mark(layout)
    layout.write(str(gds))
    print(f"{gds}: markers on {marked} resistor cells")


if __name__ == "__main__":
    sys.exit(main())
