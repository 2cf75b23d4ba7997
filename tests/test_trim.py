#!/usr/bin/env python3
# ============================================================================
# test_trim.py : trim rule and window search of the trim bench
# ============================================================================
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from trim import CODES, edge, guesses, rule_windows, trim_codes  # noqa: E402


class Reads:
    """A side whose codes pass from low to high, counting the reads."""

    def __init__(self, low, high):
        self.low, self.high = low, high
        self.read = []

    def __call__(self, code):
        if not 0 <= code < CODES:
            raise AssertionError(f"code {code} read")
        self.read.append(code)
        return self.low <= code <= self.high


def rule(window_r, window_f, scan=16, guesses_r=(8, 63), guesses_f=(8, 45)):
    """rule_windows on two known windows, with the reads of each side."""
    reads_r, reads_f = Reads(*window_r), Reads(*window_f)
    return rule_windows(reads_r, reads_f, scan, guesses_r, guesses_f), reads_r, reads_f


class RuleWindows(unittest.TestCase):
    def test_both_lower_edges_at_code_0(self):
        found, reads_r, reads_f = rule((0, 63), (0, 47))
        self.assertEqual(found["top"], {"r": 63, "f": 47})
        self.assertEqual(found["low"], {"r": 0, "f": 0})
        self.assertEqual(found["narrower"], 47)
        self.assertEqual(sorted(set(reads_r.read)), [0, 16, 63])

    def test_wider_side_left_as_a_bound_without_a_read(self):
        # falling 0-42 is 42 wide; rising reaches 42 below its top at 21,
        # above the scan code, so its lower edge is not read
        found, reads_r, _ = rule((8, 63), (0, 42))
        self.assertEqual(found["low"], {"f": 0})
        self.assertEqual(found["low_at_most"], {"r": 16})
        self.assertEqual(found["narrower"], 42)
        self.assertEqual(sorted(set(reads_r.read)), [0, 16, 63])
        # the same with the sides the other way
        found, _, reads_f = rule((0, 42), (8, 63), guesses_r=(8, 45), guesses_f=(8, 63))
        self.assertEqual(found["low_at_most"], {"f": 16})
        self.assertEqual(found["narrower"], 42)
        self.assertEqual(sorted(set(reads_f.read)), [0, 16, 63])

    def test_bound_from_one_read_below_the_scan_code(self):
        found, reads_r, _ = rule((5, 63), (0, 55))
        self.assertEqual(found["low_at_most"], {"r": 8})
        self.assertEqual(found["narrower"], 55)
        self.assertIn(8, reads_r.read)

    def test_narrower_side_searched_when_the_bound_fails(self):
        found, _, _ = rule((10, 63), (0, 55))
        self.assertEqual(found["low"], {"r": 10, "f": 0})
        self.assertEqual(found["narrower"], 53)
        found, _, _ = rule((12, 40), (0, 60))
        self.assertEqual(found["low"], {"r": 12, "f": 0})
        self.assertEqual(found["narrower"], 28)

    def test_both_lower_edges_searched(self):
        found, _, _ = rule((3, 40), (5, 50))
        self.assertEqual(found["low"], {"r": 3, "f": 5})
        self.assertEqual(found["narrower"], 37)
        found, _, _ = rule((5, 50), (3, 40))
        self.assertEqual(found["narrower"], 37)

    def test_trims_as_the_whole_windows_do(self):
        for low_r in range(0, 17, 3):
            for high_r in range(16, CODES, 5):
                for low_f in range(0, 17, 4):
                    for high_f in range(16, CODES, 6):
                        found, reads_r, reads_f = rule((low_r, high_r), (low_f, high_f))
                        whole = trim_codes(high_r, high_f, min(high_r - low_r, high_f - low_f))
                        self.assertEqual(trim_codes(found["top"]["r"], found["top"]["f"], found["narrower"]), whole)
                        self.assertLessEqual(len(set(reads_r.read)) + len(set(reads_f.read)), 2 + 4 * 10)

    def test_scan_code_fails(self):
        # the first coarse code that passes starts the search
        found, _, _ = rule((20, 30), (0, 40))
        self.assertEqual(found["top"], {"r": 30, "f": 40})
        self.assertEqual(found["low"]["r"], 20)
        found, _, _ = rule((2, 10), (2, 10), guesses_r=(2, 10), guesses_f=(2, 10))
        self.assertEqual(found["low"], {"r": 2, "f": 2})
        self.assertEqual(found["narrower"], 8)

    def test_no_code_passes(self):
        self.assertIsNone(rule((40, 39), (0, 63))[0])
        self.assertIsNone(rule((0, 63), (40, 39))[0])

    def test_other_scan_code(self):
        found, _, _ = rule((3, 25), (4, 30), scan=8)
        self.assertEqual(found["low"], {"r": 3, "f": 4})
        self.assertEqual(found["top"], {"r": 25, "f": 30})


class Edge(unittest.TestCase):
    def test_gallops_then_bisects(self):
        reads = Reads(0, 37)
        self.assertEqual(edge(reads, 16, 17, +1), 37)
        self.assertEqual(reads.read[:5], [17, 18, 20, 24, 32])

    def test_guess_outside_the_codes(self):
        self.assertEqual(edge(Reads(3, 40), 16, -5, -1), 3)
        self.assertEqual(edge(Reads(3, 40), 16, 99, +1), 40)


class Guesses(unittest.TestCase):
    def test_known_table(self):
        table = [4.0 * code - 6.0 for code in range(CODES)]
        self.assertEqual(guesses(table, 10.0, 160.0), (5, 41))

    def test_nothing_above_or_below(self):
        table = [4.0 * code for code in range(CODES)]
        self.assertEqual(guesses(table, 1000.0, -1.0), (CODES - 1, 0))


class TrimCodes(unittest.TestCase):
    def test_same_distance_below_both_tops(self):
        # windows 2-44 and 9-45: narrower window 36 codes, two thirds is 24
        self.assertEqual(trim_codes(44, 45, 36), (20, 21))

    def test_sides_the_other_way(self):
        self.assertEqual(trim_codes(45, 44, 36), (21, 20))

    def test_narrower_side_keeps_a_third_above_its_lower_edge(self):
        # windows 10-40 and 0-60
        rising, falling = trim_codes(40, 60, 30)
        self.assertEqual(rising, 20)
        self.assertEqual(falling, 40)


if __name__ == "__main__":
    unittest.main()
