#!/usr/bin/env python3
# ============================================================================
# trim.py : trim of one dq_rx mismatch sample and its residual offset
# ============================================================================
"""Runs as the signoff command bench `trim`, once for each mismatch sample.

Each trip code is judged the way the byte logic judges it: the training
burst runs through the drivers, the coupled trace and the pad into dq_rx
and dq_deskew, which the sampler's data input loads, and the read passes
when sd, sampled at the centre of the eye that the scan code leaves, holds
a PRBS7 run and enough transitions. A code above the scan code also passes
when the read one coarse strobe step later does. The other trip stays at
the scan code. The two tops of the passing windows, and the lower edges as
far as the rule needs them, are searched from guesses taken from the DC
trip table, which assumes one run of passing codes a side. The logic's
trim rule is applied to the two windows, and the residual offset is the
midpoint of the DC trips at the trimmed codes."""

import sys

import lane
from spicerun import BenchError, Corner, need, progress, report, tool

# Reset value of the byte logic's TRIM_MARGIN register, in 1/64 of the window
TRIM_MARGIN = 22

# The read runs without the lane's static cycles: rst is released at
# RELEASE_S, the burst follows the frame's four strobe cycles, and the run
# stops STOP_S after bit READ_BITS, past the later read of its last bit. The
# read at the scan code runs to the end of the burst for the difference
# signal.
RELEASE_S = 0.5e-9
STOP_S = 2.0e-9
DESKEW_CODE = 16

# The logic seeds its checker from stream bits 24 to 30 and compares 31 to
# 119; at the reset slip with the burst at stream bit 8 these are burst bits
# 16 to 22 and 23 to 111. The transitions are counted over the bits read.
READ_BITS = 112
SEED_FROM, CHECK_FROM, CHECK_TO = 16, 23, 111
MIN_TRANSITIONS = 48

# Bit 0 is read at the first eye centre at least this long after the burst
# leaves the driver. The check seeds itself, so an error of a bit or two in
# this alignment only moves its window within the burst.
PATH_DELAY_S = 1.0e-9

# Starting guesses of the window edges as DC trips (lower, upper) in mV,
# near the edges that the extracted receiver reads at tt with no mismatch. A
# wrong guess costs reads and not accuracy.
EDGE_GUESS_MV = {"r": (8.0, 300.0), "f": (10.0, 210.0)}

# One coarse strobe step (FINE_PER_COARSE fine steps) of dqs_delay, the
# largest at the corner
COARSE_STEP_PS = {"tt": 138.9}

CODES = lane.TRIP_CODES


def trim_codes(top_r, top_f, narrower):
    """Both trips the same number of codes below the tops of their windows,
    the width of the narrower window less TRIM_MARGIN sixty-fourths of it in
    whole codes as the byte logic rounds it."""
    down = narrower - ((narrower * TRIM_MARGIN + 32) >> 6)
    return top_r - down, top_f - down


def edge(passes, inside, guess, step):
    """The last passing code from inside (a passing code) towards the end
    that step (+1 or -1) points to. The search starts at guess, gallops
    until it brackets the edge and then bisects, so a good guess costs two
    reads. It assumes that the codes pass in one run."""
    end = CODES - 1 if step > 0 else 0
    guess = min(max(guess, min(inside, end)), max(inside, end))
    if passes(guess):
        good, reach = guess, 1
        while good != end:
            probe = good + step * reach
            probe = min(probe, end) if step > 0 else max(probe, end)
            if not passes(probe):
                bad = probe
                break
            good, reach = probe, reach * 2
        else:
            return end
    else:
        bad, reach = guess, 1
        while True:
            probe = bad - step * reach
            probe = max(probe, inside) if step > 0 else min(probe, inside)
            if passes(probe):
                good = probe
                break
            bad, reach = probe, reach * 2
    while abs(bad - good) > 1:
        middle = (good + bad) // 2
        good, bad = (middle, bad) if passes(middle) else (good, middle)
    return good


