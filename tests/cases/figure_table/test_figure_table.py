import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "../../../doc/study"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "../compare_runs"))
import figure_table as t
from compare_runs import CompareError
from test_compare_runs import folder


RUN = "largest_v = 1.34\ncharge_current_na = 0.398\npsrr_db = 50.61\ncharge_current_na = 0.622\npsrr_db = 52.77\n"
TITLE = ("schematic", "layout")


class FigureTable(unittest.TestCase):
    def test_each_printing_of_a_figure_is_a_row_with_its_change(self):
        after = RUN.replace("50.61", "45.69")
        a, b = folder({("psrr", "tt_27"): RUN}), folder({("psrr", "tt_27"): after})
        text = t.table(TITLE, a, b, ["psrr_db"])
        self.assertIn("| psrr | tt_27 | psrr_db (1) | 50.61 | 45.69 | -4.92 dB |", text)
        self.assertIn("| psrr | tt_27 | psrr_db (2) | 52.77 | 52.77 | +0.00 dB |", text)
        self.assertIn("| psrr_db (1) | 45.69 | 50.61 | +4.92 dB |", t.table(TITLE, b, a, ["psrr_db"]))
        # other figures change in percent of the first column, which the order changes
        currents = t.table(TITLE, a, folder({("psrr", "tt_27"): RUN.replace("0.398", "0.4")}), ["charge_current_na"])
        self.assertIn("| charge_current_na (1) | 0.398 | 0.4 | +0.50 % |", currents)
        back = t.table(TITLE, folder({("psrr", "tt_27"): RUN.replace("0.398", "0.4")}), a, ["charge_current_na"])
        self.assertIn("| charge_current_na (1) | 0.4 | 0.398 | -0.50 % |", back)

    def test_percentages_change_in_points(self):
        a = folder({("codes", "tt_27"): "error_pct = 0.5\n"})
        b = folder({("codes", "tt_27"): "error_pct = -0.25\n"})
        self.assertIn("| error_pct | 0.5 | -0.25 | -0.75 points |", t.table(TITLE, a, b, ["error_pct"]))

    def test_runs_come_in_the_specification_order_of_corners(self):
        runs = {("psrr", c): RUN for c in ["ss_0", "tt_27", "rc_high_27", "zz_9"]}
        text = t.table(TITLE, folder(runs), folder(runs), ["psrr_db"])
        order = [line.split("|")[2].strip() for line in text.splitlines()[2::2]]
        self.assertEqual(order, ["tt_27", "ss_0", "rc_high_27", "zz_9"])

    def test_a_missing_figure_run_or_count_and_a_garbled_value_fail(self):
        a = folder({("psrr", "tt_27"): RUN})
        cases = [
            ({("psrr", "tt_27"): RUN}, ["nosuch_db"]),
            ({("psrr", "ss_0"): RUN}, ["psrr_db"]),
            ({("psrr", "tt_27"): RUN + "psrr_db = 40\n"}, ["psrr_db"]),
            ({("psrr", "tt_27"): RUN.replace("50.61", "5O.61")}, ["psrr_db"]),
            ({("psrr", "tt_27"): "nothing\n"}, ["psrr_db"]),
        ]
        for other, names in cases:
            with self.assertRaises(CompareError):
                t.table(TITLE, a, folder(other), names)
        with self.assertRaises(CompareError):
            t.table(TITLE, a, "/nonexistent/folder", ["psrr_db"])


if __name__ == "__main__":
    unittest.main()
