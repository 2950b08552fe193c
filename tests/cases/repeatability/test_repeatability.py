import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "../../../doc/study"))
import repeatability as r

LOG = "Circuit: codes\nerror_pct = 5.5519206362e-01\nstep_pct = -1.000000000e+00\nNo. of Data Rows : 12\n"


class Repeatability(unittest.TestCase):
    def test_figures_are_read_in_order_as_printed(self):
        self.assertEqual(r.figures(LOG), [("error_pct", "5.5519206362e-01"), ("step_pct", "-1.000000000e+00")])

    def test_equal_logs_agree(self):
        self.assertIsNone(r.compare([LOG, LOG, LOG]))

    def test_a_difference_in_the_last_digit_is_found_in_either_run(self):
        other = LOG.replace("5.5519206362e-01", "5.5519206363e-01")
        self.assertIn("run 2", r.compare([LOG, other]))
        self.assertIn("run 3", r.compare([LOG, LOG, other]))
        self.assertIn("run 2", r.compare([other, LOG]))

    def test_a_missing_figure_is_a_difference(self):
        shorter = LOG.replace("step_pct = -1.000000000e+00\n", "")
        self.assertIn("prints 2 figures", r.compare([LOG, shorter]))

    def test_a_garbled_value_or_a_log_without_figures_fails(self):
        with self.assertRaises(r.RepeatError):
            r.figures("error_pct = nan-ish\n")
        with self.assertRaises(r.RepeatError):
            r.compare([LOG, "ngspice ended early\n"])

    def test_a_run_folder_without_its_deck_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(r.RepeatError):
                r.run_copies(d, os.path.join(d, ".spiceinit"), 2, os.path.join(d, "work"))


if __name__ == "__main__":
    unittest.main()
