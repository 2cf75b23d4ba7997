#!/usr/bin/env python3
# ============================================================================
# lane.py : lane bench, block measurements then the transistor lane
# ============================================================================
"""usage: lane.py {model,lane,rx200,half,idle,stress}

Runs as a signoff command bench at one corner. The blocks are measured first
at the corner, loaded as the lane loads them (trip points against code, the
difference signal and the DQ path on the training pattern with the sampler
clocked, the deskew table, the strobe path with the lane's clock loads and
the delay line's code table), the link model's tables are written from them,
and the byte logic trains a byte on the model. `model` stops there. The
others go on to the whole transistor lane at the codes of the logic's lane 0,
on neighbour seeds that training never saw: `lane` at 400 mV and 1.6 Gb/s,
`rx200` at 200 mV, `half` at 0.8 Gb/s in half-speed mode, and `idle` from
idle through exit to a first burst.
"""

import math
import subprocess
import sys

from spicerun import BIN, BenchError, Corner, figures, need, progress, report, tool

# ----------------------------------------------------------------------------
# Frame, seeds and code ranges
# ----------------------------------------------------------------------------
EDGE_PS = 80.0
WORDS = 16
TRAIN_WORDS = 8
TRAIN_SEEDS = (0x5A, 0x13, 0x6C)
LANE_SEEDS = (0x7F, 0x29, 0x44)
GATE_LEAD_CYCLES = 6
GATE_TRAIL_CYCLES = 6
GATE_OFFSET_S = 37e-12
SCAN_CODE = 16
TRIP_CODES = 64
DESKEW_CODES = 32
COARSE_CODES = 16
FINE_CODES = 16

# Skews of the eight lanes of the byte on the model, lane 0 the transistor lane
LANE_SKEWS_PS = (0, 40, -30, 150, 20, -60, 90, 10)
# byte_train waits 40,000 logic cycles of 10 ns for training to end
TRAINING_WAIT_US = 400.0

# Idle exit: en rises this long before the static preamble starts (L - 5
# cycles after the read request, whose frame starts L cycles after it), and
# a short first burst follows
IDLE_EXIT_S = 50e-9
IDLE_WORDS = 2

# Receiver delay table: the delay from the trip crossing to dq_rx out is
# fitted as a + b ln(overdrive) on each side of the DQ path run, and written
# at these overdrives
RX_OVERDRIVE_MV = (5.0, 10.0, 20.0, 30.0, 40.0, 60.0, 80.0, 100.0, 130.0, 160.0, 200.0, 260.0, 330.0)

# Pulse responses: one bit on each line in turn, each given this long to die
PULSE_WINDOW_S = 15e-9
PULSE_START_S = 1e-9

# Strobe table sweep: a static gap in which the codes change, then two
# strobe cycles, of which the second is timed.
SWEEP_GAP_S = 1.0e-9
SWEEP_CYCLES = 2

# DQ path run: dq_rx leaves reset at DQ_RELEASE_S, the burst follows the four
# toggling preamble cycles, and the run stops DQ_TAIL_UI after the last bit
DQ_RELEASE_S = 0.5e-9
DQ_TAIL_UI = 2

# Strobe front run: the gate opens two cycles before the first toggle, and
# the run stops FRONT_STOP_CYCLES after it, at least 1.7 ns after the last
# timed DQS_t edge (edge 8) at either rate
FRONT_STOP_CYCLES = 10


class Link:
    """Rate, swing and mode of one bench."""

    def __init__(self, ui_ps=625.0, swing=0.4, half=0):
        self.ui_ps = ui_ps
        self.swing = swing
        self.half = half
        self.cycle_s = 2 * ui_ps * 1e-12
        # the scan code follows the swing, a quarter of the range at 400 mV
        self.scan_code = int(round(SCAN_CODE * swing / 0.4))

    def params(self, **more):
        return dict({"swing": self.swing, "ui": self.ui_ps * 1e-12, "half_mode": self.half}, **more)


def bit(code, index):
    return (int(code) >> index) & 1


