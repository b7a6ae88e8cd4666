# ----------------------------------------------------------------------------
# rules.py : latch-up tie reach and wide-metal spacing on a GDS
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .checks import MeasurementError


class RuleError(MeasurementError):
    """A layout that cannot be measured."""


# ============================================================================
# Layers and rules
# ============================================================================
# GDS layer and datatype, from the kit's layer map

LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "nSD_block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell":       (46, 0),
    "PWell_block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

LU_B_REACH_UM = 20.0

# Edges of the disk that grows each tie. The polygon is inscribed in the
# circle, so the reach is short by at most 0.4 nm and never long.
DISK_EDGES = 512


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float     # a line wider than this is wide
    run_um: float       # counts once the parallel run is longer than this
    space_um: float     # least space beside the wide line


WIDE_RULES = (
    #        name      layer        width   run    space
    WideRule("M1.e",   "Metal1",     0.30,   1.0,   0.22),
    WideRule("M1.f",   "Metal1",    10.00,  10.0,   0.60),
    WideRule("M2.e",   "Metal2",     0.39,   1.0,   0.24),
    WideRule("M2.f",   "Metal2",    10.00,  10.0,   0.60),
    WideRule("M3.e",   "Metal3",     0.39,   1.0,   0.24),
    WideRule("M3.f",   "Metal3",    10.00,  10.0,   0.60),
    WideRule("M4.e",   "Metal4",     0.39,   1.0,   0.24),
    WideRule("M4.f",   "Metal4",    10.00,  10.0,   0.60),
    WideRule("M5.e",   "Metal5",     0.39,   1.0,   0.24),
    WideRule("M5.f",   "Metal5",    10.00,  10.0,   0.60),
    WideRule("TM2.bR", "TopMetal2",  5.00,  50.0,   5.00),
)


@dataclass(frozen=True)
class Violation:
    rule: str
    box_um: tuple       # left, bottom, right, top
    value_um: float     # least space, or farthest distance from a tie (None with no tie)

    @property
    def centre_um(self):
        left, bottom, right, top = self.box_um
        return ((left + right) / 2, (bottom + top) / 2)

    def __str__(self):
        x, y = self.centre_um
        value = "no tie" if self.value_um is None else f"{self.value_um:.3f} um"
        return f"{self.rule} at ({x:.3f}, {y:.3f}) um: {value}"


# ============================================================================
# Layout access
# ============================================================================

