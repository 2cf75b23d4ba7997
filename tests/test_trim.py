#!/usr/bin/env python3
# ============================================================================
# test_trim.py : trim rule and window search of the trim bench
# ============================================================================
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from trim import CODES, edge, guesses, trim_codes, window_by_reads  # noqa: E402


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


class WindowByReads(unittest.TestCase):
    def test_known_window(self):
        for low, high in ((5, 43), (1, 62), (16, 16), (3, 17), (15, 40)):
            self.assertEqual(window_by_reads(Reads(low, high), 16), (low, high))

    def test_window_at_both_ends(self):
        reads = Reads(0, CODES - 1)
        self.assertEqual(window_by_reads(reads, 16, 0, CODES - 1), (0, CODES - 1))
        self.assertEqual(sorted(set(reads.read)), [0, 16, CODES - 1])
        self.assertEqual(window_by_reads(Reads(0, CODES - 1), 16), (0, CODES - 1))

    def test_good_guesses_cost_two_reads_an_edge(self):
        reads = Reads(5, 43)
        self.assertEqual(window_by_reads(reads, 16, 5, 43), (5, 43))
        self.assertEqual(sorted(set(reads.read)), [4, 5, 16, 43, 44])

    def test_wrong_guesses_in_both_directions(self):
        for low, high in ((5, 43), (0, 50), (12, 20)):
            for guess_low, guess_high in ((0, 63), (15, 17), (3, 60), (10, 30)):
                reads = Reads(low, high)
                self.assertEqual(window_by_reads(reads, 16, guess_low, guess_high), (low, high))
                self.assertLessEqual(len(set(reads.read)), 1 + 2 * 10)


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

    def test_scan_code_fails(self):
        # the first coarse code that passes starts the search
        self.assertEqual(window_by_reads(Reads(20, 30), 16), (20, 30))
        self.assertEqual(window_by_reads(Reads(2, 10), 16), (2, 10))

    def test_no_code_passes(self):
        self.assertIsNone(window_by_reads(Reads(40, 39), 16))

    def test_other_scan_code(self):
        self.assertEqual(window_by_reads(Reads(3, 25), 8), (3, 25))


class TrimCodes(unittest.TestCase):
    def test_same_distance_below_both_tops(self):
        # narrower window 36 codes, two thirds is 24
        self.assertEqual(trim_codes((2, 44), (9, 45)), (20, 21))

    def test_sides_the_other_way(self):
        self.assertEqual(trim_codes((9, 45), (2, 44)), (21, 20))

    def test_narrower_side_keeps_a_third_above_its_lower_edge(self):
        rising, falling = trim_codes((10, 40), (0, 60))
        self.assertEqual(rising, 20)
        self.assertEqual(falling, 40)


if __name__ == "__main__":
    unittest.main()
