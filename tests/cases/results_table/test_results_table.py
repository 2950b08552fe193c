import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "..", "doc", "study"))
import results_table  # noqa: E402

LIMITS = """
kind = "analog"
[[corner]]
name = "tt_27"
[[corner]]
name = "ss_0"
[[spec]]
name = "code_error"
figure = "codes.error_pct"
min = -30
max = 30
unit = "%"
[[spec]]
name = "supply_current"
figure = "power.idd_na"
max = 500
unit = "nA"
[[spec]]
name = "startup"
figure = "startup.first_edge_periods"
max = 1.5
stretch = true
"""

VALUES = """row,where,value,unit,netlist
code_error,tt_27,1.5,%,schematic
code_error,tt_27,-2.5,%,schematic
code_error,ss_0,29.5,%,schematic
supply_current,tt_27 vdd=1.8,124.4,nA,schematic
supply_current,tt_27 vdd=1.98,143.9,nA,schematic
supply_current,ss_0 vdd=1.98,501,nA,schematic
"""


def write(text, suffix):
    f = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
    f.write(text)
    f.close()
    return f.name


def build(values=VALUES, limits=LIMITS):
    corners, rows = results_table.read_limits(write(limits, ".toml"))
    return results_table.table("the run of commit abc1234", corners, rows, results_table.read_values(write(values, ".csv"), corners))


class ResultsTable(unittest.TestCase):
    def test_each_corner_keeps_its_worst_and_the_row_its_least_margin(self):
        text = build()
        self.assertIn("| code_error | at least -30 and at most 30 | % | -2.5 | 29.5 | ss_0 | 0.5 |", text)
        self.assertIn("the run of commit abc1234", text)

    def test_a_missed_limit_reads_a_negative_margin_and_supplies_fold_into_their_corner(self):
        self.assertIn("| supply_current | at most 500 | nA | 143.9 | 501 | ss_0 | -1 |", build())

    def test_the_worst_is_found_in_either_order_on_either_side(self):
        row = {"min": -30, "max": 30}
        self.assertEqual(results_table.worst(row, [1.5, -2.5]), -2.5)
        self.assertEqual(results_table.worst(row, [-2.5, 1.5]), -2.5)
        self.assertEqual(results_table.worst(row, [29.0, -28.0]), 29.0)
        self.assertEqual(results_table.worst(row, [-28.0, 29.0]), 29.0)
        self.assertEqual(results_table.worst({"max": 1.5}, [0.4, 0.7]), 0.7)
        self.assertEqual(results_table.worst({"min": 34}, [49.1, 40.0]), 40.0)

    def test_a_row_without_values_says_so(self):
        self.assertIn("| startup (stretch) | at most 1.5 |  |  |  | not measured |  |", build())

    def test_garbled_unknown_or_missing_input_fails(self):
        with self.assertRaises(ValueError):
            build(VALUES.replace("29.5", "29.x"))
        with self.assertRaises(ValueError):
            build(VALUES.replace("ss_0,29.5", "ff_60,29.5"))
        with self.assertRaises(ValueError):
            build("row,where,value,unit,netlist\n")
        with self.assertRaises(ValueError):
            build("name;value\n1;2\n")
        with self.assertRaises(ValueError):
            build(limits=LIMITS.replace("max = 500\n", ""))
        with self.assertRaises(OSError):
            results_table.read_values("/nonexistent/values.csv", ["tt_27"])


if __name__ == "__main__":
    unittest.main()
