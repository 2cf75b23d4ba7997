.. ============================================================================
.. lane.rst : lane, model and corner benches, and problems met
.. ============================================================================

==========================================
Lane, model and corner benches (lane.py)
==========================================

One script, ``bench/lane.py``, serves five signoff command benches. Each run
measures the blocks at its corner, writes the link model's tables from those
measurements, trains a byte on the model with the Verilated byte logic, and
then runs one transistor lane (one DQ path and the strobe path of
``spice/dq_lane.spice``) with the codes and the
alignment that the logic found for its lane 0. The benches differ in rate,
swing and start state, as listed below.

================ ======================================== ============ ==========
Bench            Transistor run                           Corners      Rows
================ ======================================== ============ ==========
model            none, blocks and training only           tt, ss, ff   training_time, timing_margin
lane             16 words of PRBS7 at 400 mV, 1.6 Gb/s    tt, ss, ff   lane_*, eye_width, energy, model_agreement
rx200            16 words of PRBS7 at 200 mV              ss           prbs_200mv, bits_200mv
half             16 words at 0.8 Gb/s in half-speed mode  ss           prbs_half, bits_half
idle             idle, exit, preamble and 2 words         tt, ss, ff   idle_exit, idle_errors
================ ======================================== ============ ==========

1 Block measurements
====================

Every deck loads its block as the lane does, so that the tables describe the
lane and not a lighter bench. The steps are listed below. The CPU seconds of
the DQ path, the deskew table and the strobe decks come from one tt run of
each deck on the present tree, taken in turn with the former deck on a host
shared with three other runs (section 4); the others are older figures.

======================== ===================== ==================================================
Step                     Deck                  Result
======================== ===================== ==================================================
Trip tables              ``dq_rx_trip.sp``     all 64 codes of each side, DC, about 18 s
DQ path                  ``lane_rx.sp``        toggling preamble and training burst (8 words,
                                               seeds 0x5A, 0x13, 0x6C) through pads and the
                                               coupled trace into dq_rx at the scan code,
                                               dq_deskew and a clocked dq_sampler: first peaks,
                                               hold excursions, and the receiver delay against
                                               overdrive, 144 s
Deskew table             ``dq_deskew.sp``      rising and falling delay of codes 0, 1, 2, 4, 8,
                                               16 and 31, the energy run left out, 19 s
Strobe front             ``lane_strobe.sp``    memory driver to clk and clkb at code 0, through
                                               the strobe trace, dqs_rx and dqs_gate, with the
                                               lane's own sampler, deserialiser and divider on
                                               clk, mean of 4 strobe cycles, 82 s
Strobe code sweep        ``lane_dqs_table.sp`` dqs_delay alone behind dqs_gate: the even fine
                                               codes, fine 15 and each coarse bit in one
                                               transient, codes changed in static gaps, 28 s
Sampler window           ``dq_sampler.sp``     setup and hold of a captured zero and one,
                                               even flop only, about 25 s
Pulse responses          ``model_pulse.sp``    one bit on the victim and on each neighbour, pad
                                               and RC node at a 2 ps step, about 9 s
======================== ===================== ==================================================

The receiver delay is taken from each edge of the DQ path run, from the
difference crossing its trip to the mid-supply crossing of dq_rx out, and
fitted on each side as a + b ln(overdrive), the law of a regenerating
comparator. The DQ path run starts at the toggling preamble with dq_rx leaving
reset 0.5 ns in, as the trim bench's run does, and stops two unit intervals
after the last bit. DQ is low through every static part of the frame, so the
static parts add nothing but simulated time.

The coarse sections of dqs_delay are binary-weighted and follow one another,
so each coarse bit is measured alone and the table sums their steps. Coarse
15 is measured as a check, and the sum differs from it by less than 0.3 ps at
every corner. The fine loads are not additive in the same way (the sum of
the four fine bits misses fine 15 by 7.2 and 8.3 ps on the two edges at tt),
so the fine codes are interpolated instead: the even codes and fine 15 are
measured, and an odd code lies midway between its neighbours. The deskew
loads add to within 2 ps, and the deskew table is the sum of its five bits,
each measured alone, with code 31 measured as a check
(``deskew_sum_error_ps``).

The tables keep the resolution that the logic and the model need, as the
full sweeps of the former decks show. Each table was rebuilt from the full
sweep of the same run, and the table below gives the largest difference from
the measured value over all codes.