def frame(link, folder, seeds, words, static=12, start_ps=1000, pattern=None):
    folder.mkdir(parents=True, exist_ok=True)
    options = ("--pattern", pattern) if pattern else ()
    found = tool("prbs_frame", "--ui-ps", link.ui_ps, "--edge-ps", EDGE_PS, "--swing", link.swing,
                 "--static-pre", static, "--static-post", static, "--toggle-pre", 4, "--toggle-post", 4,
                 "--words", words, "--seed", seeds[0], "--seed-a", seeds[1], "--seed-b", seeds[2],
                 "--start-ps", start_ps, "--out-dir", folder, *options)
    for key in ("bits", "burst_start_s", "first_toggle_s", "frame_end_s"):
        need(found, key, "prbs_frame")
    found["files"] = [folder / "frame.spice", folder / "bits.txt"]
    return found


# ----------------------------------------------------------------------------
# DQ side
# ----------------------------------------------------------------------------
def trip_tables(corner):
    deck = corner.deck("dq_rx_trip.sp", corner.dir / "trip", {"sweep": 1})
    # the fine search misses its window on a sample with a large offset and
    # retries that code with a full sweep, which the deck counts in retries
    found = corner.ngspice(deck, may_fail=("trip_r_v", "at_r", "trip_f_v", "at_f"))
    rising = [need(found, f"trip_r_mv_{code}", "trip") for code in range(TRIP_CODES)]
    falling = [need(found, f"trip_f_mv_{code}", "trip") for code in range(TRIP_CODES)]
    return rising, falling


def dq_path(corner, link, deck="lane_rx.sp", code=None):
    """The training frame through pads and channel into dq_rx at the scan
    code (or another); returns the frame, the waveform file and the run folder."""
    code = link.scan_code if code is None else code
    # The static parts carry no DQ edge and start from the operating point,
    # so the run holds the toggling preamble and the burst alone
    train = frame(link, corner.dir / "train", TRAIN_SEEDS, TRAIN_WORDS, static=0, start_ps=0)
    burst_end = train["burst_start_s"] + train["bits"] * link.ui_ps * 1e-12
    params = link.params(t_burst=train["burst_start_s"], t_open=DQ_RELEASE_S,
                         t_clk=train["first_toggle_s"], t_stop=burst_end + DQ_TAIL_UI * link.ui_ps * 1e-12,
                         dsk_code=0, tr_code=code, tf_code=code)
    folder = corner.dir / "dq"
    corner.ngspice(corner.deck(deck, folder, params, keep=train["files"]))
    return train, folder / "rx.txt", folder


def difference(link, train, wave, folder, *extra):
    return tool("diff_window", "--wave", wave, "--pad", "v(far_v)", "--dly", "v(x_rx.dly)",
                "--bits-file", folder / "bits.txt", "--ui-ps", link.ui_ps, "--swing", link.swing,
                "--burst-start-s", train["burst_start_s"], "--edge-ps", EDGE_PS, *extra)


def deskew_table(corner):
    """Rising and falling delay of every code, summed from the steps of the
    five bits, each measured alone. Code 31 is measured as a check, and the
    larger of its two differences from the sum is returned."""
    deck = corner.deck("dq_deskew.sp", corner.dir / "deskew", {"energy": 0, "bits": 1})
    found = corner.ngspice(deck)
    measured = {code: (need(found, f"rise_ps_{code}", "deskew"), need(found, f"fall_ps_{code}", "deskew"))
                for code in (0, 1, 2, 4, 8, 16, DESKEW_CODES - 1)}

    def summed(code, side):
        base = measured[0][side]
        return base + sum(measured[1 << b][side] - base for b in range(5) if code >> b & 1)

    table = [(summed(code, 0), summed(code, 1)) for code in range(DESKEW_CODES)]
    error = max(abs(table[-1][side] - measured[DESKEW_CODES - 1][side]) for side in (0, 1))
    return table, error


