import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "..", "doc", "study"))
import bias_table  # noqa: E402

GOOD = (
    "bias tt_27: bias_current_na=10.044, threshold_v=0.42331, rail_v=0.99129, follower_gate_v=1.3418, "
    "gate_headroom_v=0.45818, mirror_gate_v=0.4089, cascode_bias_v=0.24698, unit_drain_v=0.81146, startup_leak_pa=0.02, "
    "supply_current_na=107.89, code0_current_na=0.39589, code7_current_na=0.61843, code7_supply_current_na=108.12, disabled_supply_current_na=0.0047\n"
)


def log(text):
    f = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
    f.write(text)
    f.close()
    return f.name


class BiasTable(unittest.TestCase):
    def test_a_line_becomes_a_row_with_its_supply(self):
        rows = bias_table.parse([log(GOOD.replace("tt_27:", "ss_0 vdd=1.62:"))])
        self.assertEqual(rows[0][0:2], ("ss_0", "1.62"))
        text = bias_table.table("abc1234", rows)
        self.assertIn("| ss_0 | 1.62 | 10.04 | 0.423 |", text)
        self.assertIn("commit abc1234", text)

    def test_rows_sort_by_corner_then_supply_in_either_order(self):
        low = GOOD.replace("tt_27:", "tt_27 vdd=1.62:")
        for text in (GOOD + low, low + GOOD):
            rows = bias_table.parse([log(text)])
            lines = [l for l in bias_table.table("x", rows).splitlines() if l.startswith("| tt_27")]
            self.assertEqual([l.split(" | ")[1] for l in lines], ["1.62", "1.8"])

    def test_a_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            bias_table.parse([log(GOOD.replace("rail_v=0.99129, ", ""))])

    def test_a_garbled_value_or_an_empty_log_fails(self):
        with self.assertRaises(ValueError):
            bias_table.parse([log(GOOD.replace("0.42331", "0.4x"))])
        with self.assertRaises(ValueError):
            bias_table.parse([log("no figures here\n")])
        with self.assertRaises(OSError):
            bias_table.parse(["/nonexistent/bias.log"])


if __name__ == "__main__":
    unittest.main()
