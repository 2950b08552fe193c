#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
}
MARKER = (83, 44)
PREFIX = "guard:"
REQUIREMENTS = {
    "timing_capacitor": ["ptap"],
    "comparator": ["dnwell", "ptap"],
}
# Cuts join across gaps up to CUT_GAP um, less than one missing cut at the kit's pitch.
CUT_GAP = 0.5
# Layers that must close within a tap ring, bottom up, and the gap each may jump.
STACK = [("licon1", CUT_GAP), ("li1", 0.0), ("mcon", CUT_GAP), ("met1", 0.0)]
EDGE_BAND = 0.01


class CheckError(Exception):
    pass


def main(argv):
    try:
        arguments = parse(argv)
    except SystemExit as stop:
        if stop.code in (0, None):
            raise
        print("guard rings: FAIL")
        return 2
    try:
        passed = run(arguments)
    except CheckError as error:
        print(f"error: {error}")
        passed = False
    except Exception as error:
        print(f"error: the check stopped on {type(error).__name__}: {error}")
        passed = False
    print("guard rings: PASS" if passed else "guard rings: FAIL")
    return 0 if passed else 1


def parse(argv):
    parser = argparse.ArgumentParser(description="SKY130 guard-ring rule check")
    parser.add_argument("gds")
    parser.add_argument("--expect", action="append", required=True, metavar="NAME")
    parser.add_argument("--top", metavar="CELL")
    return parser.parse_args(argv)


def run(arguments):
    layout = read_layout(arguments.gds)
    top = top_cell(layout, arguments.top)
    layers = {name: shapes(layout, top, number) for name, number in LAYERS.items()}
    regions = marked_regions(layout, top)
    passed = True
    for name, marker in regions.items():
        others = db.Region([other for key, other in regions.items() if key != name])
        passed = judge(name, marker, others, layers, layout.dbu) and passed
    for name in arguments.expect:
        if name not in regions:
            print(f"error: expected region {name} is not marked in {arguments.gds}")
            passed = False
    return passed


# Reading

def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path} as GDS: {error}")
    return layout