# ----------------------------------------------------------------------------
# Strobe side
# ----------------------------------------------------------------------------
def strobe_front(corner, link):
    """Driver to clk and clkb at coarse 0 and fine 0, with the lane's loads."""
    strobe = frame(link, corner.dir / "strobe_frame", TRAIN_SEEDS, 1, static=2)
    run_params = link.params(crs_code=0, fin_code=0,
                             t_open=strobe["first_toggle_s"] - 2 * link.cycle_s,
                             t_stop=strobe["first_toggle_s"] + FRONT_STOP_CYCLES * link.cycle_s)
    deck = corner.deck("lane_strobe.sp", corner.dir / "strobe", run_params, keep=strobe["files"])
    found = corner.ngspice(deck)
    return (need(found, "strobe_delay_ps", "strobe"), need(found, "strobe_delay_b_ps", "strobe"),
            need(found, "strobe_spread_ps", "strobe"))


def sweep_source(name, times, levels, vdd, edge_s=100e-12):
    points = [f"0 {levels[0] * vdd:.4g}"]
    for when, before, after in zip(times, levels, levels[1:]):
        if before != after:
            points.append(f"{when:.6e} {before * vdd:.4g} {when + edge_s:.6e} {after * vdd:.4g}")
    return f"V_{name.upper()} {name} 0 PWL({' '.join(points)})\n"


def strobe_sweep(link, codes, lengths, vdd):
    """Strobe bursts with the codes changed in the gaps, and a .meas pair a
    code. Each slot lasts long enough for its last pulse to leave the line
    before the next codes arrive, because a pulse caught inside the line by a
    code change is mangled."""
    cycle_s = link.cycle_s
    edge_s = 60e-12 / 0.6
    level_in, level_inb = ["0 0"], [f"0 {vdd:.4g}"]
    text = ["* written by bench/lane.py\n"]
    starts = [sum(lengths[:slot]) for slot in range(len(codes))]
    for start in starts:
        for cycle in range(SWEEP_CYCLES):
            rise = start + SWEEP_GAP_S + cycle * cycle_s
            fall = rise + cycle_s / 2
            level_in.append(f"{rise:.6e} 0 {rise + edge_s:.6e} {vdd:.4g} {fall:.6e} {vdd:.4g} {fall + edge_s:.6e} 0")
            level_inb.append(f"{rise:.6e} {vdd:.4g} {rise + edge_s:.6e} 0 {fall:.6e} 0 {fall + edge_s:.6e} {vdd:.4g}")
    text.append(f"V_IN  in_src  0 PWL({' '.join(level_in)})\n")
    text.append(f"V_INB inb_src 0 PWL({' '.join(level_inb)})\n")
    changes = [start + SWEEP_GAP_S / 2 for start in starts[1:]]
    for index in range(4):
        text.append(sweep_source(f"c{index}", changes, [bit(c, index) for c, _ in codes], vdd))
        text.append(sweep_source(f"f{index}", changes, [bit(f, index) for _, f in codes], vdd))
    for slot in range(len(codes)):
        edge = slot * SWEEP_CYCLES + SWEEP_CYCLES
        text.append(f".meas tran dr_{slot} trig v(in_src) val={{vdd/2}} rise={edge} "
                    f"targ v(clk) val={{vdd/2}} rise={edge}\n")
        text.append(f".meas tran df_{slot} trig v(in_src) val={{vdd/2}} fall={edge} "
                    f"targ v(clkb) val={{vdd/2}} rise={edge}\n")
    return "".join(text), sum(lengths)