def rule_windows(passes_r, passes_f, scan, guesses_r, guesses_f):
    """What the trim rule needs of the two windows, in as few reads as it
    takes: both tops, and the width of the narrower window. passes_r and
    passes_f read a code of each side; guesses_r and guesses_f are the
    (lower, upper) edge guesses. Each top is searched from its guess. A
    lower edge is code 0 when that code passes. Where one lower
    edge is known and the other window reaches at least as far below its
    own top, the other lower edge is left as a bound (low_at_most), which
    one read at most shows; otherwise it is searched. Returns None when a
    side has no passing code, else a dict of top, low, low_at_most (each by
    side "r" and "f") and narrower. It assumes one run of passing codes a
    side, as edge() does."""
    passes = {"r": passes_r, "f": passes_f}
    guess = {"r": guesses_r, "f": guesses_f}
    inside = {}
    for side in "rf":
        read = passes[side]
        inside[side] = scan if read(scan) else next((code for code in range(0, CODES, 4) if read(code)), None)
        if inside[side] is None:
            return None
    top = {side: edge(passes[side], inside[side], guess[side][1], +1) for side in "rf"}
    low = {side: 0 for side in "rf" if passes[side](0)}
    at_most = {}
    if len(low) == 1:
        known = next(iter(low))
        other = "f" if known == "r" else "r"
        # the other window is at least as wide when its lower edge lies at
        # or below cut
        cut = top[other] - (top[known] - low[known])
        if cut >= inside[other]:
            at_most[other] = inside[other]
        elif cut > 0 and passes[other](cut):
            at_most[other] = cut
    for side in "rf":
        if side not in low and side not in at_most:
            low[side] = edge(passes[side], inside[side], guess[side][0], -1)
    # a side left as a bound is at least as wide as the other
    narrower = min(top[side] - low[side] for side in low)
    return {"top": top, "low": low, "low_at_most": at_most, "narrower": narrower}


