#!/usr/bin/env python3
# ============================================================================
# trim.py : trim of one dq_rx mismatch sample and its residual offset
# ============================================================================
"""Runs as the signoff command bench `trim`, once for each mismatch sample.

The difference signal of the training pattern is taken through pads and
channel with the receiver at the scan code, and the trip deck finds the edges
of each side's passing window, the codes whose trips lie between the hold
excursion and the first peak. The trim rule of the byte logic is applied to
the window of each side: both trips the same number of codes below the tops
of their windows, the narrower window less the logic's reset TRIM_MARGIN of
22 sixty-fourths of it (about two thirds of the window down). The trips at
the two trimmed codes are measured last, and the residual offset is the
midpoint of the two trips.

The search relies on one property of the binary DACs: setting one more bit
never lowers a trip, although a carry that clears lower bits can. Every
code outside a window is measured or lies in an aligned block whose start
(all of whose bits it holds) is at or above the peak, or whose end (which
holds all of its bits) is at or below the hold excursion. The property is
checked on every pair of measured codes, and a sample that breaks it is
measured in full."""

import math
import re
import sys

import lane
from spicerun import BenchError, Corner, need, progress, report

# Reset value of the byte logic's TRIM_MARGIN register, in 1/64 of the window
TRIM_MARGIN = 22

# The training frame runs without the lane's static cycles: rst is released
# at RELEASE_S, the burst follows the frame's four strobe cycles (5 ns at
# 1.6 Gb/s), and the run stops TAIL_S after the last bit
RELEASE_S = 0.5e-9
TAIL_S = 1e-9

CODES = lane.TRIP_CODES

# A failed measure marks a sweep that the trip deck repeats
SEARCH_MAY_FAIL = ("trip_v", "at_v")

# Two sweeps on different grids may differ by 0.1 mV each way
ORDER_TOLERANCE_MV = 0.2


class OrderError(BenchError):
    pass


def passing_window(table, hold_mv, peak_mv):
    """Lowest and highest code whose trip lies above the hold excursion and
    below the first peak, or None."""
    passing = [code for code, trip in enumerate(table) if hold_mv < trip < peak_mv]
    if not passing:
        return None
    return passing[0], passing[-1]


def measured_trips(found, side):
    """Trips of one side (r or f) that the search printed, by code."""
    trips = {}
    for name, value in found.items():
        match = re.fullmatch(rf"trip_{side}_mv_(\d+)", name)
        if match:
            code = int(match.group(1))
            if code >= CODES or not math.isfinite(value):
                raise BenchError(f"trip search: garbled figure {name} = {value}")
            trips[code] = value
    return trips


def holds_bits(code, other):
    """True when other has every bit of code set."""
    return other & code == code


def check_order(trips):
    """Raises OrderError where setting a DAC bit lowered a trip by more than
    the grid of two sweeps."""
    for code, trip in trips.items():
        for other, above in trips.items():
            if other != code and holds_bits(code, other) and above < trip - ORDER_TOLERANCE_MV:
                raise OrderError(f"trip search: code {other} trips at {above:.2f} mV, below code {code} "
                                 f"at {trip:.2f} mV, whose bits it holds")


def window_from_ends(trips, hold_mv, peak_mv):
    """The passing window of a side from the trips of the search, or None.
    A code that was not measured must fail through a measured code: one
    that holds all of its bits and trips at or below the hold excursion, or
    one whose bits it holds and that trips at or above the peak."""
    check_order(trips)

    def fails(code):
        if code in trips:
            return not hold_mv < trips[code] < peak_mv
        return (any(trip <= hold_mv for other, trip in trips.items() if holds_bits(code, other))
                or any(trip >= peak_mv for other, trip in trips.items() if holds_bits(other, code)))

    passing = sorted(code for code, trip in trips.items() if hold_mv < trip < peak_mv)
    if not passing:
        unknown = [code for code in range(CODES) if not fails(code)]
        if unknown:
            raise BenchError(f"trip search: no passing code, and codes {unknown} are unknown")
        return None
    low, high = passing[0], passing[-1]
    unknown = [code for code in list(range(low)) + list(range(high + 1, CODES)) if not fails(code)]
    if unknown:
        raise BenchError(f"trip search: codes {unknown} outside the window {low}..{high} are unknown")
    return low, high


def start_below(trips, code):
    """Where the extra sweep of a code starts, in mV: 1 mV under the trip of
    the nearest measured code below it."""
    below = [other for other in trips if other < code]
    if not below:
        raise BenchError(f"trip search: no measured code below {code}")
    return trips[max(below)] - 1.0