class Layout:
    """A GDS file read once, with its top cell flattened layer by layer."""

    def __init__(self, path, top):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: unreadable ({error})") from None
        if not self.layout.has_cell(top):
            names = sorted(cell.name for cell in self.layout.each_cell())
            raise RuleError(f"{path}: no cell {top} (cells: {', '.join(names) or 'none'})")
        self.cell = self.layout.cell(top)
        if self.cell.bbox().empty():
            raise RuleError(f"{path}: cell {top} is empty")
        self.path = path
        self.top = top
        self.dbu = self.layout.dbu

    def region(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def units(self, microns):
        return int(round(microns / self.dbu))

    def box_um(self, box):
        return (box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu, box.top * self.dbu)


def opened(layout_or_path, top):
    if isinstance(layout_or_path, Layout):
        return layout_or_path
    return Layout(layout_or_path, top)


# ============================================================================
# LU.b
# ============================================================================
# Derived layers as SG13G2 Layout Rules, section 4.2, defines them:
#   PWell          = NOT (NWell OR PWell:block) OR PWell:drawing
#   nSD            = NOT (pSD OR nSD:block) OR nSD:drawing
#   N+Activ        = Activ AND nSD
#   substrate tie  = (Activ AND pSD) inside PWell
# A tie must also hold a contact here, because an island of P+ Activ with no
# contact does not hold the substrate.

def substrate(layout):
    extent = db.Region(layout.cell.bbox())
    wells = layout.region("NWell") + layout.region("PWell_block")
    return (extent - wells) + layout.region("PWell")


def n_active(layout):
    activ = layout.region("Activ")
    implant = activ - (layout.region("pSD") + layout.region("nSD_block"))
    return implant + (activ & layout.region("nSD"))


def substrate_ties(layout, pwell):
    p_active = layout.region("Activ") & layout.region("pSD")
    ties = p_active & pwell
    ties.merge()
    return ties.interacting(layout.region("Cont"))


def disk(radius):
    return [(round(radius * math.cos(2 * math.pi * k / DISK_EDGES)),
             round(radius * math.sin(2 * math.pi * k / DISK_EDGES)))
            for k in range(DISK_EDGES)]


def convex_hull(points):
    points = sorted(set(points))

    def turn(origin, first, second):
        return ((first[0] - origin[0]) * (second[1] - origin[1])
                - (first[1] - origin[1]) * (second[0] - origin[0]))

    lower, upper = [], []
    for point in points:
        while len(lower) >= 2 and turn(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(point)
    for point in reversed(points):
        while len(upper) >= 2 and turn(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(point)
    return lower[:-1] + upper[:-1]


def grown(region, radius):
    """The region grown by a disk of the radius.

    Each convex piece is grown as the hull of the disk placed on its corners,
    because KLayout's own Minkowski sum took seconds for one guard ring.
    """
    offsets = disk(radius)
    result = db.Region()
    for piece in region.decompose_convex_to_region().each():
        corners = [(point.x + dx, point.y + dy) for point in piece.each_point_hull() for dx, dy in offsets]
        result.insert(db.Polygon([db.Point(x, y) for x, y in convex_hull(corners)]))
    result.merge()
    return result


def farthest_distance(piece, ties, reach):
    """Least radius, to 1 dbu, at which the grown ties cover the piece."""
    area = db.Region(piece)
    box = piece.bbox()
    nearest = min(ties.each(), key=lambda tie: tie.bbox().center().distance(box.center()))
    corners = [db.Point(x, y) for x in (box.left, box.right) for y in (box.bottom, box.top)]
    tie_box = nearest.bbox()
    span = max(corner.distance(db.Point(x, y)) for corner in corners
               for x in (tie_box.left, tie_box.right) for y in (tie_box.bottom, tie_box.top))
    high = math.ceil(span * 1.001) + 1
    nearby = ties.interacting(db.Region(box.enlarged(high, high)))

    low = reach
    while high - low > 1:
        middle = (low + high) // 2
        if (area - grown(nearby, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def lub_violations(layout_or_path, top=None):
    """Pieces of N+ Activ in the substrate farther than 20 um from every substrate tie."""
    layout = opened(layout_or_path, top)
    if layout.region("Activ").is_empty():
        raise RuleError(f"{layout.path}: cell {layout.top} holds no Activ")

    pwell = substrate(layout)
    n_plus = n_active(layout) & pwell
    ties = substrate_ties(layout, pwell)

    radius = layout.units(LU_B_REACH_UM)
    reach = grown(ties, radius)
    far = n_plus - reach
    far.merge()

    violations = []
    for piece in far.each():
        if ties.is_empty():
            distance = None
        else:
            distance = round(farthest_distance(piece, ties, radius) * layout.dbu, 6)
        violations.append(Violation("LU.b", layout.box_um(piece.bbox()), distance))
    return sorted(violations, key=lambda item: item.box_um)


# ============================================================================
# Wide-metal spacing
# ============================================================================
# The wide part of a layer is what survives shrinking by half the width and
# growing back. Its edges are checked against every edge of the layer with
# projection metrics, so the run is the length over which the two edges face.
# Shielding is off, because a wide line's own edges would otherwise hide a
# second wide line from it. Pairs that touch are merged into one violation.

def rule_violations(layout, rule, metal):
    half = layout.units(rule.width_um / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    pairs = metal.separation_check(
        wide, layout.units(rule.space_um), False, db.Metrics.Projection, None,
        layout.units(rule.run_um) + 1, None, False)

    markers = pairs.polygons()
    markers.merge()
    violations = []
    for marker in markers.each():
        inside = [pair for pair in pairs.each() if marker.touches(pair.bbox())]
        space = min(pair.distance() for pair in inside) * layout.dbu
        violations.append(Violation(rule.name, layout.box_um(marker.bbox()), round(space, 6)))
    return violations


def wide_metal_violations(layout_or_path, top=None, rules=WIDE_RULES):
    """Spaces beside wide Metal1 to Metal5 and TopMetal2 lines below the kit's rules."""
    layout = opened(layout_or_path, top)
    metals = {rule.layer: None for rule in rules}
    for name in metals:
        metals[name] = layout.region(name)
    if all(metal.is_empty() for metal in metals.values()):
        raise RuleError(f"{layout.path}: cell {layout.top} holds no metal of {', '.join(metals)}")

    violations = []
    for rule in rules:
        violations += sorted(rule_violations(layout, rule, metals[rule.layer]),
                             key=lambda item: item.box_um)
    return violations
