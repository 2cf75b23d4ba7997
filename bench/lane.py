#!/usr/bin/env python3
# ============================================================================
# lane.py : lane bench, block measurements then the transistor lane
# ============================================================================
"""Runs as the signoff command bench `lane` at one corner.

The blocks are measured first at the corner (trip points against code, the
difference signal on the training pattern, the DQ path delay, the deskew and
strobe delay tables), the codes are chosen from those figures, and then the
whole lane runs PRBS7 on neighbour seeds that the code search never saw.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BIN = ROOT / "build" / "bin"

# ----------------------------------------------------------------------------
# Frame and seeds
# ----------------------------------------------------------------------------
UI_PS = 625.0
EDGE_PS = 80.0
SWING = 0.4
WORDS = 16
TRAIN_WORDS = 8
TRAIN_SEEDS = (0x5A, 0x13, 0x6C)
LANE_SEEDS = (0x7F, 0x29, 0x44)
GATE_LEAD_CYCLES = 6
GATE_TRAIL_CYCLES = 6
DESKEW_CODES = 32
TRIM_SHARE = 1.0 / 3.0

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


class BenchError(Exception):
    pass


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, name, where):
    if name not in found or not math.isfinite(found[name]):
        raise BenchError(f"{where}: no figure {name}")
    return found[name]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"environment: {missing} is not set; run through signoff")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        self.cells = set(re.findall(r"^\s*\.subckt\s+(\S+)", self.netlist.read_text(), re.I | re.M))
        self.cpu_s = 0.0

    def deck(self, template, folder, params, keep=()):
        """Copy a deck into its own folder with the corner header and cells."""
        folder.mkdir(parents=True, exist_ok=True)
        lines = (ROOT / "bench" / template).read_text().splitlines()
        body = []
        for line in lines[1:]:
            match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
            if match:
                target = match.group(1).strip("\"'")
                if target in ("codes.spice", "frame.spice"):
                    body.append(line)
                    continue
                name = Path(target).stem
                if target.startswith("spice/") and name in self.cells:
                    continue
                body.append(f".include {ROOT / target}")
                continue
            if re.match(r"^\s*\.param\s", line, re.I):
                for key, value in params.items():
                    line = re.sub(rf"\b{key}\s*=\s*[^\s]+", f"{key}={value:.12g}", line)
            body.append(line)
        text = [lines[0], f".include {self.header}", f".include {self.netlist}"] + body
        (folder / "run.sp").write_text("\n".join(text) + "\n")
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        with open(folder / "codes.spice", "w") as out:
            out.write("* written by bench/lane.py\n")
            for key, value in params.items():
                out.write(f".param {key}={value:.12g}\n")
        for source in keep:
            shutil.copy(source, folder / Path(source).name)
        return folder / "run.sp"

    def ngspice(self, deck):
        folder = deck.parent
        start = os.times()
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        end = os.times()
        self.cpu_s += (end.children_user - start.children_user) + (end.children_system - start.children_system)
        text = (folder / "run.log").read_text(errors="replace")
        if status.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", text, re.M) or "simulation(s) aborted" in text:
            tail = "\n".join(text.splitlines()[-15:])
            raise BenchError(f"ngspice failed in {folder}:\n{tail}")
        return figures(text)


def progress(text):
    print(f"lane: {text}", file=sys.stderr, flush=True)


def tool(name, *args):
    path = BIN / name
    if not path.is_file():
        raise BenchError(f"missing {path}; build with make")
    status = subprocess.run([str(path), *map(str, args)], capture_output=True, text=True)
    if status.returncode != 0:
        raise BenchError(f"{name} failed: {status.stderr.strip()}")
    return figures(status.stdout)


def frame(folder, seeds, words, static=12):
    folder.mkdir(parents=True, exist_ok=True)
    found = tool("prbs_frame", "--ui-ps", UI_PS, "--edge-ps", EDGE_PS, "--swing", SWING,
                 "--static-pre", static, "--static-post", static, "--toggle-pre", 4, "--toggle-post", 4,
                 "--words", words, "--seed", seeds[0], "--seed-a", seeds[1], "--seed-b", seeds[2],
                 "--start-ps", 1000, "--out-dir", folder)
    for key in ("bits", "burst_start_s", "first_toggle_s", "frame_end_s"):
        need(found, key, "prbs_frame")
    found["files"] = [folder / "frame.spice", folder / "bits.txt"]
    return found


def code_bits(value, width):
    return max(0, min((1 << width) - 1, int(value)))


# ----------------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------------
def trip_tables(corner):
    deck = corner.deck("dq_rx_trip.sp", corner.dir / "trip", {"sweep": 1})
    found = corner.ngspice(deck)
    rising = [need(found, f"trip_r_mv_{code}", "trip") for code in range(64)]
    falling = [need(found, f"trip_f_mv_{code}", "trip") for code in range(64)]
    return rising, falling


def difference_window(corner, train, params, folder):
    deck = corner.deck("lane_rx.sp", folder, params, keep=train["files"])
    found = corner.ngspice(deck)
    window = tool("diff_window", "--wave", folder / "rx.txt", "--pad", "v(far_v)",
                  "--dly", "v(x_rx.dly)", "--bits-file", folder / "bits.txt",
                  "--ui-ps", UI_PS, "--swing", SWING, "--burst-start-s", train["burst_start_s"],
                  "--edge-ps", EDGE_PS)
    return found, window


def choose_trip(table, hold_mv, peak_mv):
    """Lower edge of the passing window plus a third of the window."""
    passing = [code for code, trip in enumerate(table) if hold_mv < trip < peak_mv]
    if not passing:
        return None, None, None
    low, high = passing[0], passing[-1]
    return low + int(round((high - low) * TRIM_SHARE)), low, high


def deskew_table(corner):
    deck = corner.deck("dq_deskew.sp", corner.dir / "deskew", {})
    found = corner.ngspice(deck)
    return [need(found, f"delay_ps_{code}", "deskew") for code in range(DESKEW_CODES)]


def strobe_table(corner, strobe, params):
    """Strobe delay from the driver to clk at every coarse tap with fine 0, and
    at fine 15 on one tap; the fine steps in between are taken as linear."""
    points = {}
    for coarse, fine in [(c, 0) for c in range(8)] + [(0, 15)]:
        folder = corner.dir / "strobe" / f"c{coarse}_f{fine}"
        deck = corner.deck("lane_strobe.sp", folder, dict(params, crs_code=coarse, fin_code=fine),
                           keep=strobe["files"])
        found = corner.ngspice(deck)
        points[(coarse, fine)] = need(found, "strobe_delay_ps", "strobe")
    fine_step = (points[(0, 15)] - points[(0, 0)]) / 15
    table = {(coarse, fine): points[(coarse, 0)] + fine * fine_step
             for coarse in range(8) for fine in range(16)}
    return table, points


def choose_strobe(strobe_ps, deskew_ps, centre_ps):
    """Smallest bit slip whose target the line reaches, then the closest code pair."""
    lowest = min(strobe_ps.values())
    highest = max(strobe_ps.values())
    deskew_base = deskew_ps[0]
    slip = math.ceil((lowest - centre_ps) / UI_PS)
    best = None
    while centre_ps + slip * UI_PS <= highest + (deskew_ps[-1] - deskew_base):
        target = centre_ps + slip * UI_PS
        for (coarse, fine), delay in strobe_ps.items():
            for code, added in enumerate(deskew_ps):
                error = abs(delay - (target + added - deskew_base))
                rank = (error, abs(code - DESKEW_CODES // 4))
                if best is None or rank < best[0]:
                    best = (rank, coarse, fine, code, slip, delay - (target + added - deskew_base))
        if best is not None and best[0][0] < 30:
            break
        slip += 1
    if best is None:
        raise BenchError("strobe delay line reaches no eye centre")
    return best[1:]


def compare_words(folder, burst_bits, slip, vdd):
    """Strobe edge j samples frame bit j + slip, and word w holds edges 8w to
    8w + 7, so the first word whose bits all lie in the frame is compared
    from frame bit 8w + slip: the preamble's last bits, then the burst."""
    frame_bits = [0] * 8 + burst_bits + [0] * 8
    first_word = 0 if slip >= 0 else (-slip + 7) // 8
    start = 8 * first_word + slip
    expected = frame_bits[start:8 + len(burst_bits)]
    (folder / "expected.txt").write_text("\n".join(map(str, expected)) + "\n")
    check = tool("word_check", "--wave", folder / "lane.txt", "--clock", "wclk",
                 "--bits", ",".join(f"q{i}" for i in range(8)), "--vth", vdd / 2,
                 "--bits-file", folder / "expected.txt", "--first-word", first_word)
    return check, first_word


