import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "..", "doc", "study"))
import mc_summary  # noqa: E402

LOG = "Circuit: mc\nfreq0_hz = {f0}\nfreq7_hz = {f7}\nNote: done\n"


def folder(rates, text=LOG, seeds=None):
    root = tempfile.mkdtemp()
    for n, (f0, f7) in enumerate(rates, start=1):
        os.makedirs(os.path.join(root, f"tt_27_sample_{n}"))
        with open(os.path.join(root, f"tt_27_sample_{n}", "run.log"), "w") as f:
            f.write(text.format(f0=f0, f7=f7))
        with open(os.path.join(root, f"tt_27_sample_{n}", "run.sp"), "w") as f:
            f.write(f"* run\n.option seed={seeds[n - 1] if seeds else n} gmin=1e-15\n")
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


class McExtremes(unittest.TestCase):
    RATES = [(15.3, 23.8), (15.0, 23.9), (15.9, 23.7), (15.2, 23.8), (15.4, 23.6), (15.1, 24.0), (15.5, 23.8)]

    def test_the_slowest_and_fastest_come_with_their_seeds_in_either_order(self):
        samples = mc_summary.read_samples(folder(self.RATES, seeds=[11, 12, 13, 14, 15, 16, 17]), 7)
        rows = mc_summary.extremes(samples, "freq0_hz")
        self.assertTrue(rows[2].startswith("| slowest | 2 | 12 | 15.0000 |"))
        self.assertTrue(rows[7].startswith("| fastest | 3 | 13 | 15.9000 |"))
        backwards = mc_summary.read_samples(folder(self.RATES[::-1], seeds=[17, 16, 15, 14, 13, 12, 11]), 7)
        rows = mc_summary.extremes(backwards, "freq0_hz")
        self.assertTrue(rows[2].startswith("| slowest | 6 | 12 | 15.0000 |"))
        self.assertTrue(rows[7].startswith("| fastest | 5 | 13 | 15.9000 |"))

    def test_the_histogram_counts_every_sample_once_in_half_percent_bins(self):
        rows = mc_summary.histogram([100.0, 100.2, 100.49, 100.5, 99.9, 101.6])
        counts = [int(r.split("|")[2]) for r in rows[2:]]
        self.assertEqual(sum(counts), 6)
        self.assertIn("| -1.0 to -0.5 | 1 | # |", rows)
        self.assertIn("| -0.5 to +0.0 | 2 | ## |", rows)
        self.assertIn("| +0.5 to +1.0 | 0 |  |", rows)

    def test_a_run_without_its_seed_or_with_two_fails(self):
        root = folder([(15.0, 24.0), (15.6, 23.6)])
        with open(os.path.join(root, "tt_27_sample_2", "run.sp"), "w") as f:
            f.write("* run\n.option gmin=1e-15\n")
        with self.assertRaises(ValueError):
            mc_summary.read_samples(root, 2)
        with open(os.path.join(root, "tt_27_sample_2", "run.sp"), "w") as f:
            f.write(".option seed=2\n.option seed=3\n")
        with self.assertRaises(ValueError):
            mc_summary.read_samples(root, 2)


if __name__ == "__main__":
    unittest.main()