==================== ================= ========== ========== ====================
Table                Rule              tt (full)  ss (half)  Step of one code
==================== ================= ========== ========== ====================
Deskew               sum of five bits  1.1 ps     1.8 ps     5 to 8 ps
Fine strobe delay    odd codes midway  0.5 ps     1.3 ps     12 ps, 30 ps at half
==================== ================= ========== ========== ====================

Both differences are below a fifth of a step and below the 1.3 ps that the
simulator's 5 ps step moves a delay (architecture, section 9). The logic
chooses the deskew code by pass and fail in whole codes and the strobe
position in whole fine steps, so an error of a fifth of a step can move a
choice by one code at most, where the pass region ends within it. The eight
front edges that the former run averaged differed by 0.21 ps at tt and
0.24 ps at ss in half-speed mode, so four cycles give the same mean. The
trip tables, the sampler window and the pulse responses were left as they
were. The trip deck already stops each sweep at the fold, the window search
stops at 0.7 ps, and the victim's difference still moves 6 mV 12 ns after
its bit at tt, so the pulse windows cannot be shortened.

2 Training and the transistor run
=================================

``build/tb/byte_train`` trains eight lanes of the model (skews 0, 40, -30,
150, 20, -60, 90 and 10 ps) at a read latency of 24 and reports the codes
and the alignment of lane 0. The model bench also trains at a latency of 8.
The transistor lane then runs the read frame of the architecture: 12 static
strobe cycles, 4 toggling, the burst, 4 toggling and 12 static, with the
gate opened 6 strobe cycles before the first toggle and closed 6 after the
last, and dq_rx held in reset while it is closed. The neighbour seeds of the
transistor run (0x7F, 0x29, 0x44) are not those of the training frame. Bits
are compared by ``word_check`` at the one alignment that training gave, and
the eye at the sampler input, the sampling offset of clk and clkb from the
eye's centre, and the energy of the burst are measured on the same run. The
model reads the same pattern at the same codes, and ``eye_error_pct`` is
the difference of the two eye widths against the transistor one.

The idle bench starts with en low, so dq_rx and dqs_rx draw no bias, the
gate is closed and dqs_div is held in reset. en rises 50 ns (5 logic cycles)
before the static preamble starts, as the logic raises it L - 5 cycles after
the read request that the memory answers L cycles later. The analog sequence
after the rise of en is therefore the same at every read latency, and one
run a corner serves both latencies; the logic bench checks the timing of en
at latencies 8 and 24. ``first_bit_ns`` runs from the rise of en to the
strobe edge that samples the burst's first bit.

3 Stress frame
==============

The stress run is the lane run of section 2 with the stress block of
``prbs_frame --pattern stress`` as the data of the victim and both
neighbours, 16 words long (abidqs measurement and stimulus programs,
section 4). The block holds isolated bits after runs of 15, a victim held
while both neighbours toggle in phase, neighbours switching against every
victim edge (opposite and aligned), and 1010. Block measurements and
training are those of the lane bench, on the PRBS training frames, so the
stress block is only the transistor run's data and the codes are the lane
bench's. The model does not read the stress block, so the run has no
eye_error_pct. ``sample_distance`` adds the smallest time from a rising
edge of clk or clkb back to the last crossing of the sampler input
(``to_last_crossing_ps``) and on to the next one
(``to_next_crossing_ps``), over the unfolded waveform.

The run is ``make stress CORNER=ss`` (or ff), which calls ``signoff sim
bench/stress.toml stress``. That configuration includes the corners of
the specification and has the cells and dq_rx's layout key of
signoff/abidqs.toml, so the extraction is simulated as in the lane bench,
and it lies outside signoff/ because CI runs every bench there. The results
are listed below. They come from the extracted dq_rx and the schematics of
the other blocks, ss from ``make stress CORNER=ss`` at commit e8d8813 and
ff from ``make stress CORNER=ff`` at commit 55c72b2, which differ only in
the run folder. Offsets are negative when the strobe samples early of the
eye's centre.