# ----------------------------------------------------------------------------
# Lane
# ----------------------------------------------------------------------------
def main():
    corner = Corner()
    vdd = corner.vdd
    out = {}

    train = frame(corner.dir / "train", TRAIN_SEEDS, TRAIN_WORDS)
    half_cycle_s = UI_PS * 1e-12
    cycle_s = 2 * half_cycle_s
    train_params = {"swing": SWING, "t_burst": train["burst_start_s"],
                    "t_open": train["first_toggle_s"] - GATE_LEAD_CYCLES * cycle_s,
                    "t_stop": train["frame_end_s"], "dsk_code": 0}

    # Trip points and the difference signal
    progress("trip tables")
    rising, falling = trip_tables(corner)
    progress("difference signal")
    mid = 20
    _, window = difference_window(corner, train, dict(train_params, tr_code=mid, tf_code=mid),
                                  corner.dir / "peaks")
    peak_r = need(window, "first_peak_r_mv", "diff_window")
    peak_f = need(window, "first_peak_f_mv", "diff_window")
    hold_r = need(window, "hold_r_mv", "diff_window")
    hold_f = need(window, "hold_f_mv", "diff_window")
    tr_code, tr_low, tr_high = choose_trip(rising, hold_r, peak_r)
    tf_code, tf_low, tf_high = choose_trip(falling, hold_f, peak_f)
    out.update(first_peak_r_mv=peak_r, first_peak_f_mv=peak_f, hold_r_mv=hold_r, hold_f_mv=hold_f,
               trip_range_r_mv=rising[63] - rising[0], trip_range_f_mv=falling[63] - falling[0])
    if tr_code is None or tf_code is None:
        out["trim_failed"] = 1
        report(out)
        return 0
    out.update(tr_code=tr_code, tf_code=tf_code, tr_window_low=tr_low, tr_window_high=tr_high,
               tf_window_low=tf_low, tf_window_high=tf_high,
               trip_r_mv=rising[tr_code], trip_f_mv=falling[tf_code])

    # DQ path delay and eye centre at the sampler input
    progress(f"trip codes {tr_code} and {tf_code}, DQ path")
    found, _ = difference_window(corner, train, dict(train_params, tr_code=tr_code, tf_code=tf_code),
                                 corner.dir / "eye")
    eye = tool("eye_width", "--wave", corner.dir / "eye" / "rx.txt", "--signal", "v(sd)",
               "--ui-ps", UI_PS, "--vth", vdd / 2, "--from-s", train["burst_start_s"],
               "--to-s", train["burst_start_s"] + train["bits"] * half_cycle_s + 1e-9)
    first_edge = need(found, "t_sd_first", "eye") - train["burst_start_s"] - EDGE_PS / 0.6 / 2 * 1e-12
    phase = need(eye, "eye_centre_ps", "eye_width")
    rough = first_edge * 1e12 + UI_PS / 2
    centre = phase + UI_PS * round((rough - phase) / UI_PS)
    out.update(dq_path_ps=first_edge * 1e12, rx_eye_width_ui=need(eye, "eye_width_ui", "eye_width"))

    # Deskew and strobe delay tables
    progress("deskew and strobe tables")
    deskew_ps = deskew_table(corner)
    strobe_frame = frame(corner.dir / "strobe_frame", TRAIN_SEEDS, 1, static=4)
    strobe_params = {"swing": SWING, "half_mode": 0,
                     "t_open": strobe_frame["first_toggle_s"] - 2 * cycle_s,
                     "t_stop": strobe_frame["first_toggle_s"] + 5 * cycle_s + 3e-9}
    strobe_ps, points = strobe_table(corner, strobe_frame, strobe_params)
    coarse, fine, dsk_code, slip, residual = choose_strobe(strobe_ps, deskew_ps, centre)
    out.update(dqs_delay_span_ps=strobe_ps[(7, 15)] - strobe_ps[(0, 0)],
               dqs_coarse_step_ps=(points[(7, 0)] - points[(0, 0)]) / 7,
               dqs_fine_range_ps=points[(0, 15)] - points[(0, 0)],
               deskew_range_ps=deskew_ps[-1] - deskew_ps[0],
               strobe_coarse=coarse, strobe_fine=fine, deskew_code=dsk_code, bit_slip=slip,
               strobe_error_ps=residual)

    # Whole lane on unseen neighbour seeds
    progress(f"lane, coarse {coarse} fine {fine} deskew {dsk_code} slip {slip}")
    lane = frame(corner.dir / "lane_frame", LANE_SEEDS, WORDS)
    t_open = lane["first_toggle_s"] - GATE_LEAD_CYCLES * cycle_s
    last_toggle = lane["first_toggle_s"] + (4 + WORDS * 8 + 4) * cycle_s
    t_close = last_toggle + GATE_TRAIL_CYCLES * cycle_s
    params = {"swing": SWING, "tr_code": tr_code, "tf_code": tf_code, "dsk_code": dsk_code,
              "crs_code": coarse, "fin_code": fine, "t_open": t_open, "t_close": t_close,
              "t_stop": lane["frame_end_s"] + 2e-9}
    deck = corner.deck("lane.sp", corner.dir / "lane", params, keep=lane["files"])
    corner.ngspice(deck)
    wave = corner.dir / "lane" / "lane.txt"

    burst_bits = [int(x) for x in (corner.dir / "lane" / "bits.txt").read_text().split()]
    check, first_word = compare_words(corner.dir / "lane", burst_bits, slip, vdd)
    burst_from = lane["burst_start_s"]
    burst_to = burst_from + len(burst_bits) * half_cycle_s
    eye = tool("eye_width", "--wave", wave, "--signal", "x_lane.sd", "--ui-ps", UI_PS,
               "--vth", vdd / 2, "--from-s", burst_from, "--to-s", burst_to + 1e-9)
    energy = tool("energy", "--wave", wave, "--supply", f"i(v_dq):{vdd}:1",
                  "--supply", f"i(v_dqs):{vdd}:0.125", "--from-s", burst_from,
                  "--to-s", burst_to, "--bits", len(burst_bits))
    out.update(errors=need(check, "errors", "word_check"), bits=need(check, "bits", "word_check"),
               words=need(check, "words", "word_check"), words_expected=2 * WORDS + 1,
               eye_width_ui=need(eye, "eye_width_ui", "eye_width"),
               energy_pj_per_bit=need(energy, "energy_pj_per_bit", "energy"),
               gate_open_cycles_before_toggle=GATE_LEAD_CYCLES,
               gate_close_cycles_after_toggle=GATE_TRAIL_CYCLES,
               first_word=first_word)
    out["cpu_s"] = corner.cpu_s
    report(out)
    return 0


def report(out):
    for key, value in out.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