def trim_codes(window_r, window_f):
    """Both trips the same number of codes below the tops of their windows,
    the narrower window less TRIM_MARGIN sixty-fourths of it in whole codes
    as the byte logic rounds it, so the narrower side keeps its lower edge
    plus about a third and the comparator's offset cancels in the midpoint."""
    narrower = min(window_r[1] - window_r[0], window_f[1] - window_f[0])
    down = narrower - ((narrower * TRIM_MARGIN + 32) >> 6)
    return window_r[1] - down, window_f[1] - down


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def difference_signal(corner, link):
    """The training burst through pads and channel into dq_rx at the scan
    code; returns the frame, the waveform file and the run folder."""
    train = lane.frame(link, corner.dir / "train", lane.TRAIN_SEEDS, lane.TRAIN_WORDS, static=0, start_ps=0)
    burst_end = train["burst_start_s"] + train["bits"] * link.ui_ps * 1e-12
    params = link.params(t_burst=train["burst_start_s"], t_open=RELEASE_S, t_stop=burst_end + TAIL_S,
                         tr_code=link.scan_code, tf_code=link.scan_code)
    folder = corner.dir / "dq"
    corner.ngspice(corner.deck("trim_rx.sp", folder, params, keep=train["files"]))
    return train, folder / "rx.txt", folder


def search_trips(corner, folder, **params):
    deck = corner.deck("dq_rx_trip.sp", corner.dir / folder, dict(params, sweep=2))
    found = corner.ngspice(deck, may_fail=SEARCH_MAY_FAIL)
    return measured_trips(found, "r"), measured_trips(found, "f")


def main():
    corner = Corner()
    link = lane.Link()
    out = {}
    try:
        progress("difference signal")
        train, wave, folder = difference_signal(corner, link)
        window = lane.difference(link, train, wave, folder)
        peak_r, peak_f = need(window, "first_peak_r_mv", "diff_window"), need(window, "first_peak_f_mv", "diff_window")
        hold_r, hold_f = need(window, "hold_r_mv", "diff_window"), need(window, "hold_f_mv", "diff_window")
        out.update(first_peak_r_mv=peak_r, first_peak_f_mv=peak_f, hold_r_mv=hold_r, hold_f_mv=hold_f)

        progress("window edges")
        rising, falling = search_trips(corner, "edges", hold_r=hold_r, peak_r=peak_r, hold_f=hold_f, peak_f=peak_f)
        try:
            window_r = window_from_ends(rising, hold_r, peak_r)
            window_f = window_from_ends(falling, hold_f, peak_f)
        except OrderError as error:
            progress(f"{error}; measuring every code")
            full_r, full_f = lane.trip_tables(corner)
            rising, falling = dict(enumerate(full_r)), dict(enumerate(full_f))
            window_r = passing_window(full_r, hold_r, peak_r)
            window_f = passing_window(full_f, hold_f, peak_f)
        if 0 not in rising or 0 not in falling:
            raise BenchError("trip search: code 0 was not measured")
        out["untrimmed_offset_mv"] = (rising[0] - falling[0]) / 2
        if window_r is None or window_f is None:
            out["trim_failed"] = 1
            raise BenchError("a side has no code between its hold excursion and its first peak")
        tr_code, tf_code = trim_codes(window_r, window_f)

        # Trips at the trimmed codes
        extra = {}
        if tr_code not in rising:
            extra.update(extra_r=tr_code, open_r=start_below(rising, tr_code))
        if tf_code not in falling:
            extra.update(extra_f=tf_code, open_f=start_below(falling, tf_code))
        if extra:
            progress(f"trip points at codes {tr_code} and {tf_code}")
            more_r, more_f = search_trips(corner, "trimmed", **extra)
            rising.update(more_r)
            falling.update(more_f)
        if tr_code not in rising or tf_code not in falling:
            raise BenchError(f"trip search: no trip at the trimmed codes {tr_code} and {tf_code}")
        midpoint = (rising[tr_code] - falling[tf_code]) / 2
        out.update(tr_window_low=window_r[0], tr_window_high=window_r[1], tf_window_low=window_f[0],
                   tf_window_high=window_f[1], tr_code=tr_code, tf_code=tf_code, trip_r_mv=rising[tr_code],
                   trip_f_mv=falling[tf_code], midpoint_mv=midpoint, offset_mv=abs(midpoint),
                   trip_codes_measured=len(rising) + len(falling))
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