===================================== ============== ==============
Figure                                ss             ff
===================================== ============== ==============
Codes: coarse, fine, deskew           3, 4, 16       10, 2, 24
Codes: trip rise, trip fall, slip     16, 20, 2      25, 13, 2
Errors, bits compared                 0 of 262       0 of 262
Eye at the sampler input (UI)         0.705          0.754
Sampling offset, clk / clkb (ps)      -2.9 / -8.3    -17.8 / -11.6
Edge to last crossing, least (ps)     213.1          221.0
Edge to next crossing, least (ps)     223.3          247.2
CPU, blocks and lane (min)            8.4 + 21.3     10.0 + 27.6
===================================== ============== ==============

Both corners read the stress block without error. The eyes are within
0.003 UI of the PRBS7 lane in the CI run of commit 859c42b (0.707 and
0.751 UI), and the least distances lie within 4 ps of the folded eye's
margins of the same runs (212.0 and 223.2 ps at ss, 217.5 and 246.9 ps at
ff). On PRBS7 at the same codes the strobe sampled 0 to 5 ps late at ss
and 0 to 6 ps early at ff, so the stress block's eye centre lies 8 to
12 ps later. Which part of the block moves it was not measured. One run a
corner proves no error rate, and tt was not run.

The stress mode leaves the other modes as they were. ``signoff sim
signoff/abidqs.toml lane --corner ss`` at commit e8017df gave the figures of
that CI run (0 errors in 262 bits, eye 0.707 UI, clk and clkb 5 and 0 ps
late, 2.27 pJ/bit, eye_error_pct 0.5) at the codes of the stress run.

4 CPU time
==========

The benches of this script are the bulk of the CPU budget of the
architecture (section 9, 200 CPU minutes for all benches and faults). Each
bench prints ``cpu_s``, and ``cpu_blocks_s`` for the block measurements and
training ahead of any transistor lane. The transistor frames are not
shortened. Their static preamble is the frame's 12 strobe cycles, 1 ns lies
before it, and each run stops 6 cycles and 1 ns after the last toggle, where
the gate closes. The idle bench's 50 ns from the rise of en to the static
preamble stays as well: in the idle run at tt the supply current of the DQ
path was still 16 % from its final value 30 ns after the rise of en and
2.6 % at 40 ns, so a shorter lead would change the exit that the idle_exit
row judges. The savings therefore come from the block measurements of
section 1, which every one of the eleven bench runs repeats at its corner.

The four changed decks were run in turn with the decks of commit cfad132, on
the same host and in the same 15 minutes, at tt and full rate (cpu_s of each
deck). The sweep's figures are those of its step less the front run that
the step holds. The table below gives the result.

================== ========== ========== ==========
Deck               Former     Present    Saved
================== ========== ========== ==========
DQ path            197.7 s    144.1 s    53.6 s
Deskew table       80.5 s     19.2 s     61.3 s
Strobe front       129.1 s    81.5 s     47.6 s
Strobe code sweep  40.5 s     28.1 s     12.4 s
Sum                447.8 s    272.9 s    174.9 s
================== ========== ========== ==========

The host of these runs was shared with three other sets of runs and was
about 1.6 times slower than the CI host: the idle bench at tt took 18.6 CPU
minutes here against 11.5 in the CI run of commit 859c42b, with the same
tree. CPU seconds here also move with the load. The transistor part of the
idle bench at tt, which no change touched, took 632.8 s and 473.1 s in two
runs 30 minutes apart. Scaled by the ratio of the block measurements (288 s
of the model bench at tt in the CI run against 484 s here), the saving is
about 104 CPU seconds a full-rate bench run at tt, and about 17 CPU minutes
over the ten full-rate runs of a CI run, plus the half bench. This sum is an
estimate from the paired deck runs, not a CI figure.

The bench runs are listed below, in CPU minutes (cpu_s / 60). The first
column is the clean-clone CI run of commit 859c42b, the same tree as
cfad132 for every bench here. The other columns are ``signoff sim
signoff/abidqs.toml BENCH --corner C`` on the host above, on commit cfad132
(before) and on commit d24125d (after), on 21 December 2026 between 01:25
and 03:33; "blocks" is ``cpu_blocks_s`` of the same run.

