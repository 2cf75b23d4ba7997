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
``spice/dq_lane.spice``, 801 kit device instances) with the codes and the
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
lane and not a lighter bench. The steps are listed below with the CPU time of
the tt lane run of the final tree.

======================== ===================== ==================================================
Step                     Deck                  Result
======================== ===================== ==================================================
Trip tables              ``dq_rx_trip.sp``     all 64 codes of each side, DC, about 18 s
DQ path                  ``lane_rx.sp``        training frame (8 words, seeds 0x5A, 0x13, 0x6C)
                                               through pads and the coupled trace into dq_rx at
                                               the scan code, dq_deskew and a clocked
                                               dq_sampler: first peaks, hold excursions, and the
                                               receiver delay against overdrive, about 45 s
Deskew table             ``dq_deskew.sp``      rising and falling delay of all 32 codes, the
                                               energy run left out, about 15 s
Strobe front             ``lane_strobe.sp``    memory driver to clk and clkb at code 0, through
                                               the strobe trace, dqs_rx and dqs_gate, with the
                                               lane's own sampler, deserialiser and divider on
                                               clk, mean of 8 strobe cycles, 30 to 60 s
Strobe code sweep        ``lane_dqs_table.sp`` dqs_delay alone behind dqs_gate: every fine code
                                               and each coarse bit in one transient, codes
                                               changed in static gaps, about 35 s
Sampler window           ``dq_sampler.sp``     setup and hold of a captured zero and one,
                                               even flop only, about 25 s
Pulse responses          ``model_pulse.sp``    one bit on the victim and on each neighbour, pad
                                               and RC node at a 2 ps step, about 9 s
======================== ===================== ==================================================

The receiver delay is taken from each edge of the DQ path run, from the
difference crossing its trip to the mid-supply crossing of dq_rx out, and
fitted on each side as a + b ln(overdrive), the law of a regenerating
comparator. The coarse sections of dqs_delay are binary-weighted and follow
one another, so each coarse bit is measured alone and the table sums their
steps. Coarse 15 is measured as a check, and the sum differs from it by less
than 0.3 ps at every corner.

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

4 Problems met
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
12. At half speed the lane samples about 230 ps late of the eye's centre
    (ss, eye 0.90 UI of 1250 ps, so about 330 ps remain to the eye's
    edge). The training on the half-speed tables places the strobe there;
    the cause is not found yet.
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
