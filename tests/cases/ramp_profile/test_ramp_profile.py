import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "..", "doc", "study"))
import ramp_profile  # noqa: E402


def trace(fire_at, fall_after=4e-6, done_after=12e-6, next_after=130e-6):
    """Accepted points of the watched nodes for ramps that fire at the given times."""
    t = np.sort(np.concatenate([np.linspace(0, 0.1, 2001)] + [f + np.array([-1e-6, 0, 1e-6, fall_after, fall_after + 1e-6, done_after, done_after + 1e-6, next_after, next_after + 1e-6]) for f in fire_at]))
    v = np.zeros((len(t), 6))
    v[:, 1] = 0.4
    for f in fire_at:
        v[:, 0] += np.where((t > f - 300e-6) & (t < f + 1e-6), 0.41, 0.0)
        v[:, 2] += np.where((t >= f) & (t < f + fall_after), 1.8, 0.0)
        v[:, 3] += np.where((t >= f) & (t < f + done_after), -1.8, 0.0)
        v[:, 5] += np.where(t >= f + next_after, 1.8, 0.0)
    v[:, 3] += 1.8
    v[:, 5] %= 3.6
    return t, v


class Attempts(unittest.TestCase):
    def test_calls_at_one_time_are_one_attempt(self):
        self.assertEqual(ramp_profile.attempts([0, 0, 1e-6, 1e-6, 1e-6, 5e-7, 2e-6]), [(0, 2), (1e-6, 3), (5e-7, 1), (2e-6, 1)])

    def test_a_retreat_is_a_rejection_and_more_than_100_a_failure(self):
        stats = ramp_profile.table([(1e-3, 101), (0.9e-3, 3), (1e-3, 100), (2e-3, 4)], [])
        self.assertEqual(stats["ramp"], [4, 2, 1, 208])


class Windows(unittest.TestCase):
    def test_each_attempt_lands_in_its_event(self):
        t, v = trace([0.02, 0.06])
        ramps, found = ramp_profile.windows(t, v)
        self.assertEqual(ramps, 2)
        stats = ramp_profile.table([(0.02 + 1e-6, 5), (0.06 + 6e-6, 7), (0.06 + 12.5e-6, 9), (0.02 + 130e-6, 11), (0.04, 13), (0.06 - 1e-6, 17)], found)
        self.assertEqual([stats[e][3] for e in ["fire", "release", "done", "toggle", "ramp", "approach"]], [5, 7, 9, 11, 13, 17])

    def test_each_firing_counts_the_attempts_since_the_previous_firing(self):
        t, v = trace([0.02, 0.06])
        _, found = ramp_profile.windows(t, v)
        attempts = [(0.0, 50), (0.01, 3), (0.02 + 1e-6, 101), (0.04, 7), (0.06 + 12.5e-6, 11), (0.09, 13)]
        rows = ramp_profile.per_firing(attempts, found)
        self.assertEqual([r[1:] for r in rows], [(2, 1, 104), (2, 0, 18)])
        self.assertAlmostEqual(rows[0][0], 0.02 + 12e-6 + 20e-6)

    def test_a_ramp_that_never_ends_its_reset_fails(self):
        t, v = trace([0.02])
        v[:, 3] = 0.0
        v[0, 3] = 1.8
        with self.assertRaises(ramp_profile.ProfileError):
            ramp_profile.windows(t, v)


class Inputs(unittest.TestCase):
    def test_a_deck_without_its_cells_or_transient_fails(self):
        folder = tempfile.mkdtemp()
        deck = os.path.join(folder, "run.sp")
        with open(deck, "w") as f:
            f.write("* deck\n.control\nop\n.endc\n")
        with self.assertRaises(ramp_profile.ProfileError):
            ramp_profile.prepare(deck, os.path.join(folder, "work"), ramp_profile.WATCHED)

    def test_a_missing_deck_or_start_up_file_fails(self):
        folder = tempfile.mkdtemp()
        with self.assertRaises(ramp_profile.ProfileError):
            ramp_profile.main(["ramp_profile.py", os.path.join(folder, "run.sp"), os.path.join(folder, ".spiceinit"), os.path.join(folder, "work")])

    def test_a_garbled_or_short_raw_file_fails(self):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "a.raw")
        with open(path, "wb") as f:
            f.write(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0 0\n")
        with self.assertRaises(ramp_profile.ProfileError):
            ramp_profile.read_raw(path)
        with open(path, "wb") as f:
            f.write(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + np.zeros(5).tobytes())
        with self.assertRaises(ramp_profile.ProfileError):
            ramp_profile.read_raw(path)


if __name__ == "__main__":
    unittest.main()