def guesses(table, low_mv, high_mv):
    """Where a side's edges are expected: the first code whose trip exceeds
    low_mv and the last whose trip lies under high_mv."""
    low = next((code for code, trip in enumerate(table) if trip > low_mv), CODES - 1)
    high = max((code for code, trip in enumerate(table) if trip < high_mv), default=0)
    return low, high


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
class Reader:
    """Training reads of one sample: the burst, its eye at the scan code
    and the pass or fail of each code."""

    def __init__(self, corner, link):
        if corner.name not in COARSE_STEP_PS:
            raise BenchError(f"no coarse strobe step for corner {corner.name}")
        self.corner = corner
        self.link = link
        self.later_ps = COARSE_STEP_PS[corner.name]
        self.train = lane.frame(link, corner.dir / "train", lane.TRAIN_SEEDS, lane.TRAIN_WORDS, static=0, start_ps=0)
        self.burst_s = self.train["burst_start_s"]
        self.ui_s = link.ui_ps * 1e-12
        self.first_s = None
        self.held = link.scan_code
        self.reads = {}
        self.count = 0
        self.retries = 0

    def run(self, tr_code, tf_code, name, bits=READ_BITS):
        params = self.link.params(t_burst=self.burst_s, t_open=RELEASE_S, t_stop=self.burst_s + bits * self.ui_s + STOP_S,
                                  tr_code=tr_code, tf_code=tf_code, dsk_code=DESKEW_CODE)
        folder = self.corner.dir / name
        deck = self.corner.deck("trim_rx.sp", folder, params, keep=self.train["files"])
        try:
            self.corner.ngspice(deck)
        except BenchError as error:
            # KLU has stopped a read at its first time point ("timestep too
            # small" at a pad diode); the default solver is tried once
            if "timestep too small" not in str(error).lower():
                raise
            text = deck.read_text()
            if ".option method=gear klu" not in text:
                raise BenchError(f"{name}: trim_rx.sp has no KLU option line to drop for the repeat") from error
            progress(f"{name}: repeated with the default solver")
            deck.write_text(text.replace(".option method=gear klu", ".option method=gear"))
            self.corner.ngspice(deck)
            self.retries += 1
        self.count += 1
        return folder

    def scan(self):
        """Reads at the scan code on both sides and, as the logic's coarse
        scan retries, at half and one and a half times it, until one passes.
        That code is held on the other side while each side is searched, and
        its eye centre is the lane's centre. The difference signal of the
        read at the scan code gives the first peaks and hold excursions."""
        scan = self.link.scan_code
        for code in (scan, scan // 2, scan + scan // 2):
            folder = self.run(code, code, f"scan_{code}", bits=self.train["bits"])
            wave = folder / "rx.txt"
            start = self.burst_s + PATH_DELAY_S
            eye = tool("eye_width", "--wave", wave, "--signal", "v(sd)", "--ui-ps", self.link.ui_ps,
                       "--vth", self.corner.vdd / 2, "--from-s", start, "--to-s", self.burst_s + READ_BITS * self.ui_s)
            first_s = start + need(eye, "eye_centre_ps", "eye_width") * 1e-12
            passed = self.judge(wave, later=False, first_s=first_s)
            if code == scan:
                window = lane.difference(self.link, self.train, wave, folder)
            if code == scan or passed:
                self.held, self.first_s, eye_ui = code, first_s, need(eye, "eye_width_ui", "eye_width")
            if passed:
                break
        self.reads[("r", self.held)] = self.reads[("f", self.held)] = passed
        return window, eye_ui

    def judge(self, wave, later, first_s=None):
        found = tool("burst_read", "--wave", wave, "--signal", "v(sd)", "--vth", self.corner.vdd / 2,
                     "--ui-ps", self.link.ui_ps, "--first-s", self.first_s if first_s is None else first_s,
                     "--bits", READ_BITS,
                     "--offsets-ps", f"0,{self.later_ps}", "--seed-from", SEED_FROM, "--check-from", CHECK_FROM,
                     "--check-to", CHECK_TO, "--min-transitions", MIN_TRANSITIONS)
        centre, late = need(found, "pass_0", "burst_read"), need(found, "pass_1", "burst_read")
        return bool(centre) or (later and bool(late))

    def passes(self, side, code):
        if (side, code) not in self.reads:
            tr_code, tf_code = (code, self.held) if side == "r" else (self.held, code)
            folder = self.run(tr_code, tf_code, f"read_{side}{code}")
            self.reads[(side, code)] = self.judge(folder / "rx.txt", later=code > self.held)
        return self.reads[(side, code)]


def main():
    corner = Corner()
    link = lane.Link()
    out = {}
    try:
        progress("trip tables")
        rising, falling = lane.trip_tables(corner)
        out["untrimmed_offset_mv"] = (rising[0] - falling[0]) / 2

        reader = Reader(corner, link)
        progress("read at the scan code")
        window, eye_ui = reader.scan()
        out.update(first_peak_r_mv=need(window, "first_peak_r_mv", "diff_window"),
                   first_peak_f_mv=need(window, "first_peak_f_mv", "diff_window"),
                   hold_r_mv=need(window, "hold_r_mv", "diff_window"),
                   hold_f_mv=need(window, "hold_f_mv", "diff_window"), scan_code=reader.held, scan_eye_ui=eye_ui)

        progress("window edges")
        found = rule_windows(lambda code: reader.passes("r", code), lambda code: reader.passes("f", code),
                             reader.held, guesses(rising, *EDGE_GUESS_MV["r"]), guesses(falling, *EDGE_GUESS_MV["f"]))
        out.update(reads=reader.count, solver_retries=reader.retries)
        if found is None:
            out["trim_failed"] = 1
            raise BenchError("a side has no code that reads the burst")
        top, low = found["top"], found["low"]
        tr_code, tf_code = trim_codes(top["r"], top["f"], found["narrower"])
        midpoint = (rising[tr_code] - falling[tf_code]) / 2
        for side, table in (("r", rising), ("f", falling)):
            out[f"t{side}_window_high"] = top[side]
            out[f"trip_{side}_high_mv"] = table[top[side]]
            if side in low:
                out[f"t{side}_window_low"] = low[side]
                out[f"trip_{side}_low_mv"] = table[low[side]]
            else:
                out[f"t{side}_window_low_at_most"] = found["low_at_most"][side]
        out.update(narrower=found["narrower"], tr_code=tr_code, tf_code=tf_code,
                   trip_r_mv=rising[tr_code], trip_f_mv=falling[tf_code], midpoint_mv=midpoint,
                   offset_mv=abs(midpoint))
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
