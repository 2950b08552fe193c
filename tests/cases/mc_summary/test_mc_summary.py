import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "..", "doc", "study"))
import mc_summary  # noqa: E402

LOG = "Circuit: mc\nfreq0_hz = {f0}\nfreq7_hz = {f7}\nNote: done\n"


def folder(rates, text=LOG):
    root = tempfile.mkdtemp()
    for n, (f0, f7) in enumerate(rates, start=1):
        os.makedirs(os.path.join(root, f"tt_27_sample_{n}"))
        with open(os.path.join(root, f"tt_27_sample_{n}", "run.log"), "w") as f:
            f.write(text.format(f0=f0, f7=f7))
    return root


class McSummary(unittest.TestCase):
    def test_mean_sigma_and_ratio_by_hand(self):
        samples = mc_summary.read_samples(folder([(15.0, 24.0), (15.6, 23.6), (15.3, 23.8)]), 3)
        s = mc_summary.statistics([x["freq0_hz"] for x in samples])
        self.assertAlmostEqual(s["mean"], 15.3)
        self.assertAlmostEqual(s["sigma"], 0.3)
        self.assertAlmostEqual(s["ratio"], 0.3 / 15.3)

    def test_the_worst_sample_is_found_in_either_order_and_on_either_side(self):
        self.assertEqual(mc_summary.statistics([15.0, 15.3, 15.35, 16.1])["worst"], 4)
        self.assertEqual(mc_summary.statistics([16.1, 15.35, 15.3, 15.0])["worst"], 1)
        self.assertEqual(mc_summary.statistics([15.3, 14.1, 15.35, 15.6])["worst"], 2)
        self.assertEqual(mc_summary.statistics([15.6, 15.35, 14.1, 15.3])["worst"], 3)

    def test_the_report_names_the_command_and_commit(self):
        samples = mc_summary.read_samples(folder([(15.0, 24.0), (15.6, 23.6)]), 2)
        text = mc_summary.summary("abc1234", "make mc500", samples)
        self.assertIn("`make mc500` on commit abc1234", text)
        self.assertIn("| code 7 | 2 | 23.8000 |", text)

    def test_a_missing_sample_file_or_figure_fails(self):
        with self.assertRaises(ValueError):
            mc_summary.read_samples(folder([(15.0, 24.0), (15.6, 23.6)]), 3)
        with self.assertRaises(ValueError):
            mc_summary.read_samples(folder([(15.0, 24.0)], text="freq0_hz = {f0}\n"), 1)
        root = folder([(15.0, 24.0), (15.6, 23.6)])
        os.remove(os.path.join(root, "tt_27_sample_2", "run.log"))
        with self.assertRaises(OSError):
            mc_summary.read_samples(root, 2)
        with self.assertRaises(OSError):
            mc_summary.read_samples("/nonexistent/mc", 2)

    def test_a_garbled_or_failed_value_fails(self):
        with self.assertRaises(ValueError):
            mc_summary.read_samples(folder([("15.x", 24.0)]), 1)
        with self.assertRaises(ValueError):
            mc_summary.read_samples(folder([(-1, 24.0)]), 1)
        with self.assertRaises(ValueError):
            mc_summary.read_samples(folder([(15.0, 24.0)], text=LOG + "freq7_hz = 23.9\n"), 1)
        with self.assertRaises(ValueError):
            mc_summary.statistics([15.0])


if __name__ == "__main__":
    unittest.main()
