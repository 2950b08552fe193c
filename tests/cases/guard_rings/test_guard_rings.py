import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
CHECK = os.path.normpath(os.path.join(HERE, "..", "..", "..", "rules", "guard_rings.py"))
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
    "marker": (83, 44),
}

# SKY130 dimensions in nm (the layouts are drawn at 1 nm a unit)
TAP = 410
IMPLANT = 125
LICON = (170, 340)
MCON = (170, 360)
NWELL_OUTSIDE = 400
NWELL_INSIDE = 1030
# The n-tap ring's outer edge lies this far inside the dnwell edge.
DNWELL_OVER_TAP = 290
COMPARATOR = 6000

# A cut centreline of 12.24 um a side holds a whole number of both pitches, so every space
# is the kit's 0.17 um (licon) or 0.19 um (mcon).
GOOD_MARGIN = 2450
GOOD_SIZE = 12240 - TAP - 2 * GOOD_MARGIN

PASS_LINE = re.compile(r"^(\w+) (\w+): pass, margin ([\d.]+) um, licon gap ([\d.]+) um, "
                       r"mcon gap ([\d.]+) um$")


def grown(box, amount):
    return db.Box(box.left - amount, box.bottom - amount, box.right + amount, box.top + amount)


def band(hole, inner, outer):
    return db.Region(grown(hole, outer)) - db.Region(grown(hole, inner))