def strobe_table(corner, link):
    """Driver to sampler clock at every code: the front at coarse 0 fine 0
    with the lane's loads, plus the delay line's own steps from a code sweep
    of dqs_delay alone. The even fine codes and fine 15 are measured, and an
    odd code lies midway between its neighbours (within 0.5 ps of a sweep of
    every code at tt, against 12 ps steps). The coarse sections are
    binary-weighted and follow one another, so each coarse bit is measured
    alone and a coarse code's step is the sum of its bits' steps. Coarse 15
    is measured too, and its difference from the sum is printed."""
    front_r, front_f, spread = strobe_front(corner, link)
    weights = [1, 2, 4, 8]
    fines = list(range(0, FINE_CODES, 2)) + [FINE_CODES - 1]
    codes = ([(0, fine) for fine in fines] + [(w, 0) for w in weights]
             + [(COARSE_CODES - 1, 0)])

    # A bound on each code's delay through the line, from the front's delay
    # and a coarse step and a fine step well above those of the slow corner,
    # both doubled in half-speed mode
    front = (front_r + front_f) / 2 * 1e-12
    steps = 2 if link.half else 1
    lengths = [SWEEP_GAP_S + SWEEP_CYCLES * link.cycle_s + 1.3 * front + steps * (coarse * 0.25e-9 + fine * 0.03e-9)
               for coarse, fine in codes]
    sweep, t_stop = strobe_sweep(link, codes, lengths, corner.vdd)
    deck = corner.deck("lane_dqs_table.sp", corner.dir / "strobe_table", link.params(t_stop=t_stop),
                       extra={"sweep.spice": sweep})
    found = corner.ngspice(deck)
    line_r, line_f = {}, {}
    for slot, code in enumerate(codes):
        rise = need(found, f"dr_{slot}", "strobe table") * 1e12
        fall = need(found, f"df_{slot}", "strobe table") * 1e12
        if not 0 < rise < 10000 or not 0 < fall < 10000:
            raise BenchError(f"strobe table: code {code} delay {rise:.1f} / {fall:.1f} ps, a pulse was lost")
        line_r[code], line_f[code] = rise, fall
    for line in (line_r, line_f):
        for fine in range(1, FINE_CODES - 1, 2):
            line[(0, fine)] = (line[(0, fine - 1)] + line[(0, fine + 1)]) / 2

    def summed(line, coarse, fine):
        base = line[(0, 0)]
        return sum(line[(w, 0)] - base for w in weights if coarse & w) + line[(0, fine)] - base

    def from_driver(front_edge, line):
        return {(coarse, fine): front_edge + summed(line, coarse, fine)
                for coarse in range(COARSE_CODES) for fine in range(FINE_CODES)}

    clk, clkb = from_driver(front_r, line_r), from_driver(front_f, line_f)
    table = {code: (clk[code] + clkb[code]) / 2 for code in clk}
    line = {code: (line_r[code] + line_f[code]) / 2 for code in line_r}
    top_c, top_f = COARSE_CODES - 1, FINE_CODES - 1
    summary = {"strobe_front_ps": front * 1e12, "strobe_duty_offset_ps": front_f - front_r,
               "strobe_front_spread_ps": spread,
               "dqs_coarse_step_ps": summed(line, 1, 0), "dqs_coarse_range_ps": line[(top_c, 0)] - line[(0, 0)],
               "dqs_fine_step_max_ps": max(line[(0, f + 1)] - line[(0, f)] for f in range(top_f)),
               "dqs_fine_range_ps": line[(0, top_f)] - line[(0, 0)],
               "dqs_sum_error_coarse_ps": summed(line, top_c, 0) - (line[(top_c, 0)] - line[(0, 0)]),
               "dqs_delay_span_ps": table[(top_c, top_f)] - table[(0, 0)]}
    return table, (clk, clkb), summary


# ----------------------------------------------------------------------------
# Model tables
# ----------------------------------------------------------------------------
def sampler_window(corner):
    """Setup and hold of a captured zero and a captured one, even flop."""
    deck = corner.deck("dq_sampler.sp", corner.dir / "sampler", {"full": 0})
    found = corner.ngspice(deck)
    return [(need(found, f"setup_ps_0{value}", "sampler"), need(found, f"hold_ps_0{value}", "sampler"))
            for value in (0, 1)]


def write_table(folder, name, corner, columns, rows):
    with open(folder / f"{name}.txt", "w") as out:
        out.write(f"# table {name} corner {corner} columns {' '.join(columns)}\n")
        for row in rows:
            out.write(" ".join(f"{value:.6f}" if isinstance(value, float) else str(value) for value in row) + "\n")