def top_cell(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"the GDS has no cell named {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"the GDS needs one top cell or --top, it has {len(tops)}: {names}")
    return tops[0]


def shapes(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def marked_regions(layout, top):
    index = layout.find_layer(*MARKER)
    if index is None:
        raise CheckError("no marked region: the GDS has no layer 83/44")
    markers = list(db.Region(top.begin_shapes_rec(index)).merged().each())
    texts = db.Texts(top.begin_shapes_rec(index)).each()
    labels = [text for text in texts if text.string.startswith(PREFIX)]
    if not markers and not labels:
        raise CheckError("no marked region on 83/44")
    for label in labels:
        check_label(label, markers, layout.dbu)
    regions = {}
    for marker in markers:
        name = marker_name(marker, labels, layout.dbu)
        if name in regions:
            raise CheckError(f"two marked regions are named {name}")
        regions[name] = marker
    return regions


def check_label(label, markers, dbu):
    holders = [marker for marker in markers if marker.inside(label.position())]
    if len(holders) != 1:
        where = point_text(label.position(), dbu)
        raise CheckError(f"text {label.string} at {where} lies in {len(holders)} markers, not one")
    if label.string == PREFIX:
        raise CheckError(f"text {label.string} at {point_text(label.position(), dbu)} names no region")


def marker_name(marker, labels, dbu):
    names = [label.string[len(PREFIX):] for label in labels if marker.inside(label.position())]
    if len(names) != 1:
        where = point_text(marker.bbox().p1, dbu)
        raise CheckError(f"the marker with lower left {where} holds {len(names)} guard texts, not one")
    return names[0]


def point_text(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


# Judging

def judge(name, marker, others, layers, dbu):
    if name not in REQUIREMENTS:
        known = ", ".join(REQUIREMENTS)
        print(f"{name}: FAIL, unknown region name (known names: {known})")
        return False
    passed = True
    for kind in REQUIREMENTS[name]:
        ok, detail = RING_CHECKS[kind](db.Region(marker), others, layers, dbu)
        print(f"{name} {kind}: {'pass' if ok else 'FAIL'}, {detail}")
        passed = passed and ok
    return passed


def ptap_check(marker, others, layers, dbu):
    ring = (layers["tap"] & layers["psdm"]) - layers["nwell"] - layers["dnwell"]
    ok, detail, open_layer = tap_ring(ring, marker, others, layers, dbu)
    if ok:
        return True, detail
    return False, f"no closed p-tap ring ({open_layer}) around the region{detail}"


def dnwell_check(marker, others, layers, dbu):
    well = covering_polygon(layers["dnwell"], marker)
    if well is None:
        return False, "no closed deep-n-well ring (no dnwell covers the region)"
    if not edge_covered(well, layers["nwell"], dbu):
        return False, "no closed deep-n-well ring (nwell does not cover the dnwell edge)"
    ring = layers["tap"] & layers["nsdm"] & layers["nwell"]
    ok, detail, open_layer = tap_ring(ring, marker, others, layers, dbu)
    if ok:
        return True, detail
    return False, f"no closed deep-n-well ring (n-tap ring: {open_layer}){detail}"


RING_CHECKS = {"ptap": ptap_check, "dnwell": dnwell_check}


def covering_polygon(layer, marker):
    for polygon in layer.merged().each():
        if (marker - db.Region(polygon)).is_empty():
            return polygon
    return None


def edge_covered(well, nwell, dbu):
    outline = db.Region(db.Polygon(list(well.each_point_hull())))
    step = round(EDGE_BAND / dbu)
    band = outline.sized(step) - outline.sized(-step)
    return (band - nwell).is_empty()


def tap_ring(ring, marker, others, layers, dbu):
    """Returns whether a ring passed, the figures or the margin of the best ring, and the first
    layer open on the best ring ("tap" when no tap ring holds the region)."""
    best = (-1, "", "tap")
    shared = [hole for _, hole, _ in rings_around(ring, marker, dbu) if not own(hole, others)]
    if shared:
        best = (-1, ", and the tap ring around it holds another marked region too", "tap")
    for polygon, hole, margin in rings_around(ring, marker, dbu):
        if not own(hole, others):
            continue
        closed_count, open_layer = first_open_layer(polygon, hole, layers, dbu)
        if open_layer is None:
            return True, pass_detail(polygon, hole, margin, layers, dbu), None
        if closed_count > best[0]:
            best = (closed_count, f", tap ring at margin {margin:.3f} um", open_layer)
    return False, best[1], best[2]


def rings_around(ring, marker, dbu):
    for polygon, hole in holes(ring):
        if (marker - db.Region(hole)).is_empty():
            margin = distance(marker, hole) * dbu
            if margin > 0:
                yield polygon, hole, margin


def own(hole, others):
    """A ring guards its own region alone: one around two marked regions counts for neither."""
    return (others & db.Region(hole)).is_empty()


def holes(region):
    for polygon in region.merged(True, 0).each():
        for index in range(polygon.holes()):
            yield polygon, db.Polygon(list(polygon.each_point_hole(index)))


def distance(marker, hole):
    inner = next(marker.each())
    pairs = [(edge, point) for edge in hole.each_edge() for point in inner.each_point_hull()]
    pairs += [(edge, point) for edge in inner.each_edge() for point in hole.each_point_hull()]
    return min(edge.euclidian_distance(point) for edge, point in pairs)


def first_open_layer(polygon, hole, layers, dbu):
    inside = db.Region(polygon)
    for count, (name, gap) in enumerate(STACK):
        if not closed(layers[name] & inside, hole, round(gap / dbu)):
            return count, name
    return len(STACK), None


def closed(pieces, hole, gap):
    """Whether the pieces, joined across gaps up to `gap` dbu, form a loop around the hole.

    Each piece grows by half the gap with square corners, so two pieces exactly `gap` apart
    touch and join. The layout is doubled first so that half of an odd gap stays whole.

    Grown pieces reach up to the gap into the ring's hole and may cover part of the region, so
    the hole shrunk by the gap stands in for it. A loop drawn within the ring holds either all
    of the hole or none of it. A hole too small to shrink counts as open."""
    double = db.ICplxTrans(2.0)
    grown = pieces.transformed(double).sized(gap)
    probe = db.Region(hole).transformed(double).sized(-gap)
    if probe.is_empty():
        return False
    return any((probe - db.Region(inner)).is_empty() for _, inner in holes(grown))


def pass_detail(polygon, hole, margin, layers, dbu):
    inside = db.Region(polygon)
    limit = round(CUT_GAP / dbu)
    licon = widest_gap(layers["licon1"] & inside, hole, limit) * dbu
    mcon = widest_gap(layers["mcon"] & inside, hole, limit) * dbu
    return f"margin {margin:.3f} um, licon gap {licon:.3f} um, mcon gap {mcon:.3f} um"


def widest_gap(cuts, hole, limit):
    """The least joining gap that still closes the loop of cuts, found by bisection.

    For a single row of cuts this is the largest gap between neighbours along x or y. Where
    the loop has parallel rows it is the largest gap of the best path around."""
    low, high = -1, limit
    while high - low > 1:
        middle = (low + high) // 2
        if closed(cuts, hole, middle):
            high = middle
        else:
            low = middle
    return high


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