def centres(start, end, pitch):
    count = max(1, -(-(end - start) // pitch))
    return [start + round(index * (end - start) / count) for index in range(count + 1)]


def cut_ring(line, cut, gap=None):
    """Cuts centred on the outline of `line`. With a gap, the top side has one space of that
    width at its middle, and its other spaces stay at or below the kit's."""
    size, pitch = cut
    half = size // 2
    top = centres(line.left, line.right, pitch)
    if gap is not None:
        opening = (line.left + line.right) // 2 - gap // 2
        top = centres(line.left, opening - half, pitch)
        top += centres(opening + gap + half, line.right, pitch)
    points = {(x, line.top) for x in top}
    points |= {(x, line.bottom) for x in centres(line.left, line.right, pitch)}
    for y in centres(line.bottom, line.top, pitch):
        points |= {(line.left, y), (line.right, y)}
    cuts = db.Region()
    for x, y in sorted(points):
        cuts.insert(db.Box(x - half, y - half, x + half, y + half))
    return cuts


def tap_ring(hole, implant="psdm", licon_gap=None, mcon_gap=None):
    """The layers of a tap ring whose tap inner edge is `hole`."""
    tap = band(hole, 0, TAP)
    line = grown(hole, TAP // 2)
    return {
        "tap": tap,
        implant: band(hole, -IMPLANT, TAP + IMPLANT),
        "li1": tap.dup(),
        "met1": tap.dup(),
        "licon1": cut_ring(line, LICON, licon_gap),
        "mcon": cut_ring(line, MCON, mcon_gap),
    }


def top_side(hole):
    """A box over the top side of a ring around `hole`, corners left out."""
    return db.Box(hole.left, hole.top - 1000, hole.right, hole.top + TAP + 1000)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("top")

    def draw(self, layers, cell=None):
        for name, shapes in layers.items():
            index = self.layout.layer(*LAYERS[name])
            (cell or self.cell).shapes(index).insert(shapes)

    def mark(self, name, box, text=True):
        index = self.layout.layer(*LAYERS["marker"])
        self.cell.shapes(index).insert(box)
        if text:
            self.cell.shapes(index).insert(db.Text(f"guard:{name}", db.Trans(box.center())))

    def timing_capacitor(self, origin=(0, 0), margin=GOOD_MARGIN, size=GOOD_SIZE, **faults):
        region = db.Box(origin[0], origin[1], origin[0] + size, origin[1] + size)
        layers = tap_ring(grown(region, margin), **faults)
        self.mark("timing_capacitor", region)
        return layers

    def comparator(self, origin=(0, 0), ntap_margin=1500, ptap_margin=4000,
                   nwell_outside=NWELL_OUTSIDE):
        """Draws a comparator region with its deep-n-well ring and returns the p-tap ring's
        layers, which the caller draws or changes."""
        region = db.Box(origin[0], origin[1], origin[0] + COMPARATOR, origin[1] + COMPARATOR)
        ntap_hole = grown(region, ntap_margin)
        well = grown(ntap_hole, TAP + DNWELL_OVER_TAP)
        self.draw(tap_ring(ntap_hole, implant="nsdm"))
        self.draw({"dnwell": db.Region(well), "nwell": band(well, -NWELL_INSIDE, nwell_outside)})
        self.mark("comparator", region)
        space = ptap_margin - ntap_margin - TAP - DNWELL_OVER_TAP - NWELL_OUTSIDE
        assert space > 0
        return tap_ring(grown(region, ptap_margin))

    def save(self, folder, name="case.gds"):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


class GuardRingTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def check(self, drawing_or_path, *expect, extra=()):
        path = drawing_or_path
        if isinstance(drawing_or_path, Drawing):
            path = drawing_or_path.save(self.folder.name)
        command = [sys.executable, CHECK, path, *extra]
        for name in expect:
            command += ["--expect", name]
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
        lines = (result.stdout + result.stderr).splitlines()
        return result.returncode, lines

    def assertPassed(self, code, lines):
        self.assertEqual((code, lines[-1:]), (0, ["guard rings: PASS"]), "\n".join(lines))

    def assertFailed(self, code, lines, *words):
        self.assertNotEqual(code, 0, "\n".join(lines))
        self.assertEqual(lines[-1:], ["guard rings: FAIL"], "\n".join(lines))
        text = "\n".join(lines)
        for word in words:
            self.assertIn(word, text)

    def line(self, lines, start):
        found = [line for line in lines if line.startswith(start)]
        self.assertEqual(len(found), 1, "\n".join(lines))
        return found[0]

    def margin(self, lines, start):
        match = PASS_LINE.match(self.line(lines, start))
        self.assertIsNotNone(match, "\n".join(lines))
        return float(match.group(3))

    def timing_capacitor_case(self, **faults):
        drawing = Drawing()
        layers = drawing.timing_capacitor(**faults)
        return drawing, layers


class TimingCapacitorTest(GuardRingTest):
    def test_good_ring_passes_with_drawn_margin_and_gaps(self):
        drawing, layers = self.timing_capacitor_case()
        drawing.draw(layers)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertPassed(code, lines)
        match = PASS_LINE.match(self.line(lines, "timing_capacitor ptap: "))
        self.assertIsNotNone(match, "\n".join(lines))
        self.assertAlmostEqual(float(match.group(3)), GOOD_MARGIN / 1000, delta=0.001)
        self.assertEqual(match.group(4, 5), ("0.170", "0.190"))

    def test_ring_in_a_subcell_passes(self):
        drawing = Drawing()
        child = drawing.layout.create_cell("ring")
        region = db.Box(0, 0, GOOD_SIZE, GOOD_SIZE)
        drawing.draw(tap_ring(grown(region, GOOD_MARGIN)), cell=child)
        place = db.Trans(db.Trans.R90, 50000, 7000)
        drawing.cell.insert(db.CellInstArray(child.cell_index(), place))
        drawing.mark("timing_capacitor", place * region)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertPassed(code, lines)
        self.assertAlmostEqual(self.margin(lines, "timing_capacitor ptap: "), 2.45, delta=0.001)

    def test_region_touching_the_ring_fails(self):
        drawing, layers = self.timing_capacitor_case(margin=0)
        drawing.draw(layers)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertFailed(code, lines, "timing_capacitor ptap: FAIL, no closed p-tap ring (tap)")

    def test_region_1_nm_from_the_ring_passes(self):
        drawing, layers = self.timing_capacitor_case(margin=1)
        drawing.draw(layers)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertPassed(code, lines)
        self.assertAlmostEqual(self.margin(lines, "timing_capacitor ptap: "), 0.001, delta=0.0001)

    def test_met1_gap_fails(self):
        for gap in (5, 1):
            with self.subTest(gap=gap):
                drawing, layers = self.timing_capacitor_case()
                hole = grown(db.Box(0, 0, GOOD_SIZE, GOOD_SIZE), GOOD_MARGIN)
                middle = hole.center().x
                slot = db.Box(middle, hole.top - 100, middle + gap, hole.top + 1000)
                layers["met1"] -= db.Region(slot)
                drawing.draw(layers)
                code, lines = self.check(drawing, "timing_capacitor")
                self.assertFailed(code, lines, "timing_capacitor ptap: FAIL", "(met1)")

    def test_met1_pieces_meeting_at_a_corner_fail(self):
        drawing, layers = self.timing_capacitor_case()
        hole = grown(db.Box(0, 0, GOOD_SIZE, GOOD_SIZE), GOOD_MARGIN)
        middle, half = hole.center().x, hole.top + TAP // 2
        layers["met1"] -= db.Region(db.Box(middle - 1000, half, middle, hole.top + 1000))
        layers["met1"] -= db.Region(db.Box(middle, hole.top - 100, middle + 1000, half))
        drawing.draw(layers)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertFailed(code, lines, "timing_capacitor ptap: FAIL", "(met1)")

    def test_met1_pieces_that_touch_pass(self):
        drawing, layers = self.timing_capacitor_case()
        hole = grown(db.Box(0, 0, GOOD_SIZE, GOOD_SIZE), GOOD_MARGIN)
        middle = hole.center().x
        left = db.Region(db.Box(-100000, -100000, middle, 100000))
        right = db.Region(db.Box(middle, -100000, 100000, 100000))
        layers["met1"] = (layers["met1"] & left) + (layers["met1"] & right)
        self.assertEqual(layers["met1"].count(), 2)
        drawing.draw(layers)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertPassed(code, lines)

    def test_licon_gap_at_limit_passes(self):
        drawing, layers = self.timing_capacitor_case(licon_gap=500)
        drawing.draw(layers)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertPassed(code, lines)
        self.assertIn("licon gap 0.500 um", self.line(lines, "timing_capacitor ptap: "))

    def test_licon_gap_past_limit_fails(self):
        drawing, layers = self.timing_capacitor_case(licon_gap=505)
        drawing.draw(layers)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertFailed(code, lines, "timing_capacitor ptap: FAIL", "(licon1)")

    def test_mcon_gap_at_limit_passes(self):
        drawing, layers = self.timing_capacitor_case(mcon_gap=500)
        drawing.draw(layers)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertPassed(code, lines)
        self.assertIn("mcon gap 0.500 um", self.line(lines, "timing_capacitor ptap: "))

    def test_mcon_gap_past_limit_fails(self):
        drawing, layers = self.timing_capacitor_case(mcon_gap=505)
        drawing.draw(layers)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertFailed(code, lines, "timing_capacitor ptap: FAIL", "(mcon)")

    def test_ntap_ring_fails_where_ptap_is_required(self):
        drawing = Drawing()
        region = db.Box(0, 0, GOOD_SIZE, GOOD_SIZE)
        hole = grown(region, GOOD_MARGIN)
        drawing.draw(tap_ring(hole, implant="nsdm"))
        drawing.draw({"nwell": band(hole, -180, TAP + 180)})
        drawing.mark("timing_capacitor", region)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertFailed(code, lines, "timing_capacitor ptap: FAIL", "(tap)")

    def test_ptap_ring_inside_nwell_fails(self):
        drawing, layers = self.timing_capacitor_case()
        layers["nwell"] = db.Region(grown(db.Box(0, 0, GOOD_SIZE, GOOD_SIZE), 10000))
        drawing.draw(layers)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertFailed(code, lines, "timing_capacitor ptap: FAIL", "(tap)")

    def test_side_without_met1_fails_naming_met1(self):
        drawing, layers = self.timing_capacitor_case()
        hole = grown(db.Box(0, 0, GOOD_SIZE, GOOD_SIZE), GOOD_MARGIN)
        layers["met1"] -= db.Region(top_side(hole))
        drawing.draw(layers)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertFailed(code, lines, "timing_capacitor ptap: FAIL, no closed p-tap ring (met1)")

    def test_met1_loop_off_the_tap_ring_fails(self):
        drawing, layers = self.timing_capacitor_case()
        hole = grown(db.Box(0, 0, GOOD_SIZE, GOOD_SIZE), GOOD_MARGIN)
        layers["met1"] = band(hole, -1000 - TAP, -1000)
        drawing.draw(layers)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertFailed(code, lines, "timing_capacitor ptap: FAIL", "(met1)")


class ComparatorTest(GuardRingTest):
    def test_good_rings_pass(self):
        drawing = Drawing()
        drawing.draw(drawing.comparator())
        code, lines = self.check(drawing, "comparator")
        self.assertPassed(code, lines)
        self.assertAlmostEqual(self.margin(lines, "comparator dnwell: "), 1.5, delta=0.001)
        self.assertAlmostEqual(self.margin(lines, "comparator ptap: "), 4.0, delta=0.001)

    def test_without_dnwell_fails(self):
        drawing = Drawing()
        drawing.draw(drawing.comparator())
        drawing.cell.shapes(drawing.layout.layer(*LAYERS["dnwell"])).clear()
        code, lines = self.check(drawing, "comparator")
        self.assertFailed(code, lines, "comparator dnwell: FAIL", "no dnwell covers")
        self.line(lines, "comparator ptap: pass")

    def test_nwell_band_broken_on_one_side_fails(self):
        drawing = Drawing()
        drawing.draw(drawing.comparator())
        nwell = drawing.cell.shapes(drawing.layout.layer(*LAYERS["nwell"]))
        region = db.Region(nwell)
        well = db.Region(drawing.cell.shapes(drawing.layout.layer(*LAYERS["dnwell"]))).bbox()
        middle = well.center().y
        # The notch leaves the n-tap ring in nwell, so only the band is broken.
        region -= db.Region(db.Box(well.right - 50, middle - 500, well.right + 1000, middle + 500))
        nwell.clear()
        nwell.insert(region)
        code, lines = self.check(drawing, "comparator")
        self.assertFailed(code, lines, "comparator dnwell: FAIL",
                          "nwell does not cover the dnwell edge")

    def test_nwell_band_10_nm_outside_dnwell_passes(self):
        drawing = Drawing()
        drawing.draw(drawing.comparator(nwell_outside=10))
        code, lines = self.check(drawing, "comparator")
        self.assertPassed(code, lines)

    def test_nwell_band_9_nm_outside_dnwell_fails(self):
        drawing = Drawing()
        drawing.draw(drawing.comparator(nwell_outside=9))
        code, lines = self.check(drawing, "comparator")
        self.assertFailed(code, lines, "comparator dnwell: FAIL",
                          "nwell does not cover the dnwell edge")

    def test_without_ptap_ring_fails(self):
        drawing = Drawing()
        drawing.comparator()
        code, lines = self.check(drawing, "comparator")
        self.assertFailed(code, lines, "comparator ptap: FAIL")
        self.line(lines, "comparator dnwell: pass")


class TwoRegionTest(GuardRingTest):
    def draw_pair(self, first, margins, faulty=None):
        """Draws the named regions left to right in the given order with the given p-tap
        margins, with a 5 nm met1 gap in the p-tap ring of `faulty`."""
        drawing = Drawing()
        for index, name in enumerate(first):
            origin = (index * 40000, 0)
            if name == "timing_capacitor":
                layers = drawing.timing_capacitor(origin, margins[name], size=6000)
            else:
                layers = drawing.comparator(origin, ntap_margin=margins[name] - 2500,
                                            ptap_margin=margins[name])
            if name == faulty:
                hole = grown(db.Box(origin[0], 0, origin[0] + 6000, 6000), margins[name])
                middle = hole.center().x
                slot = db.Box(middle, hole.top - 100, middle + 5, hole.top + 1000)
                layers["met1"] -= db.Region(slot)
            drawing.draw(layers)
        return drawing

    def test_unequal_margins_each_printed_for_its_own_region(self):
        names = ("timing_capacitor", "comparator")
        for wide in names:
            for first in (names, names[::-1]):
                with self.subTest(wide=wide, first=first[0]):
                    margins = {name: 4000 if name == wide else 3000 for name in names}
                    code, lines = self.check(self.draw_pair(first, margins), *names)
                    self.assertPassed(code, lines)
                    for name in names:
                        printed = self.margin(lines, f"{name} ptap: ")
                        self.assertAlmostEqual(printed, margins[name] / 1000, delta=0.001)

    def test_gapped_ring_fails_naming_its_own_region(self):
        names = ("timing_capacitor", "comparator")
        margins = {"timing_capacitor": 3000, "comparator": 4000}
        for faulty in names:
            for first in (names, names[::-1]):
                with self.subTest(faulty=faulty, first=first[0]):
                    drawing = self.draw_pair(first, margins, faulty)
                    code, lines = self.check(drawing, *names)
                    self.assertFailed(code, lines, f"{faulty} ptap: FAIL")
                    good = [name for name in names if name != faulty][0]
                    self.line(lines, f"{good} ptap: pass")


class SharedRingTest(GuardRingTest):
    def draw_shared(self, without):
        """A timing capacitor and a comparator side by side inside one p-tap ring, with the
        own p-tap ring of `without` left out."""
        drawing = Drawing()
        capacitor = drawing.timing_capacitor((0, 0), 3000, size=6000)
        comparator = drawing.comparator((40000, 0), ntap_margin=1500, ptap_margin=4000)
        for name, layers in (("timing_capacitor", capacitor), ("comparator", comparator)):
            if name != without:
                drawing.draw(layers)
        drawing.draw(tap_ring(db.Box(-8000, -8000, 56000, 14000)))
        return drawing

    def test_one_ring_around_two_regions_counts_for_neither(self):
        names = ("timing_capacitor", "comparator")
        for without in names:
            with self.subTest(without=without):
                code, lines = self.check(self.draw_shared(without), *names)
                self.assertFailed(code, lines, f"{without} ptap: FAIL", "holds another marked region")
                other = [name for name in names if name != without][0]
                self.line(lines, f"{other} ptap: pass")


class InputTest(GuardRingTest):
    def test_missing_gds_fails(self):
        path = os.path.join(self.folder.name, "absent.gds")
        code, lines = self.check(path, "timing_capacitor")
        self.assertFailed(code, lines, "no GDS file at")

    def test_garbled_gds_fails(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as junk:
            junk.write(bytes(range(256)) * 8)
        code, lines = self.check(path, "timing_capacitor")
        self.assertFailed(code, lines, "cannot read")

    def test_no_marked_region_fails(self):
        drawing, layers = self.timing_capacitor_case()
        drawing.cell.shapes(drawing.layout.layer(*LAYERS["marker"])).clear()
        drawing.draw(layers)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertFailed(code, lines, "no marked region")

    def test_marker_without_text_fails(self):
        drawing = Drawing()
        region = db.Box(0, 0, GOOD_SIZE, GOOD_SIZE)
        drawing.draw(tap_ring(grown(region, GOOD_MARGIN)))
        drawing.mark("timing_capacitor", region, text=False)
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertFailed(code, lines, "holds 0 guard texts")

    def test_text_without_marker_fails(self):
        drawing, layers = self.timing_capacitor_case()
        drawing.draw(layers)
        index = drawing.layout.layer(*LAYERS["marker"])
        drawing.cell.shapes(index).insert(db.Text("guard:comparator", db.Trans(-30000, 0)))
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertFailed(code, lines, "guard:comparator", "lies in 0 markers")

    def test_unknown_name_fails(self):
        drawing = Drawing()
        region = db.Box(0, 0, GOOD_SIZE, GOOD_SIZE)
        drawing.draw(tap_ring(grown(region, GOOD_MARGIN)))
        drawing.mark("bandgap", region)
        code, lines = self.check(drawing, "bandgap")
        self.assertFailed(code, lines, "bandgap: FAIL, unknown region name")

    def test_expected_name_not_present_fails(self):
        drawing, layers = self.timing_capacitor_case()
        drawing.draw(layers)
        code, lines = self.check(drawing, "timing_capacitor", "comparator")
        self.assertFailed(code, lines, "expected region comparator is not marked")
        self.line(lines, "timing_capacitor ptap: pass")

    def test_duplicate_name_fails(self):
        drawing, layers = self.timing_capacitor_case()
        drawing.draw(layers)
        drawing.mark("timing_capacitor", db.Box(-30000, 0, -20000, 10000))
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertFailed(code, lines, "two marked regions are named timing_capacitor")

    def test_several_top_cells_need_top(self):
        drawing, layers = self.timing_capacitor_case()
        drawing.draw(layers)
        drawing.layout.create_cell("stray")
        code, lines = self.check(drawing, "timing_capacitor")
        self.assertFailed(code, lines, "one top cell or --top")
        code, lines = self.check(drawing, "timing_capacitor", extra=["--top", "top"])
        self.assertPassed(code, lines)


if __name__ == "__main__":
    unittest.main()