======== ====== ======== ====================== ====================== =========================
Bench    Corner CI run   Before, this host      After, this host       Rows of the after run
======== ====== ======== ====================== ====================== =========================
lane     tt     18.9                            cpu_s not kept         all met, 0 of 262, 0.765 UI
lane     ss     19.7                            31.3, blocks 6.7       all met, 0 of 262, 0.707 UI
lane     ff     20.1                            32.6, blocks 8.1       all met, 0 of 262, 0.751 UI
model    tt     4.8                             7.9, blocks 7.9        met, 35.25 us, 0.512 UI
model    ss     4.6                             7.3, blocks 7.3        met, 36.33 us, 0.433 UI
model    ff     5.2                             7.7, blocks 7.7        met, 35.85 us, 0.542 UI
rx200    ss     16.8                            26.9, blocks 6.1       met, 0 of 262
half     ss     31.5     blocks about 14,       50.8, blocks 10.6      met, 0 of 262
                         run stopped in its
                         transistor part
idle     tt     11.5     18.6, blocks 8.1       14.7, blocks 6.8       met, 71.2 ns, 0 of 38
idle     ss     11.2                            15.5, blocks 6.4       met, 71.4 ns, 0 of 38
idle     ff     11.9                            16.2, blocks 7.1       met, 71.1 ns, 0 of 38
======== ====== ======== ====================== ====================== =========================

The lane bench at tt printed its rows, but its full printout was lost to a
later run in the same folder, so only its wall time of 30.0 minutes is
known. The before run of the half bench was stopped after its block
measurements to free its place for the after run, and its block time is the
wall time between its folder's files. Only idle at tt has a before and an
after run on this host, and its 3.9 CPU minutes of difference hold 1.3 of
the blocks and 2.7 of the unchanged transistor part, which shows how far
the load moves a figure. The training time and the timing margin of the
model bench are printed by every bench at latency 24. At every corner they
are the CI run's training times and margins to within 0.001 UI.

5 Problems met
==============

1. ngspice 45 has no file form of the PWL source, so the frame is written as
   subcircuits in ``frame.spice`` and the decks place them.
2. A deck with a ``.control`` block ran its transient twice in batch mode,
   once for ``run`` and once more at the end. Each control block now ends in
   ``quit``.
3. The first waveform files held a subnormal value and a repeated time
   point, and the readers refused both. Both are read now.
4. The first lane turned the bit slip into an alignment with the wrong sign
   and printed 128 errors in 256 bits at every corner. Strobe edge j samples
   frame bit j + slip, and the comparison now starts there.
5. The first lane cost about 80 CPU minutes a corner: 1,740 instances, 980 of
   them in dqs_delay, and 28 minutes of block measurements, 21 of them nine
   runs of the whole strobe path. The lane now has 801 instances (dqs_delay
   248, dq_deser 187), the strobe table comes from one sweep of dqs_delay
   alone plus one run of the whole path at code 0, and the deskew deck skips
   its energy run here. A lane corner now takes about 18 CPU minutes, 5 of
   them block measurements.
6. The first lane sampled 41 to 48 ps late of the eye's centre. The eye
   centre was counted from the start of the driver's ramp and the strobe
   delay from its middle, so every strobe code was chosen half a ramp (67 ps)
   late. The bench's own code choice, with that corrected and with the
   comparator's longer delay at the higher trips added, sampled within
   +10, +10 and -4 ps of the centre at tt, ss and ff. Codes now come from
   training on the model, whose tables count every delay from the start of
   the ramp.
7. The first strobe code sweep changed the codes 1 ns after each burst, while
   pulses of the previous code were still inside the line, and the last
   measure of the sweep fell after the end of the run at ss. Each slot now
   lasts until its last pulse has left the line by a bound on the slowest
   corner's delays.
8. With one receiver delay for each side, the model's eye at the sampler
   input was 0.88, 0.87 and 0.94 UI against 0.75, 0.68 and 0.83 UI on the
   transistors (18, 28 and 13 % apart), because the comparator's delay
   spreads by about 80 ps between strong and weak edges. A fit of delay
   against 1/overdrive overshot (24 % apart at ss, 0.52 UI). The logarithmic
   law gave 5, 16 and 0.2 % on the same runs.
9. At 200 mV the scan code of 400 mV left about 11 mV of overdrive on the
   weakest edges at ss and the comparator missed them. The scan code of the
   block measurements now follows the swing (code 8 at 200 mV), as the
   logic's retry at an eighth of the range does.
10. The trip deck's fine search misses its window on a mismatch sample with a
    large offset and repeats that code with a full sweep. ngspice reports
    the missed measure as an error, which voided the run; those measures are
    now named as expected failures of that deck alone.
