#!/usr/bin/env python3
# ============================================================================
# test_trim.py : trim rule and trip search of the trim bench
# ============================================================================
import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from spicerun import BenchError  # noqa: E402
from trim import OrderError, measured_trips, passing_window, start_below, trim_codes, window_from_ends  # noqa: E402


def search(table, hold_mv, peak_mv):
    """The codes that the trip deck's search measures. From the bottom: code
    0, then block ends until one lies above hold, then that block upward
    until a code passes. From the top: block starts until one lies below
    peak, then that block downward until a code passes."""
    trips = {}

    def passes(code):
        trips[code] = table[code]
        return hold_mv < table[code] < peak_mv

    if passes(0):
        low = 0
    else:
        end = 7
        while end < 64 and table[end] <= hold_mv:
            trips[end] = table[end]
            end += 8
        if end > 63:
            return trips
        trips[end] = table[end]
        low = next((code for code in range(max(end - 7, 1), 64) if passes(code)), None)
        if low is None:
            return trips
    start = 56
    while start > low and table[start] >= peak_mv:
        trips[start] = table[start]
        start -= 8
    if start > low:
        trips[start] = table[start]
    top = start + 7 if start > low else start + 7
    for code in range(min(top, 63), low, -1):
        if passes(code):
            break
    return trips


def binary(weights_mv, offset_mv=0.0):
    """A table of a binary DAC whose bits weigh weights_mv, LSB first."""
    return [offset_mv + sum(weight for bit, weight in enumerate(weights_mv) if code >> bit & 1)
            for code in range(64)]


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


class WindowFromEnds(unittest.TestCase):
    table = [3.0 * code for code in range(64)]

    def test_known_answer(self):
        trips = search(self.table, 10.0, 100.0)
        self.assertEqual(sorted(trips), [0, 1, 2, 3, 4, 7] + list(range(32, 41)) + [48, 56])
        self.assertEqual(window_from_ends(trips, 10.0, 100.0), (4, 33))

    def test_dip_at_a_major_carry(self):
        # bit 5 weighs less than bits 0 to 4 together, so code 32 trips below
        # code 31: 31 lies above the peak while 32 and 33 pass again
        table = binary([1.7, 3.5, 7.0, 14.0, 28.0, 50.0], offset_mv=-2.0)
        self.assertGreater(table[31], 50.0)
        trips = search(table, 7.0, 50.0)
        self.assertEqual(window_from_ends(trips, 7.0, 50.0), passing_window(table, 7.0, 50.0))
        self.assertEqual(window_from_ends(trips, 7.0, 50.0)[1], 33)

    def test_offset_table(self):
        table = binary([1.8, 3.5, 7.1, 13.9, 28.2, 55.0], offset_mv=-25.0)
        for hold, peak in ((7.0, 165.0), (32.0, 176.0), (-30.0, 300.0), (5.0, 6.0)):
            trips = search(table, hold, peak)
            self.assertEqual(window_from_ends(trips, hold, peak), passing_window(table, hold, peak))

    def test_no_code_fits(self):
        trips = search(self.table, 200.0, 201.0)
        self.assertIsNone(window_from_ends(trips, 200.0, 201.0))

    def test_missing_code_below_the_window(self):
        trips = search(self.table, 10.0, 100.0)
        del trips[3]
        with self.assertRaises(BenchError):
            window_from_ends(trips, 10.0, 100.0)

    def test_missing_block_start_above_the_window(self):
        trips = search(self.table, 10.0, 100.0)
        del trips[48]
        with self.assertRaises(BenchError):
            window_from_ends(trips, 10.0, 100.0)

    def test_bit_that_lowers_a_trip(self):
        trips = search(self.table, 10.0, 100.0)
        trips[40] = trips[32] - 1.0
        with self.assertRaises(OrderError):
            window_from_ends(trips, 10.0, 100.0)

    def test_no_passing_code_and_codes_unknown(self):
        with self.assertRaises(BenchError):
            window_from_ends({0: 1.0, 63: 200.0}, 100.0, 101.0)


class MeasuredTrips(unittest.TestCase):
    def test_sides_apart(self):
        found = {"trip_r_mv_0": -2.2, "trip_f_mv_0": 2.2, "trip_r_mv_63": 219.8, "retries": 0.0}
        self.assertEqual(measured_trips(found, "r"), {0: -2.2, 63: 219.8})
        self.assertEqual(measured_trips(found, "f"), {0: 2.2})

    def test_code_out_of_range(self):
        with self.assertRaises(BenchError):
            measured_trips({"trip_r_mv_64": 230.0}, "r")

    def test_not_a_number(self):
        with self.assertRaises(BenchError):
            measured_trips({"trip_f_mv_5": math.nan}, "f")


class StartBelow(unittest.TestCase):
    def test_nearest_code_below(self):
        self.assertEqual(start_below({0: -2.0, 4: 12.0, 40: 160.0}, 20), 11.0)

    def test_nothing_below(self):
        with self.assertRaises(BenchError):
            start_below({40: 160.0}, 20)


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
