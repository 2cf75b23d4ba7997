#!/usr/bin/env python3
# ============================================================================
# test_trim.py : trim rule of the trim bench
# ============================================================================
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from trim import passing_window, trim_codes  # noqa: E402


class PassingWindow(unittest.TestCase):
    table = [3.0 * code for code in range(64)]

    def test_codes_between_hold_and_peak(self):
        self.assertEqual(passing_window(self.table, 10.0, 100.0), (4, 33))

    def test_bounds_are_exclusive(self):
        self.assertEqual(passing_window(self.table, 12.0, 99.0), (5, 32))

    def test_no_code_fits(self):
        self.assertIsNone(passing_window(self.table, 100.0, 101.0))

    def test_peak_below_hold(self):
        self.assertIsNone(passing_window(self.table, 60.0, 30.0))

    def test_garbled_table(self):
        with self.assertRaises(TypeError):
            passing_window(["a"] * 64, 10.0, 100.0)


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