def read_columns(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path}: garbled waveform")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def pulse_tables(corner, link, folder):
    """Pulse responses at the victim's pad and difference, one bit of the
    swing on the victim and on each neighbour in turn, written from the
    driver's edge start at the simulator's fixed output step."""
    starts = [PULSE_START_S + k * PULSE_WINDOW_S for k in range(3)]
    params = link.params(edge_ps=EDGE_PS, t_v=starts[0], t_a=starts[1], t_b=starts[2],
                         t_stop=starts[2] + PULSE_WINDOW_S, tr_code=link.scan_code, tf_code=link.scan_code)
    deck = corner.deck("model_pulse.sp", corner.dir / "pulse", params)
    corner.ngspice(deck)
    wave = read_columns(corner.dir / "pulse" / "pulse.txt")
    time, pad, dly = wave["time"], wave["v(far_v)"], wave["v(x_rx.dly)"]
    step = time[1] - time[0]
    for name, start in zip(("pulse_victim", "pulse_neighbour_a", "pulse_neighbour_b"), starts):
        first = int(round((start - time[0]) / step))
        count = int(round(PULSE_WINDOW_S / step))
        if first + count > len(time):
            raise BenchError("pulse run ended early")
        rows = [(float(k * step * 1e12), pad[first + k] * 1e3, (pad[first + k] - dly[first + k]) * 1e3)
                for k in range(count)]
        write_table(folder, name, corner.name, ["time_ps", "pad_mv", "difference_mv"], rows)