11. The idle run at ff stopped with a time step too small at the gate's
    opening, on the reset branch, whose edge fell on the frame's grid of
    unit intervals. The gate's edges now sit 37 ps off that grid, which
    moves them by 3% of a strobe cycle.
12. At half speed the lane sampled 177 to 192 ps late of the eye's centre
    (half bench at ss, 0 errors, eye 0.89 UI), against -10 to +5 ps at full
    rate. The model, read at the same codes (coarse 5, fine 6, deskew 26),
    placed its sampling instant 59 ps early of the centre, so model and
    transistors disagreed by about 240 ps at half speed. The cause was the
    arrival that moves the strobe table to the model's time origin. The
    bench read it from the link model without the bench's unit interval,
    so the half-speed pulse responses were summed every 625 ps into a step
    of twice the swing (803 mV), whose arrival came out at 550.8 ps instead
    of 286.2 ps. Every strobe delay of the half-speed table was therefore
    265 ps short, and training chose a strobe that much later. The bench
    now passes its unit interval, and it stops where the summed step is
    more than a tenth away from the swing. A fault of the training harness
    was found on the way, which changed no code of lane 0 once the strobe
    table was right. byte_train wrote
    the deskew-per-fine register from the half-speed tables without
    halving it, so the logic, which doubles the register at half speed,
    used twice the half-speed ratio of deskew codes to fine steps. The
    harness now writes the full-rate value, as the logic bench does. The
    attempts are listed below (half bench at ss, offsets from the eye's
    centre, late positive).

    ============================================= ============ ==========================
    Attempt                                       Codes        Sampling offset
    ============================================= ============ ==========================
    Former tree, transistor run                   c5 f6 d26    +177 / +192 ps (clk / clkb)
    Former tree, model read                       c5 f6 d26    -59 ps
    Deskew register halved, tables unchanged      c5 f6 d21    -18 ps, model
    Strobe table at the true arrival              c4 f9 d20    -11 ps, model
    Both, transistor run on commit d24125d        c4 f9 d20    -22.9 / -29.3 ps, eye
                                                               0.890 UI, 0 of 262 bits
    ============================================= ============ ==========================

    The model rows are reads of the former half run's own tables by
    byte_train and link_model, with the table or the harness changed, and
    not transistor runs. Adding the change of strobe and deskew delay of the
    last codes to the former transistor offset predicted -27 ps before the
    run. The present lane samples 23 to 29 ps early, within 30 ps of the
    centre, with 526 ps and 579 ps left to the eye's edges. The model places
    the same codes 11 ps early, so 12 to 18 ps of difference between model
    and transistors remain at half speed, in the direction of the 9 ps at
    full rate and tt (model 1 ps early, lane 10 ps early).
13. With the trip-DAC fault (bits 4 and 5 of the rising DAC swapped), code
    16 switched sixteen units, the comparator missed a transition of the DQ
    path at ss, and the bench stopped without a figure. The DQ path is now
    taken at half and then one and a half times the scan code when the
    receiver misses a transition at the scan code, as the logic's coarse
    scan retries, and the bench prints the code it used (dq_path_code, 16
    on the unchanged tree). A training that fails prints the whole wait of
    byte_train, 400 us, as its time. With the fault applied to a copy the
    model bench then gave 400 us at ss (DQ path at code 8, training failed)
    and 38.01 us at ff, and 400 us at tt in the CI run before.
14. The byte logic's harnesses wrote FINE_PER_COARSE in the first cycle
    after reset release, while the logic's reset synchroniser still held
    the register block, so every training before commit 89e760e ran with
    the reset weight of 12 fine steps instead of the table's (13 at ss, 11
    at ff). With the write kept, lane 0's codes changed at ss (fine 4 to 3,
    deskew 16 to 19) and ff (fine 2 to 3, deskew 24 to 25), and in the CI
    run of commit 3f5ceec the ss lane sampled 35.6 ps (clk) and 41.0 ps
    (clkb) early of its eye's centre, against 5.3 ps late and 0.1 ps early
    before, with the same 0.707 UI eye and 0 errors in 262 bits. rx200
    sampled 34.0 and 44.6 ps early. At ff and a read latency of 8 the
    model's timing margin of the trained byte was 0 UI, against 0.542 UI at
    a latency of 24. The cause of either figure has not been traced yet.
