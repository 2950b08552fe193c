import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "../../../doc/study"))
import compare_runs as c


def folder(runs):
    root = tempfile.mkdtemp()
    for (bench, run), text in runs.items():
        os.makedirs(os.path.join(root, "spec", bench, run))
        with open(os.path.join(root, "spec", bench, run, "run.log"), "w") as f:
            f.write(text)
    return root


BEFORE = "largest_v = 1.34\nerror_pct = 0.5\nerror_pct = -0.2\ndelay_us = 200\n"


class CompareRuns(unittest.TestCase):
    def test_identical_runs_change_nothing(self):
        a, b = folder({("codes", "tt_27"): BEFORE}), folder({("codes", "tt_27"): BEFORE})
        self.assertIn("| codes | tt_27 | 3 | 3 | +0.000 points (error_pct) | +0.000 % (delay_us) |", c.table(a, b))

    def test_percent_figures_change_in_points_and_others_in_percent_either_way(self):
        after = BEFORE.replace("error_pct = -0.2", "error_pct = -0.35").replace("delay_us = 200", "delay_us = 201")
        a, b = folder({("codes", "tt_27"): BEFORE}), folder({("codes", "tt_27"): after})
        self.assertIn("| 3 | 1 | -0.150 points (error_pct) | +0.500 % (delay_us) |", c.table(a, b))
        self.assertIn("| 3 | 1 | +0.150 points (error_pct) | -0.498 % (delay_us) |", c.table(b, a))
        larger = BEFORE.replace("delay_us = 200", "delay_us = 190")
        a, b = folder({("codes", "tt_27"): BEFORE}), folder({("codes", "tt_27"): larger})
        self.assertIn("| -5.000 % (delay_us) |", c.table(a, b))
        self.assertIn("| +5.263 % (delay_us) |", c.table(b, a))

    def test_a_run_or_figure_on_one_side_only_or_a_garbled_value_fails(self):
        a = folder({("codes", "tt_27"): BEFORE})
        for other in ({("codes", "ss_0"): BEFORE}, {("codes", "tt_27"): BEFORE + "step_pct = 5\n"},
                      {("codes", "tt_27"): BEFORE.replace("200", "2x0")}, {("codes", "tt_27"): "nothing\n"}):
            with self.assertRaises(c.CompareError):
                c.table(a, folder(other))
        with self.assertRaises(c.CompareError):
            c.table(a, "/nonexistent/runs")


if __name__ == "__main__":
    unittest.main()