def model_tables(corner, link, folder, trips, rx_delay, deskew, strobe_edges, sampler):
    """The corner's table set for the link model. The strobe table counts
    from the strobe's arrival at its pad, which the model takes as the data
    pulse's own arrival, so the driver-to-clk delays are moved by it."""
    folder.mkdir(parents=True, exist_ok=True)
    pulse_tables(corner, link, folder)
    rising, falling = trips
    write_table(folder, "trip", corner.name, ["code", "rise_mv", "fall_mv"],
                [(code, rising[code], falling[code]) for code in range(TRIP_CODES)])
    write_table(folder, "receiver_delay", corner.name, ["overdrive_mv", "rise_ps", "fall_ps"], rx_delay)
    write_table(folder, "deskew", corner.name, ["code", "rise_ps", "fall_ps"],
                [(code, rise, fall) for code, (rise, fall) in enumerate(deskew)])
    write_table(folder, "sampler", corner.name, ["data", "setup_ps", "hold_ps"],
                [(0, sampler[0][0], sampler[0][1]), (1, sampler[1][0], sampler[1][1])])
    clk, clkb = strobe_edges
    ramp_half = EDGE_PS / 0.6 / 2

    def strobe(arrival):
        write_table(folder, "strobe", corner.name, ["coarse", "fine", "clk_ps", "clkb_ps"],
                    [(coarse, fine, clk[(coarse, fine)] + ramp_half - arrival,
                      clkb[(coarse, fine)] + ramp_half - arrival)
                     for coarse in range(COARSE_CODES) for fine in range(FINE_CODES)])

    # The model reads the arrival from the pulse tables, with any strobe table.
    # It must sum the pulses at the bench's own unit interval: half-speed
    # pulses summed at the full rate make a step of twice the swing, whose
    # arrival lies 265 ps late at ss.
    strobe(0.0)
    channel = tool("link_model", "--tables", folder, "--corner", corner.name, "--ui-ps", link.ui_ps)
    arrival = need(channel, "arrival_ps", "link_model")
    swing_mv = need(channel, "swing_mv", "link_model")
    if abs(swing_mv - 1e3 * link.swing) > 0.1e3 * link.swing:
        raise BenchError(f"link_model: the pulse tables step to {swing_mv:.1f} mV, not {1e3 * link.swing:.0f} mV")
    strobe(arrival)
    return arrival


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
# Block measurements and codes
# ----------------------------------------------------------------------------
def measure(corner, link, out):
    """Block tables at the corner and the link model's tables."""
    vdd = corner.vdd

    # Trip tables
    progress("trip tables")
    rising, falling = trip_tables(corner)
    out.update(trip_top_r_mv=rising[-1], trip_top_f_mv=falling[-1],
               trip_step_max_mv=max(max(b - a for a, b in zip(rising, rising[1:])),
                                    max(b - a for a, b in zip(falling, falling[1:]))))

    # Difference signal and DQ path at the scan code. Where the receiver
    # misses a transition there, the logic's coarse scan goes on at half and
    # one and a half times the code, and so does the measurement.
    progress("difference signal and DQ path")
    scan = link.scan_code
    for code in (scan, scan // 2, scan + scan // 2):
        train, wave, folder = dq_path(corner, link, code=code)
        trips = f"{rising[code]},{falling[code]}"
        try:
            window = difference(link, train, wave, folder, "--trips-mv", trips, "--retrim-mv", trips,
                                "--out", "v(rx_out)", "--out-vth", vdd / 2)
            break
        except BenchError as error:
            if "misses the edge" not in str(error) or code == scan + scan // 2:
                raise
            progress(f"the receiver misses a transition at code {code}")
    out["dq_path_code"] = code
    out.update({name: need(window, name, "diff_window")
                for name in ("first_peak_r_mv", "first_peak_f_mv", "hold_r_mv", "hold_f_mv",
                             "rx_delay_r_ps", "rx_delay_f_ps")})

    # Receiver delay against overdrive, fitted on each side
    fit = [need(window, f"rx_delay_fit_{name}", "diff_window") for name in ("r_ps", "r_ps_per_ln", "f_ps", "f_ps_per_ln")]
    rx_delay = [(over, fit[0] + fit[1] * math.log(over), fit[2] + fit[3] * math.log(over))
                for over in RX_OVERDRIVE_MV]
    out.update(rx_delay_fit_r_ps_per_ln=fit[1], rx_delay_fit_f_ps_per_ln=fit[3])

    # Deskew and strobe delay tables
    progress("deskew and strobe tables")
    deskew_edges, out["deskew_sum_error_ps"] = deskew_table(corner)
    out["deskew_range_ps"] = sum(deskew_edges[-1]) / 2 - sum(deskew_edges[0]) / 2
    _, strobe_edges, summary = strobe_table(corner, link)
    out.update(summary)

    # Sampler and the model's table set
    progress("model tables")
    sampler = sampler_window(corner)
    tables = corner.dir / "tables"
    out["model_arrival_ps"] = model_tables(corner, link, tables, (rising, falling), rx_delay, deskew_edges,
                                           strobe_edges, sampler)
    return tables


# ----------------------------------------------------------------------------
# Training on the link model
# ----------------------------------------------------------------------------
def train_byte(corner, link, tables, out, latency=24, tag=""):
    """Byte training from reset by the Verilated logic on the link model, at a
    read latency and with the lanes skewed. Lane 0 has no skew, and its codes
    and alignment are the ones the transistor lane runs with."""
    progress(f"training at latency {latency}")
    status = subprocess.run([str(BIN.parent / "tb" / "byte_train"), "--tables", str(tables), "--corner", corner.name,
                             "--latency", str(latency), "--ui-ps", str(link.ui_ps),
                             "--skews", ",".join(str(skew) for skew in LANE_SKEWS_PS), "--report-lane", "0"],
                            capture_output=True, text=True)
    found = figures(status.stdout)
    (corner.dir / f"byte_train{tag}.log").write_text(status.stdout + status.stderr)
    out[f"train_done{tag}"] = found.get("train_done", 0)
    out[f"training_us{tag}"] = need(found, "training_us", "byte_train")
    if status.returncode != 0 or found.get("train_done") != 1:
        # A training that fails never delivers a trained byte, so its time is
        # the whole of byte_train's wait, not the moment the logic gave up.
        out[f"train_fail{tag}"] = 1
        out[f"training_us{tag}"] = TRAINING_WAIT_US
        print(f"lane: byte training failed at latency {latency}: {status.stderr.strip()}"
              f" (status {found.get('status')}, lanes {found.get('lane_fail')});"
              f" training_us{tag} is byte_train's whole wait", file=sys.stderr)
        return None
    out[f"margin_ui{tag}"] = need(found, "margin_ui", "byte_train")
    codes = {"tr_code": need(found, "tr_0", "byte_train"), "tf_code": need(found, "tf_0", "byte_train"),
             "dsk_code": need(found, "dsk_0", "byte_train"), "crs_code": need(found, "crs", "byte_train"),
             "fin_code": need(found, "fin", "byte_train"), "slip": need(found, "ui_slip", "byte_train")}
    return {key: int(value) for key, value in codes.items()}


def model_read(corner, link, tables, codes, out):
    """The model's own read of the lane's pattern at the trained codes."""
    model = tool("link_model", "--tables", tables, "--corner", corner.name, "--ui-ps", link.ui_ps,
                 "--bits", WORDS * 16, "--seed", LANE_SEEDS[0], "--seed-a", LANE_SEEDS[1], "--seed-b", LANE_SEEDS[2],
                 "--trip-rise", codes["tr_code"], "--trip-fall", codes["tf_code"], "--deskew", codes["dsk_code"],
                 "--coarse", codes["crs_code"], "--fine", codes["fin_code"], "--slip", codes["slip"])
    out.update(model_errors=need(model, "errors", "link_model"),
               model_eye_width_ui=need(model, "eye_width_ui", "link_model"),
               model_lane_margin_ui=need(model, "margin_ui", "link_model"),
               model_false_flip_ber=need(model, "false_flip_ber", "link_model"))
    out.update({key: value for key, value in codes.items()})


# ----------------------------------------------------------------------------
# Transistor lane
# ----------------------------------------------------------------------------
def run_lane(corner, link, codes, out, exit_s=None, pattern=None):
    """The whole lane on unseen neighbour seeds at the chosen codes. With
    exit_s, the lane starts idle (en low, bias off) and en rises exit_s
    before the static preamble begins, as the byte logic raises it L - 5
    cycles after the read request that the memory answers L cycles later."""
    vdd = corner.vdd
    progress("lane, coarse {crs_code} fine {fin_code} deskew {dsk_code} slip {slip}".format(**codes))
    words = IDLE_WORDS if exit_s is not None else WORDS
    start_ps = 1000 if exit_s is None else 1000 + exit_s * 1e12
    lane = frame(link, corner.dir / "lane_frame", LANE_SEEDS, words, start_ps=start_ps, pattern=pattern)
    # The gate edges sit off the frame's grid of unit intervals: an edge of
    # rst at the same instant as the frame's breakpoints once stopped ngspice
    # with a time step too small at ff
    t_open = lane["first_toggle_s"] - GATE_LEAD_CYCLES * link.cycle_s + GATE_OFFSET_S
    last_toggle = lane["first_toggle_s"] + (4 + words * 8 + 4) * link.cycle_s
    t_close = last_toggle + GATE_TRAIL_CYCLES * link.cycle_s + GATE_OFFSET_S
    t_en = 1e-9

    # Strobe edge j takes frame bit j + slip, even edges on clk and odd ones
    # on clkb, and the burst starts at frame bit 8
    first_edge = 8 - codes["slip"]
    params = link.params(t_open=t_open, t_close=t_close, t_stop=t_close + 1e-9, t_en=t_en,
                         en_start=0 if exit_s is not None else 1,
                         first_clk_rise=max(1, first_edge // 2 + 1), first_clkb_rise=max(1, (first_edge + 1) // 2),
                         **{key: value for key, value in codes.items() if key != "slip"})
    deck = corner.deck("lane.sp", corner.dir / "lane", params, keep=lane["files"])
    before = corner.cpu_s
    found = corner.ngspice(deck)
    out["cpu_lane_s"] = corner.cpu_s - before
    wave = corner.dir / "lane" / "lane.txt"

    burst_bits = [int(x) for x in (corner.dir / "lane" / "bits.txt").read_text().split()]
    check, first_word = compare_words(corner.dir / "lane", burst_bits, codes["slip"], vdd)
    burst_from = lane["burst_start_s"]
    burst_to = burst_from + len(burst_bits) * link.ui_ps * 1e-12
    out.update(errors=need(check, "errors", "word_check"), bits=need(check, "bits", "word_check"),
               words=need(check, "words", "word_check"), words_expected=2 * words + 1, first_word=first_word,
               gate_open_cycles_before_toggle=GATE_LEAD_CYCLES,
               gate_close_cycles_after_toggle=GATE_TRAIL_CYCLES)
    if exit_s is not None:
        taken = need(found, "t_first_clk" if first_edge % 2 == 0 else "t_first_clkb", "lane")
        out["first_bit_ns"] = (taken - t_en) * 1e9
        return wave, burst_from, burst_to, len(burst_bits)
    eye = tool("eye_width", "--wave", wave, "--signal", "x_lane.sd", "--ui-ps", link.ui_ps,
               "--vth", vdd / 2, "--from-s", burst_from, "--to-s", burst_to + 1e-9, "--clock", "clk,clkb")
    energy = tool("energy", "--wave", wave, "--supply", f"i(v_dq):{vdd}:1",
                  "--supply", f"i(v_dqs):{vdd}:0.125", "--from-s", burst_from,
                  "--to-s", burst_to, "--bits", len(burst_bits))
    width = need(eye, "eye_width_ui", "eye_width")
    out.update(eye_width_ui=width,
               sample_offset_ps=need(eye, "sample_offset_ps", "eye_width"),
               sample_offset_clk_ps=need(eye, "sample_offset_0_ps", "eye_width"),
               sample_offset_clkb_ps=need(eye, "sample_offset_1_ps", "eye_width"),
               sample_left_ps=need(eye, "sample_left_ps", "eye_width"),
               sample_right_ps=need(eye, "sample_right_ps", "eye_width"),
               energy_pj_per_bit=need(energy, "energy_pj_per_bit", "energy"))
    if pattern is None:
        out["eye_error_pct"] = 100 * abs(out["model_eye_width_ui"] - width) / width
    else:
        # the model reads PRBS only, so a stress run is compared with nothing
        # but its own bits, and times each sampling edge against its data
        distance = tool("sample_distance", "--wave", wave, "--signal", "x_lane.sd", "--vth", vdd / 2,
                        "--from-s", burst_from, "--to-s", burst_to + 1e-9, "--clock", "clk,clkb")
        out.update({name: need(distance, name, "sample_distance")
                    for name in ("to_last_crossing_ps", "to_next_crossing_ps")})
    return wave, burst_from, burst_to, len(burst_bits)


MODES = {
    "model": Link(),
    "lane": Link(),
    "rx200": Link(swing=0.2),
    "half": Link(ui_ps=1250.0, half=1),
    "idle": Link(),
    "stress": Link(),   # the lane's link, on the stress frame of prbs_frame
}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        raise BenchError("usage: lane.py {" + ",".join(MODES) + "}")
    mode = argv[1]
    link = MODES[mode]
    corner = Corner()
    out = {}
    try:
        tables = measure(corner, link, out)
        if mode == "model":
            train_byte(corner, link, tables, out, latency=8, tag="_latency8")
        codes = train_byte(corner, link, tables, out)
        if codes is None:
            # The model bench has printed its failing training time; the
            # others have no codes to run the lane with.
            if mode == "model":
                return 0
            raise BenchError("no trained codes for the lane")
        if mode == "stress":
            out.update(codes)
        else:
            model_read(corner, link, tables, codes, out)
        out["cpu_blocks_s"] = corner.cpu_s
        if mode != "model":
            run_lane(corner, link, codes, out, exit_s=IDLE_EXIT_S if mode == "idle" else None,
                     pattern="stress" if mode == "stress" else None)
    finally:
        out["cpu_s"] = corner.cpu_s
        report(out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except BenchError as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
