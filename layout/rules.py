# Own layout rules for zn_core
import math
import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL, NBULAY = (1, 0), (14, 0), (31, 0), (32, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)

LATCHUP_REACH = 20.0   # LU.b: N+ outside a well to a substrate tie
RING_OVERLAP = 0.62    # n-well ring over nBuLay, all the way round (nmosi.d)

# wide-line spacing: layer, name, width over which a line is wide, space beside it, parallel run over which it holds
WIDE_SPACING = [
    (METAL1, "Metal1", 0.30, 0.22, 1.0), (METAL1, "Metal1", 10.0, 0.60, 10.0),
    (METAL2, "Metal2", 0.39, 0.24, 1.0), (METAL2, "Metal2", 10.0, 0.60, 10.0),
    (METAL3, "Metal3", 0.39, 0.24, 1.0), (METAL3, "Metal3", 10.0, 0.60, 10.0),
    (METAL4, "Metal4", 0.39, 0.24, 1.0), (METAL4, "Metal4", 10.0, 0.60, 10.0),
    (METAL5, "Metal5", 0.39, 0.24, 1.0), (METAL5, "Metal5", 10.0, 0.60, 10.0),
    (TOPMETAL2, "TopMetal2", 5.0, 5.0, 50.0),
]

# layers a leaf cell below the top level need not draw
MAY_BE_ABSENT = {TOPMETAL2}


class RuleError(Exception):
    """A rule that can't be measured on this layout."""


class Shapes:
    def __init__(self, path, top=None):
        if not os.path.isfile(path):
            raise RuleError(f"no layout file {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise RuleError(f"can't read {path}: {error}") from None
        cells = [cell for cell in self.layout.top_cells() if top in (None, cell.name)]
        if len(cells) != 1:
            raise RuleError(f"{path} has no single top cell{' named ' + top if top else ''}")
        self.cell = cells[0]
        self.dbu = self.layout.dbu

    def has(self, spec):
        return self.layout.find_layer(*spec) is not None

    def region(self, spec, needed=True):
        index = self.layout.find_layer(*spec)
        if index is None:
            if needed:
                raise RuleError(f"layer {spec[0]}/{spec[1]} is not in the layout")
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def units(self, microns):
        return int(round(microns / self.dbu))

    def where(self, boxes, limit=3):
        places = [f"({box.center().x * self.dbu:.2f}, {box.center().y * self.dbu:.2f})" for box in boxes[:limit]]
        more = f" and {len(boxes) - limit} more" if len(boxes) > limit else ""
        return ", ".join(places) + more


def disc(radius):
    """A polygon inscribed in a circle, so that reaching into it never overstates the distance."""
    sides = 64
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / sides)), int(radius * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def latchup(shapes):
    """LU.b: every part of N+ Activ on the substrate lies within 20 um of a P+ substrate tie."""
    active, implant, well = shapes.region(ACTIV), shapes.region(PSD), shapes.region(NWELL, needed=False)
    buried = shapes.region(NBULAY, needed=False)

    # Leave out isolated p-wells: nBuLay parts their N+ and their taps from the substrate
    nplus = active - implant - well - buried
    ties = (active & implant) - well - buried
    if nplus.is_empty():
        raise RuleError("LU.b: no N+ Activ outside an n-well")
    if ties.is_empty():
        raise RuleError("LU.b: no substrate tie")
    reach = ties.minkowski_sum(disc(shapes.units(LATCHUP_REACH)))
    far = nplus - reach
    far.merge()
    boxes = [polygon.bbox() for polygon in far.each()]
    return boxes, f"{nplus.count()} N+ areas, {ties.count()} substrate ties"


def wide_spacing(shapes, layer, width, space, run):
    """Space beside every part of a line wider than width, where the parallel run exceeds run."""
    metal = shapes.region(layer, needed=layer not in MAY_BE_ABSENT)
    if metal.is_empty():
        if layer in MAY_BE_ABSENT:
            return None, "no shapes on this layer in the cell, so no line to measure"
        raise RuleError(f"layer {layer[0]}/{layer[1]} has no shapes")
    half = shapes.units(width) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return [], f"{metal.count()} shapes, none wider than {width:g} um"
    wide_edges = wide.edges()
    pairs = metal.space_check(shapes.units(space), False, db.Region.Euclidian)

    # Join the close places beside wide edges and take the run along the joined stretch, so that a line
    # jogged in short steps can't split its run into pieces each under the limit
    close = db.Region()
    for pair in pairs.each():
        if not (db.Edges(pair.first) & wide_edges).is_empty() or not (db.Edges(pair.second) & wide_edges).is_empty():
            close.insert(pair.polygon(1))
    close.merge()
    limit = shapes.units(run)
    boxes = [box for box in (polygon.bbox() for polygon in close.each()) if max(box.width(), box.height()) > limit + 2]
    return boxes, f"{wide.count()} wide parts of {metal.count()} shapes"


def ring_overlap(shapes):
    """Every nBuLay island lies under an n-well that covers its edge band of 0.62 um all the way round."""
    buried, well = shapes.region(NBULAY), shapes.region(NWELL)
    band = shapes.units(RING_OVERLAP)
    islands, bad = 0, []
    for polygon in buried.each():
        layer = db.Region(polygon)
        if (layer - well).is_empty():
            continue
        islands += 1
        edge_band = layer - layer.sized(-band)
        if not (edge_band - well).is_empty():
            bad.append(polygon.bbox())
    if not islands:
        raise RuleError("no isolated p-well: no nBuLay outside an n-well")
    return bad, f"{islands} islands"


def check(path, top=None):
    """Every rule on one layout: (rule, failing places, detail); a rule that can't be measured raises."""
    shapes = Shapes(path, top)
    results = [("LU.b",) + latchup(shapes)]
    for layer, name, width, space, run in WIDE_SPACING:
        rule = f"{name} {space:g} um beside lines over {width:g} um, run over {run:g} um"
        results.append((rule,) + wide_spacing(shapes, layer, width, space, run))
    results.append(("n-well ring over nBuLay",) + ring_overlap(shapes))
    return shapes, results


def main(arguments):
    path = arguments[0] if arguments else "build/layout/zn_core.gds"
    print(f"rules: checking {path}")
    try:
        shapes, results = check(path)
    except RuleError as error:
        print(f"FAIL  {error}")
        return 1
    failed = empty = 0
    for rule, boxes, detail in results:
        if boxes is None:
            empty += 1
            print(f"empty {rule} ({detail})")
        elif boxes:
            failed += 1
            print(f"FAIL  {rule}: {len(boxes)} at {shapes.where(boxes)} ({detail})")
        else:
            print(f"pass  {rule} ({detail})")
    measured = len(results) - empty
    print(f"rules: {measured - failed} of {measured} measured rules passed; {empty} not measured on an empty layer")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
