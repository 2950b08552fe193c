import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "../../../doc/study"))
import restart_table as r

# a run that passes: edges at 33, 66, 99 and 132 ms after the start, the first firing 21 us before
# the first edge and the hold ended with V_th 1% short of its settled value
GOOD = {"first_ms": 33.0, "second_ms": 66.0, "third_ms": 99.0, "fourth_ms": 132.0, "fire1_ms": 32.99,
        "fire2_ms": 65.99, "hold_end_ms": 2.0, "vth_hold_v": 0.396, "vth_end_v": 0.4}


def write(folder, corner, start, figures):
    name, _, vdd = corner.partition("@")
    run = os.path.join(folder, f"{name}_start_{start}.0" + (f"_vdd_{vdd}" if vdd else ""))
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, "run.log"), "w") as f:
        f.write("largest_v = 1.34\n" + "".join(f"{k} = {v}\n" for k, v in figures.items()))


def write_all(folder, corners, starts, **changes):
    for corner in corners:
        for start in starts:
            write(folder, corner, start, dict(GOOD, **changes))


class Bounds(unittest.TestCase):
    def judge(self, start=101, **changes):
        return r.judge(start, dict(GOOD, **changes))[0]

    def test_a_good_run_passes(self):
        self.assertEqual(self.judge(), [])
        self.assertEqual(self.judge(start=5), [])

    def test_an_interval_just_under_or_over_0_7_of_the_steady_half_period(self):
        # the high time: 0.69 and 0.71 of the last interval of 33 ms
        self.assertEqual(len(self.judge(second_ms=33.0 + 0.69 * 33.0)), 1)
        self.assertEqual(self.judge(second_ms=33.0 + 0.71 * 33.0), [])
        # the low time, and a start from a set state alike
        self.assertEqual(len(self.judge(start=40, first_ms=66.0 - 0.69 * 33.0, fire1_ms=1.0)), 1)
        self.assertEqual(self.judge(start=40, first_ms=66.0 - 0.71 * 33.0, fire1_ms=1.0), [])

    def test_a_first_edge_just_under_or_over_0_7_after_en_rises(self):
        self.assertIn("the first edge at 0.690", "".join(self.judge(first_ms=0.69 * 33.0, fire1_ms=0.69 * 33.0 - 0.01)))
        self.assertEqual(self.judge(first_ms=0.71 * 33.0, fire1_ms=0.71 * 33.0 - 0.01, second_ms=66.0), [])
        # a start from a set state may end its first reset at once
        self.assertEqual(self.judge(start=90, first_ms=0.01, fire1_ms=-1, second_ms=33.0, third_ms=66.0, fourth_ms=99.0), [])

    def test_a_first_edge_before_the_first_firing_or_after_the_second_fails(self):
        self.assertIn("the first edge is not the first firing's", self.judge(fire1_ms=33.01))
        self.assertIn("the first edge is not the first firing's", self.judge(fire1_ms=-1))
        self.assertIn("the first edge is not the first firing's", self.judge(fire1_ms=2.5, fire2_ms=32.0))

    def test_a_rise_of_the_comparator_inside_the_hold_is_no_firing(self):
        # the output falls back 0.1 ms after EN returns, before the hold ends at 2 ms
        self.assertEqual(self.judge(fire1_ms=0.1, fire2_ms=32.99), [])
        # an edge of OUT before the first firing after the hold still fails
        self.assertIn("the first edge is not the first firing's", self.judge(fire1_ms=0.1, fire2_ms=33.01))
        self.assertIn("the first edge is not the first firing's", self.judge(fire1_ms=0.1, fire2_ms=-1))

    def test_v_th_just_inside_or_outside_2_percent_either_way(self):
        self.assertEqual(self.judge(vth_hold_v=0.4 * 0.981), [])
        self.assertEqual(self.judge(vth_hold_v=0.4 * 1.019), [])
        self.assertEqual(len(self.judge(vth_hold_v=0.4 * 0.979)), 1)
        self.assertEqual(len(self.judge(vth_hold_v=0.4 * 1.021)), 1)
        self.assertIn("the start hold never ends", self.judge(hold_end_ms=-1))

    def test_fewer_than_four_edges_is_a_miss(self):
        self.assertIn("3 edges of OUT, not four", self.judge(fourth_ms=-1))


class Tables(unittest.TestCase):
    def test_the_least_figure_names_its_corner_in_either_order(self):
        for corners in (["tt_27", "ss_0@1.62"], ["ss_0@1.62", "tt_27"]):
            with tempfile.TemporaryDirectory() as d:
                write_all(d, corners, [98])
                write(d, "ss_0@1.62", 98, dict(GOOD, first_ms=30.0, second_ms=60.0, fire1_ms=29.99, vth_hold_v=0.39))
                results = r.collect(d, [98], corners)
                text = "\n".join(r.tables("a run", results, [98], corners))
                self.assertIn("| 98 | EN low for 1 us in a ramp, OUT high | 0.909 (ss_0@1.62) | 0.909 (ss_0@1.62) | 2.50% (ss_0@1.62) | no |", text)
                self.assertEqual(len(r.misses_of(results)), 1)

    def test_check_exits_with_a_miss_and_passes_without(self):
        with tempfile.TemporaryDirectory() as d:
            write_all(d, ["ss_0"], [101, 109])
            self.assertEqual(r.main(["restart_table.py", "--check", "a run", d, "101,109", "ss_0"]), 0)
            write(d, "ss_0", 109, dict(GOOD, fire2_ms=20.0))
            self.assertEqual(r.main(["restart_table.py", "--check", "a run", d, "101,109", "ss_0"]), 1)


class Inputs(unittest.TestCase):
    def test_a_missing_run_a_missing_figure_or_a_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_all(d, ["tt_27"], [1, 2])
            with self.assertRaises(r.TableError):
                r.collect(d, [1, 2], ["tt_27", "ss_0"])
            write(d, "tt_27", 2, {k: v for k, v in GOOD.items() if k != "hold_end_ms"})
            with self.assertRaises(r.TableError):
                r.collect(d, [1, 2], ["tt_27"])
            write(d, "tt_27", 2, dict(GOOD, first_ms="fast"))
            with self.assertRaises(r.TableError):
                r.collect(d, [1, 2], ["tt_27"])

    def test_unknown_or_unreadable_starts_fail(self):
        for text in ("0", "117", "a-b", "", "1,x"):
            with self.assertRaises(r.TableError):
                r.parse_starts(text)
        self.assertEqual(r.parse_starts("97-99"), [97, 98, 99])
        self.assertEqual(r.parse_starts("98,101,109"), [98, 101, 109])


if __name__ == "__main__":
    unittest.main()
