#!/usr/bin/env python3
"""Own measurement of two SG13G2 rules on a GDS: LU.b and the wide-line spacing rules.

Layer numbers are those of the kit's KLayout layer table. The derived layers follow the
common derivations of the kit's KLayout DRC deck, which implements section 4.2 of the SG13G2
Layout Rules (Special Layer Configuration), and the rule values are the deck's defaults.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

GDS_HEADER = b"\x00\x06\x00\x02"

# LU.b (section 7.2): max. space from any portion of N+Activ inside PWell to a pSD-PWell tie
LU_B_UM = 20.0

# The 20 um circle is a polygon whose vertices are the grid points nearest the circle from
# inside. At 512 vertices it lies within 1.2 nm of the circle, well under the kit's 5 nm grid,
# and because it errs inwards a point that close to 20 um is flagged rather than passed.
DISK_VERTICES = 512

# wide-line spacing (sections 5.16, 5.17 and 5.25): rule, layer, space, width above, run above
WIDE_RULES = [
    ("M1.e", "Metal1", METAL1, 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", METAL1, 0.6, 10.0, 10.0),
    *[(f"M{n}.{suffix}", f"Metal{n}", layer, space, width, run)
      for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
      for suffix, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))],
    ("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 5.0, 50.0),
]


class LayoutError(Exception):
    pass


def load(path):
    """The layout and its one top cell; anything else is refused."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS stream (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise LayoutError(f"{path}: top cell {tops[0].name} holds no shapes")
    return layout, tops[0]


class Flat:
    """Merged, flattened shapes of one top cell, in database units."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def dbu(self, micrometres):
        return round(micrometres / self.layout.dbu)

    def um(self, value):
        return value * self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def where(self, box):
        return (f"({self.um(box.left):.3f}, {self.um(box.bottom):.3f}; "
                f"{self.um(box.right):.3f}, {self.um(box.top):.3f}) um")


def disk(radius):
    points = []
    for k in range(DISK_VERTICES):
        angle = 2 * math.pi * k / DISK_VERTICES
        x, y = radius * math.cos(angle), radius * math.sin(angle)
        inside = [(i, j) for i in (math.floor(x), math.floor(x) + 1) for j in (math.floor(y), math.floor(y) + 1)
                  if i * i + j * j <= radius * radius]
        points.append(db.Point(*min(inside, key=lambda p: (p[0] - x) ** 2 + (p[1] - y) ** 2)))
    return db.Polygon(points)


def substrate(flat):
    """N+Activ inside PWell, and the substrate ties."""
    chip = db.Region(flat.top.bbox())
    digisub = flat.region(DIGISUB)
    digisub_edge = digisub - digisub.sized(-flat.dbu(0.001))
    pwell = chip - flat.region(PWELL_BLOCK) - flat.region(NWELL) - digisub_edge

    activ = flat.region(ACTIV)
    psd = flat.region(PSD)
    nplus = (activ - (psd + flat.region(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return nplus, ties


def lu_b(flat):
    """N+ areas with any part farther than 20 um from every substrate tie, one entry per area."""
    nplus, ties = substrate(flat)

    # The Minkowski sum of the ties and the disk is every point within 20 um (Euclidean) of a
    # tie, for ties of any shape and size, so whatever of N+ is left outside it is too far.
    reach = ties.minkowski_sum(disk(flat.dbu(LU_B_UM))).merged()
    beyond = nplus - reach

    violations = []
    for area in nplus.each():
        part = beyond & db.Region(area)
        if not part.is_empty():
            violations.append(f"LU.b  N+ area {flat.where(area.bbox())}: "
                              f"{part.area() * flat.layout.dbu ** 2:.3f} um2 beyond {LU_B_UM:g} um of a substrate tie, "
                              f"within {flat.where(part.bbox())}")
    return violations


def wide_space(flat):
    """Gaps beside wide lines narrower than their rule, one entry per connected gap and layer."""
    found = {}
    for rule, name, layer, space, width, run in WIDE_RULES:
        metal = flat.region(layer)
        lines = metal - flat.region(IND) if rule == "TM2.bR" else metal

        # opening by half the width keeps exactly the parts wider than the width
        half = flat.dbu(width / 2)
        wide = lines.sized(-half).sized(half)

        # Shielding is off because the wide part coincides with its own line, whose edges
        # would otherwise shield the gap between two wide lines (as they do in the kit's deck).
        pairs = metal.separation_check(wide, flat.dbu(space), False, db.Metrics.Euclidian, None,
                                       flat.dbu(run) + 1, None, False)
        for pair in pairs.each():
            pair = pair.normalized()
            shape = pair.polygon(0)
            # a marker without area would vanish in the merge below
            if shape.area() == 0:
                shape = pair.polygon(1)
            found.setdefault(name, []).append((db.Region(shape), rule, pair.distance()))

    # Two wide lines report each gap from both sides, and a gap can break two tiers at once,
    # so the markers are merged and each connected marker counts once.
    violations = []
    for name, markers in found.items():
        merged = db.Region()
        for shape, _, _ in markers:
            merged += shape
        for gap in merged.merged().each():
            hits = [(rule, distance) for shape, rule, distance in markers
                    if not shape.interacting(db.Region(gap)).is_empty()]
            rules = ", ".join(sorted({rule for rule, _ in hits}))
            closest = min(distance for _, distance in hits)
            violations.append(f"{rules}  {name} gap {flat.where(gap.bbox())}: space {flat.um(closest):.3f} um")
    return violations


def main(argv):
    if len(argv) != 1:
        print("usage: python3 layout/rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        flat = Flat(*load(argv[0]))
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failed = False
    for name, measure in (("lu_b_violations", lu_b), ("wide_space_violations", wide_space)):
        violations = measure(flat)
        print(f"{name} = {len(violations)}")
        for line in violations:
            print(f"  {line}")
        failed = failed or bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
