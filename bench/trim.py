#!/usr/bin/env python3
# ============================================================================
# trim.py : trim of one dq_rx mismatch sample and its residual offset
# ============================================================================
"""Runs as the signoff command bench `trim`, once for each mismatch sample.

The sample's trip tables are measured, the difference signal of the training
pattern is taken through pads and channel with the receiver at the scan code,
and the trim rule of the byte logic is applied to the passing window of each
side: both trips the same number of codes below the tops of their windows,
the narrower window less the logic's reset TRIM_MARGIN of 22 sixty-fourths
of it (about two thirds of the window down). The residual offset is the
midpoint of the two trips."""

import sys

import lane
from spicerun import BenchError, Corner, need, progress, report

# Reset value of the byte logic's TRIM_MARGIN register, in 1/64 of the window
TRIM_MARGIN = 22


def passing_window(table, hold_mv, peak_mv):
    """Lowest and highest code whose trip lies above the hold excursion and
    below the first peak, or None."""
    passing = [code for code, trip in enumerate(table) if hold_mv < trip < peak_mv]
    if not passing:
        return None
    return passing[0], passing[-1]


def trim_codes(window_r, window_f):
    """Both trips the same number of codes below the tops of their windows,
    the narrower window less TRIM_MARGIN sixty-fourths of it in whole codes
    as the byte logic rounds it, so the narrower side keeps its lower edge
    plus about a third and the comparator's offset cancels in the midpoint."""
    narrower = min(window_r[1] - window_r[0], window_f[1] - window_f[0])
    down = narrower - ((narrower * TRIM_MARGIN + 32) >> 6)
    return window_r[1] - down, window_f[1] - down


def main():
    corner = Corner()
    link = lane.Link()
    out = {}
    try:
        progress("trip tables")
        rising, falling = lane.trip_tables(corner)
        progress("difference signal")
        train, wave, folder = lane.dq_path(corner, link, deck="trim_rx.sp")
        window = lane.difference(link, train, wave, folder)
        peak_r, peak_f = need(window, "first_peak_r_mv", "diff_window"), need(window, "first_peak_f_mv", "diff_window")
        hold_r, hold_f = need(window, "hold_r_mv", "diff_window"), need(window, "hold_f_mv", "diff_window")
        window_r = passing_window(rising, hold_r, peak_r)
        window_f = passing_window(falling, hold_f, peak_f)
        out.update(first_peak_r_mv=peak_r, first_peak_f_mv=peak_f, hold_r_mv=hold_r, hold_f_mv=hold_f,
                   untrimmed_offset_mv=(rising[0] - falling[0]) / 2)
        if window_r is None or window_f is None:
            out["trim_failed"] = 1
            raise BenchError("a side has no code between its hold excursion and its first peak")
        tr_code, tf_code = trim_codes(window_r, window_f)
        midpoint = (rising[tr_code] - falling[tf_code]) / 2
        out.update(tr_window_low=window_r[0], tr_window_high=window_r[1], tf_window_low=window_f[0],
                   tf_window_high=window_f[1], tr_code=tr_code, tf_code=tf_code, trip_r_mv=rising[tr_code],
                   trip_f_mv=falling[tf_code], midpoint_mv=midpoint, offset_mv=abs(midpoint))
    finally:
        out["cpu_s"] = corner.cpu_s
        report(out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
