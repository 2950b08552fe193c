import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "../../../doc/study"))
import restart_table as r


def write_runs(folder, corners, first=0.5, second=1.0):
    for corner in corners:
        for start in range(1, r.STARTS + 1):
            run = os.path.join(folder, f"{corner}_start_{start}.0")
            os.makedirs(run)
            with open(os.path.join(run, "run.log"), "w") as f:
                f.write(f"largest_v = 1.34\nfirst_edge_periods = {first}\nsecond_edge_periods = {second}\n")


class RestartTable(unittest.TestCase):
    def test_every_start_within_two_periods_recovers(self):
        with tempfile.TemporaryDirectory() as d:
            write_runs(d, ["tt_27", "ss_0"])
            text, misses = r.table("a run", d, ["tt_27", "ss_0"])
            self.assertEqual(misses, [])
            self.assertIn("| 1 | ramp 0 V, toggle low, timer full, comparator low | 0.500 | 1.000 | 0.500 | 1.000 | yes |", text)

    def test_a_start_just_past_two_periods_or_without_edge_is_a_miss_at_either_corner(self):
        with tempfile.TemporaryDirectory() as d:
            write_runs(d, ["tt_27", "ss_0"], first=1.999)
            with open(os.path.join(d, "ss_0_start_7.0", "run.log"), "w") as f:
                f.write("first_edge_periods = 2.001\nsecond_edge_periods = -1\n")
            with open(os.path.join(d, "tt_27_start_3.0", "run.log"), "w") as f:
                f.write("first_edge_periods = -1\nsecond_edge_periods = -1\n")
            text, misses = r.table("a run", d, ["tt_27", "ss_0"])
            self.assertEqual(misses, ["start 3 at tt_27", "start 7 at ss_0"])
            self.assertIn("| 3 | ramp 0 V, toggle low, timer empty, comparator low | none | none | 1.999 | 1.000 | no |", text)

    def test_a_missing_run_a_missing_figure_or_a_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_runs(d, ["tt_27"])
            with self.assertRaises(r.TableError):
                r.table("a run", d, ["tt_27", "ss_0"])
            with open(os.path.join(d, "tt_27_start_5.0", "run.log"), "w") as f:
                f.write("first_edge_periods = 0.5\n")
            with self.assertRaises(r.TableError):
                r.table("a run", d, ["tt_27"])
            with open(os.path.join(d, "tt_27_start_5.0", "run.log"), "w") as f:
                f.write("first_edge_periods = fast\nsecond_edge_periods = 1\n")
            with self.assertRaises(r.TableError):
                r.table("a run", d, ["tt_27"])


if __name__ == "__main__":
    unittest.main()
