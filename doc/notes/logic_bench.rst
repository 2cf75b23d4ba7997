.. ============================================================================
.. logic_bench.rst : byte logic closed around the link model
.. ============================================================================

====================================
Logic bench (tb/link_harness)
====================================

The logic bench runs the Verilated abidqs_byte against eight lanes of the
link model, which stand in for the analog front end, the channel and the
memory. The harness advances both in time, clock edge by clock edge and
strobe pulse by strobe pulse, so that gate training, the read latency, the
divider start and every code change meet the same timing as on silicon.
Two programs use it. byte_train trains one byte from reset on the tables of
one corner and prints the codes and the model's figures at them.
logic_bench runs the 21 cases of section 3 and six more on bench-made
tables, and prints one line a case. On the lane bench's tables of tt, ss
and ff (tests/cases/tables) all 27 pass, and both logic faults of section 5
are caught.

1 Design
========

1.1 Memory and frame
--------------------

The memory samples read_req on the rising edge of clk after the one at which
the logic raises it. It starts the static preamble L cycles later, plus a
clock-to-output time of 1.5 ns, and drives the frame of the byte logic note
(section 1.2): 12 static strobe cycles, 4 toggling, a burst of 8 words of 16
bits, 4 toggling and 12 static. Word 0 is the marker 16'h11ED and the other
seven continue each lane's PRBS7 generator from read to read (seed 0x11 plus
13 times the lane). Data and strobe leave the driver together and reach
their pads after the channel's own arrival time. The toggling postamble is
handed to the model as one more byte of zeros, so that the model also
returns the samples of the postamble edges, which a late gate reads.

1.2 Strobe path
---------------

The strobe path is modelled as the byte logic sees it. The values below are
those of the harness. Delays of the strobe table are those of the corner.

======================== ========================================== ===========
Element                  Behaviour                                  Value
======================== ========================================== ===========
dqs_rx to the gate       fixed delay behind the strobe pad           230 ps
dqs_gate                 passes a whole pulse when gate_en is high   latched
                         at its rising edge                          while low
dqs_delay                strobe table at the codes held for the
                         burst, clk for even edges, clkb for odd
dqs_div                  first wclk rise at the fifth delayed        200 ps
                         rising edge after the gate opens, then      clk to wclk
                         every fourth, fall two edges later
dqs_div reset            gate close, delayed by the line, forces     line delay
                         wclk low and clears the count
Bias                     no pulse passes until en has been high      30 ns
======================== ========================================== ===========

Sample j of a burst is the model's sample at delayed strobe edge j. The byte
that wclk rise k loads holds the samples of the passed pulses 4k to 4k + 3,
so a gate that opens m pulses late shifts the byte stream by 2m bits, and
one that opens more than three pulses late delivers 16 bytes or fewer.

1.3 Lanes and codes
-------------------

Each read calls ``Byte::read`` once, one unit interval before its first
toggle reaches the pads, with the trip, deskew and strobe codes on the
logic's outputs at that instant and the bursts of all eight lanes, so that
lane i has lanes i - 1 and i + 1 as neighbours. The codes must then hold
until the last delayed edge of the burst plus 100 ps. A change inside that
span is counted in code_violations and fails the case. A pair of trip codes
that the model refuses (no hysteresis) reads as zeros. A case may stick one
lane low, hold the gate shut, give one lane tables of its own, add a strobe
offset at the pad, set the skew of each lane, or move the memory's timing
against the logic clock with the codes held.

1.4 Tables
----------

A case takes its corner's tables from ``tests/cases/tables/CORNER`` (and
``CORNER_half`` at half speed) when that folder holds a set, and otherwise
builds synthetic tables in the program, and its name then ends in
``_synthetic``. The skewed cases run only on a bench-made set. Before
training, the harness writes FINE_PER_COARSE and COARSE_WEIGHT1 to 3 with
the weights of the table's coarse bits in fine steps, to the nearest step.
It releases reset two cycles before its first write, because the logic's
register block leaves reset through a two-flop synchroniser.
The synthetic set starts from the model's test tables and takes the block
figures of the first lane, as listed below.

======================= ============================ ============ ============ ============
Table                   Source                       tt           ss           ff
======================= ============================ ============ ============ ============
Channel                 ringing channel of the model RC 217 ps    RC 289 ps    RC 163 ps
                        tests, 250 ps driver edge,
                        0.4 slow part, 12% crosstalk
Smallest first peak     scaled to the dq_rx trace    166 mV       171 mV       154 mV
                        figure
Hold excursion          result, lane 3 on PRBS7      43 to 47 mV  47 mV        41 mV
Trip tables             dq_rx sweep codes,           3.7 mV/code  4.4 mV/code  3.2 mV/code
                        interpolated
Receiver delay          161 ps + 15420 mV.ps / od    229 ps at    287 ps at    182 ps at
                        (tt), through the block and  226 mV       233 mV       211 mV
                        trace figures
Deskew                  dq_deskew mean step          279 + 6.70c  370 + 8.28c  220 + 5.67c
Strobe                  dqs_rx + dqs_delay c0 f0,    1142 ps,     1484 ps,     899 ps,
                        16 taps                      118/10.3 ps  155/13.5 ps  92/8.0 ps
Sampler                 dq_sampler, a captured zero  20.5/26.6 ps 24.3/37.9 ps 16.4/19.2 ps
                        at 0.67 and 0.70 of a one
======================= ============================ ============ ============ ============

The coarse step is that of a 16-tap line spanning 1.5 ns at ff, scaled by
the ss and tt ratios of the drawn line, because the drawn line has eight
taps. Half speed doubles the unit interval, the RC constant and both delay
steps. At the codes that byte_train finds at a latency of 24 with no lane
skew, the smallest eye at the sampler input is 0.752, 0.675 and 0.811 UI at
tt, ss and ff, against 0.763, 0.663 and 0.780 on the transistor lane.

1.5 What the harness leaves out
-------------------------------

The following are not modelled:

* a released strobe pair before a static preamble, which the harness treats
  as quiet, so a gate opened that early passes no false pulse
* the reset of dq_rx by rx_rst within a burst, since the model starts each
  burst with the comparator low
* setup and hold of q against wclk at the logic's inputs, and any timing
  inside dq_deser and dqs_div beyond the fixed divider delay
* bias settling other than the 30 ns wait, and supply noise
* drift within a burst (the drift case moves whole reads)

2 Programs
==========

``make -C rtl programs`` builds the programs below into build/tb/, and
``make -C rtl tables`` writes the synthetic tables to build/tb/tables.

=============== ==================================================================
Program         Function
=============== ==================================================================
byte_train      trains one byte from reset: ``--tables DIR --corner NAME``,
                ``--latency L`` (16), ``--skews a,...`` (8 values, ps),
                ``--swing-scale S`` (1), ``--ui-ps 625`` or 1250,
                ``--report-lane K``
logic_bench     the cases of section 3, ``--tables DIR`` as the parent of the
                corner folders, ``--bench-tables DIR`` (the same as
                ``--tables`` by default) for the skewed cases
write_tables    writes the synthetic tables of ``--corner`` to ``--out``
=============== ==================================================================

byte_train prints train_done, train_fail, training_us, training_cycles,
latency_found, crs, fin, and for each lane k tr_k, tf_k, dsk_k, slip_k,
eye_width_ui_k, margin_ui_k and errors_k, then margin_ui and cpu_s. The
model's figures come from a PRBS7 read at the trained codes. errors_k is
``burst_errors`` at the lane's ui_slip, which is 8 - slip_k - 2m for a gate
that opened m pulses late (m = 0 after training). With ``--report-lane K``
it also prints ui_slip, ui_slip_from_delay and ui_slip_errors. The second
is floor((strobe offset + strobe delay - d) / UI), with d the mean delay of
the lane's edges from their pad transitions to the sampler input. It exits
with 1 when training fails or the alignment checks disagree, and with 2 when
the tables are refused, after printing what it has.

``make -C rtl logic`` runs the Icarus reset test and logic_bench and prints
reset_unknowns, failures and trim_fail_reported. A failed case is reported
as a figure, so the target stops only when a program cannot run.

3 Cases
=======

Every case runs at tt, latency 16 and lane skews of -10, 2 and 14 ps in
turn unless stated. A case that trains also checks that no code changed
inside a burst. "Reads" means mission reads whose eight words on every lane
must equal the words sent, each delivered the same number of cycles after
its request. "Alignment" means that the model at the trained codes reads
every lane without error at the trained ui_slip and that the strobe delay
gives the same ui_slip. The cases are listed below.

============================ ================================ ===================================================
Case                         Conditions                       Checks
============================ ================================ ===================================================
nominal_tt, _ss, _ff         corner tables                    trained, latency found 16, alignment, 4 reads
latency_8, latency_24        L = 8, 24                        as nominal, latency found equal to L
ringing_beyond_trim_range    lane 2 on tables with five       fails at step 4 with the trim flag, lane 2 in
                             times the crosstalk or more      LANE_FAIL and TRIM_FAIL
lane_stuck_low               lane 3 reads zeros               fails at step 4 with the trim flag, lane 3 in
                                                              LANE_FAIL and TRIM_FAIL
gate_held_shut               no pulse passes                  fails at step 2 with the gate flag
known_eye_edge               nominal                          latest left and right edges of the fine scan, as
                                                              the deskew searches show them, within one fine
                                                              step of the edges in the same reads
scan_above_second_eye        strobe 625 ps late at its pad    every lane trained on the earliest ui_slip at
                                                              which all lanes show a complete coarse eye,
                                                              alignment, 4 reads
skew_50ps_across_eye_edge    odd lanes 50 ps late, strobe     one ui_slip on all lanes, alignment, 4 reads
                             offset where tap 0 passes the
                             even lanes only
lane_150ps_early             lane 5 at -150 ps                lane 5's eye centre within 20 ps of the others'
                                                              mean at the trained codes, one ui_slip,
                                                              alignment, 4 reads
gate_drift_1250ps            memory timing moved by +1.25 and gate opens 5 to 9 strobe cycles ahead of the
                             -1.25 ns with codes held         first toggle, inside the static preamble after
                                                              each drift, 3 reads at each drift
unequal_windows              falling trip DAC at 1.35 times   each trip the same distance below the top of its
                             the rising step                  window, from the narrower window, with the
                                                              windows taken from the trim reads
ss_200mv                     ss, swing scale 0.5              trained, alignment, 2 reads, scan codes 16, then
                                                              8, then 24 as each fails
half_speed_and_back          half-speed tables, MODE written  trains at half speed and back at full rate, with
                             to 1 then 0                      alignment and 2 reads after each
idle_exit                    L = 8 and 24                     en low and gate closed in idle, en rises L - 5
                                                              cycles after the exit read, codes held, the exit
                                                              read delivers its 8 words
common_taps_skew_150ps_tt,   CORNER tables, lane skews of 0   some lane's longest run of passing taps leaves out
_ss, _ff                     to 150 ps drawn with a fixed     the byte's longest common run in the logic's own
                             seed until the model's scan      scan, the trim reads' strobe codes and deskew codes
                             splits a lane's longest run      equal to the rule applied to that scan, trained,
                             from the common run              alignment, 4 reads
ff_edge_in_fallback_band     ff, lane 4 moved in 2 ps steps   lane 4 passes at (c, 15) and fails at (c + 1, 0)
                             until its left edge lies         at its trained trips, the eye scan's sample reads
                             between the delays of (c, 15)    rise in line delay, trained, alignment, 4 reads
                             and (c + 1, 0) for a boundary
                             where the line falls back
============================ ================================ ===================================================

The model is linear, so a bit and its complement see the same excursions
and the hold excursions of the two sides are equal in millivolts.
unequal_windows therefore gives the falling side a steeper DAC, which makes
its window narrower in codes by 7.6 codes on average, the way a larger
falling excursion would. It rebuilds each window from the trim reads by the
rule of the byte logic note (section 1.6): every code is read twice, the
lower edge counts codes that passed in both reads and the upper edge codes
that passed in either. ringing_beyond_trim_range scales the neighbours'
pulses by five, or by more where that is needed for both neighbours' peaks
to exceed the victim's by 15% (7.3 on the lane bench's tt tables).

The common-taps cases hold the rule of the coarse scan, which a lane-by-lane
fold of the scan would break: each lane's run is the one around the common
tap, not the lane's own longest run. The rule is applied in the bench to the
pass maps of the logic's last scan (the longest common run's middle tap,
each lane's run around it clipped to the shortest run's length plus one
tap, the strobe on the latest lane centre through the tap weights, and the
others' deskew in sixteenths of a code a fine step). The seed draws up to 40
skew sets, with one lane at 0 and one at 150 ps. The fall-back case checks
the order in which the eye scan reads the line, since a scan in raw code
order would read lane 4's edge as pass, fail, fail, pass.

The skewed cases below take their tables from ``--bench-tables DIR`` and
run only where ``DIR/CORNER`` holds a bench-made set. They are printed as
not run otherwise, which is not a failure. The lane skews are 0, 40, -30,
150, 20, -60, 90 and 10 ps.

============================ ================================ ===================================================
Case                         Conditions                       Checks
============================ ================================ ===================================================
skewed_CORNER_latency_8,     tables of CORNER (tt, ss, ff),   trained, latency found, no code change inside a
skewed_CORNER_latency_24     L = 8 and 24                     burst, alignment, 4 reads, training within 40 us
                                                              at L = 24, margin_ui above 0 on every lane
============================ ================================ ===================================================

4 Results
=========

4.1 Logic bench
---------------

``make -C rtl logic`` (the logic bench of signoff) ran the cases with the
tables of tests/cases/tables, which the lane bench made from the schematics
at tt, ss and ff, and with the synthetic half-speed set. The results are
below.

============================================ ======= ==================================================
Case                                         Result  Figures
============================================ ======= ==================================================
nominal_tt, nominal_ss, nominal_ff           pass
latency_8, latency_24                        pass    3,279 and 3,277 cycles, 32.77 us at L = 24
ringing_beyond_trim_range                    pass    trim failure reported
lane_stuck_low                               pass    trim failure reported
gate_held_shut                               pass
known_eye_edge                               pass    left 47 and right 80 fine positions, equal to the
                                                     edges in the reads
scan_above_second_eye                        pass    ui_slip 3, the earliest complete set
skew_50ps_across_eye_edge                    pass    offset 555 ps, ui_slip 3 on all lanes
lane_150ps_early                             pass    lane 5's eye centre 5.1 ps from the others'
gate_drift_1250ps                            pass    gate 5.61 strobe cycles ahead, 6.61 and 4.61
                                                     after the drifts
unequal_windows                              pass    falling window narrower on all 8 lanes, by 9.0
                                                     codes on average
ss_200mv                                     pass    scan codes 16 and 8
half_speed_and_back_synthetic                pass    79.96 us at half speed
idle_exit                                    pass
common_taps_skew_150ps_tt                    pass    skews 0, 7, 16, 150, 14, 118, 83, 96 ps (first
                                                     set), 2 lanes off the common run, trim strobe
                                                     (2, 2) as the rule gives
common_taps_skew_150ps_ss                    pass    same skews, 8 lanes off the common run, trim
                                                     strobe (0, 0) as the rule gives
common_taps_skew_150ps_ff                    pass    skews 86, 0, 91, 13, 150, 124, 0, 14 ps (second
                                                     set), 6 lanes off the common run, trim strobe
                                                     (9, 9) as the rule gives
ff_edge_in_fallback_band                     pass    lane 4 at 2 ps, its edge between (5, 15) and
                                                     (6, 0), which lie 55.2 ps apart
skewed_tt_latency_8, _24                     pass    35.67 and 35.65 us, margin_ui 0.398 and 0.399,
                                                     smallest eye 0.689 UI
skewed_ss_latency_8, _24                     pass    35.79 and 35.77 us, margin_ui 0.287, smallest
                                                     eye 0.599 UI
skewed_ff_latency_8, _24                     pass    36.99 and 36.25 us, margin_ui 0.510 and 0.497,
                                                     smallest eye 0.794 and 0.781 UI
============================================ ======= ==================================================

The bench printed failures = 0, trim_fail_reported = 2 and 27 passed, 0
failed, in 12 CPU seconds; the Icarus reset test printed reset_unknowns =
0. The logic before its analyses were folded (byte logic note, design
change 18) gave the same codes in the common-taps and fall-back cases, run
with this bench in a folder of its own. With FINE_PER_COARSE lost at reset
(design change 10), the ff common-taps case failed: the logic read at
(9, 8) where the rule with the table's weights gives (9, 9), because the
logic used the reset weight of 12 fine steps.

4.2 byte_train on the lane bench's tables
-----------------------------------------

byte_train gave the figures below with ``--skews 0,40,-30,150,20,-60,90,10
--report-lane 0`` on the same tables. Every run printed train_done = 1,
latency_found equal to L, code_violations = 0, slip 6 and errors 0 on every
lane, and ui_slip 2, equal to ui_slip_from_delay.

======================== ============ ============ ============ ============ ============ ============
Figure                   tt, L = 24   tt, L = 8    ss, L = 24   ss, L = 8    ff, L = 24   ff, L = 8
======================== ============ ============ ============ ============ ============ ============
training_us              35.65        35.67        35.77        35.79        36.25        36.99
crs, fin                 6, 10        6, 10        3, 5         3, 5         10, 5        10, 7
margin_ui                0.399        0.398        0.287        0.287        0.497        0.510
smallest eye (UI)        0.689        0.689        0.599        0.599        0.781        0.794
======================== ============ ============ ============ ============ ============ ============

The codes of each lane at a latency of 24 are listed below as tr/tf/dsk,
with the lane's eye width at the sampler input and its margin in UI.
Lanes 2 and 5, the earliest, reach deskew code 31 at tt and ff, because
the skews span 210 ps, more than the 150 ps that deskew is built for.

====== =================== =================== ===================
Lane   tt                  ss                  ff
====== =================== =================== ===================
0      15/19/24 .840 .551  17/15/18 .675 .353  19/20/26 .907 .630
1      16/20/17 .764 .486  14/16/13 .707 .394  20/19/21 .842 .579
2      15/17/31 .755 .466  12/16/25 .627 .335  21/19/31 .846 .575
3      17/18/1 .722 .432   13/16/4 .599 .291   20/20/4 .823 .550
4      14/17/22 .763 .472  18/17/14 .600 .287  21/19/23 .839 .555
5      16/18/31 .751 .463  13/16/26 .643 .344  22/19/31 .833 .569
6      19/20/6 .689 .399   14/16/7 .603 .295   24/20/6 .781 .497
7      16/17/22 .772 .482  17/15/17 .659 .336  20/19/24 .876 .610
====== =================== =================== ===================

The margins are the model's estimate at 1e-12 with 10 ps rms of jitter and
5 mV rms of noise, with the hold windows of the model note (design change
6 there), which count a false flip only where it reaches the sampler before
the last sample of its run. The ss and ff figures differ from those of the
runs before design change 10, which trained with the reset weight of
coarse bit 0.

5 Logic faults
==============

``tests/faults/logic_trim_wider_window.patch`` is a deliberate test bug for
``patch -p1``. It makes the trim search (abidqs_trim_search.sv) take its
distance below the window tops from the wider window instead of the
narrower one, and changes the comment above the rule to say so. Applied to
a copy of the tree, the logic bench printed failures = 5 against 0 on the
unchanged tree: unequal_windows (the narrower side's trips 26 codes below
its top where the narrower window gives 18) and the four skewed cases at tt
and ss with no margin at 1e-12. signoff runs it as a [[fault]] on
logic_bench.

``tests/faults/logic_trim_fail_from_edges.patch`` judges a trim side failed
by its window's edges (highest passing code below the lowest) instead of by
its reads. A side whose every code fails leaves both edges at 0, which
looks like a window of one code, so no trim failure is reported. Applied to
a copy, the bench printed trim_fail_reported = 0 (ringing_beyond_trim_range
and lane_stuck_low failed at the eye scan, status 0x5082, without the trim
flag) and failures = 2. signoff runs it as a [[fault]] on
logic_calibration_failure.

6 Cost
======

A byte training costs 0.5 to 0.75 CPU seconds at full rate on the lane
bench's tables, of which the model takes most. logic_bench runs all 27
cases in 12 CPU seconds. ``python3 bench/logic.py`` took 59 CPU seconds
after a change of rtl/, nearly all of it the Verilator build of the
library.

7 Not run
=========

The tables are those of tests/cases/tables, made by the lane bench from the
schematics; the lane bench of a CI run makes its own and does not rewrite
these. No half-speed set was made by the lane bench, so half speed ran on
synthetic tables only. The released strobe pair
of R2 is not modelled, so a gate opened before the static preamble would go
unnoticed. The idle case runs at latencies of 8 and 24 at tt only. The
transistor lane runs with lane 0's codes (lane note).

8 Design changes
================

The changes below were made after the first runs.

1. At ss the eye scan failed on lane 7, which passed at every coarse tap.
   The ringing channel of the model tests gave eyes of 0.9 UI, and closures
   narrower than the 155 ps coarse step fell between taps. The synthetic
   channel now adds a 250 ps driver edge, a slow part and 12% crosstalk, and
   the receiver delay rises as the overdrive falls, which brings the eyes
   near those of the transistor lane.
2. At ff the deskew step failed on lane 6. The lane that sets the latest
   left edge passes there only on some patterns, and the deskew search read
   that lane with no deskew at exactly that edge. The logic now searches two
   fine steps inside both edges (byte logic note, design change 6).
3. ss_200mv first also retrained with a scan code of 32 and expected a retry
   at 16 to pass. At 200 mV code 16 leaves about 13 mV of overdrive on the
   smallest first peak, the receiver's delay spread closes every tap, so the
   retries at 16 and 48 both failed, as the rule says. The case now checks
   the order 16, 8, 24 from the default code.
4. The first check of lane_150ps_early added the skew with the wrong sign and
   reported lane 5 284 ps away. The check now subtracts it.
5. On the lane bench's tt tables training failed at the strobe eye scan
   (byte logic note, design changes 7 to 12, which also cover trim and the
   fine scale of the line). The harness was checked against the hardware on
   the way, and its strobe path and sampling were right, so only the logic
   changed. The harness now writes the weights of the table's coarse bits
   (``LinkHarness::write_line``) in place of one FINE_PER_COARSE count, and
   known_eye_edge counts positions with those weights.
6. After the trim change lane_150ps_early reported lane 5 34 ps from the
   others, from the deskew codes and the pad skews. Lane 5's trips are now
   two to three codes higher than the others', and the synthetic receiver's
   delay depends on the overdrive, so the codes no longer show where the
   lane lands. The check now compares the model's eye centres at the
   trained codes, and lane 5's lies 1.3 ps from the others' mean.
7. unequal_windows rebuilt the windows from one read a code. It now pairs
   the reads and applies the rule of the two reads of the byte logic note.
8. On the lane bench's tables ringing_beyond_trim_range trained, because
   five times their crosstalk (2 x 79 mV) stays below the victim's 201 mV
   first peak. The scale now rises until both neighbours' peaks exceed the
   victim's by 15% (7.3 at tt), and stays 5 on the synthetic tables.
9. half_speed_and_back on the lane bench's tt tables failed at word
   alignment, with the synthetic half-speed set read through the weights of
   the bench-made full-rate set, whose line differs. The case now writes each
   set's weights before it changes the mode. With the half-speed stride of
   the byte logic note (design change 12) the case also passes without
   those writes, so the failure may have come from the stride alone.
10. The first logic-bench run of the common-taps cases failed at ff: the
    trim reads sat one fine step before the rule's position. The harness
    wrote FINE_PER_COARSE in the first cycle after reset release, while the
    logic's reset synchroniser still held the register block, so the write
    was lost, and every run of logic_bench and byte_train until then used
    the reset weight of 12 fine steps for coarse bit 0 (the tables give 12,
    13 and 11 at tt, ss and ff). ``release_reset`` now runs two cycles
    before it returns. At half speed, byte_train's first write is also the
    weight of coarse bit 0, of the half-speed line, and was lost the same
    way, so half-speed codes from byte_train before this change used the
    full-rate reset weight.
11. byte_train wrote the line of half-speed tables as if they were
    full-rate ones, so DESKEW_PER_FINE held the half-speed ratio, which the
    logic doubles again at half speed: twice the ratio of the line. It now
    passes the half flag, as half_speed_and_back does. On the synthetic
    half-speed tables with the lane bench's skews at a latency of 24, lane
    0's deskew code went from 29 to 22 at tt and from 31 to 22 at ss, and
    stayed 31 at ff. Half-speed figures of byte_train taken before this
    change used the doubled ratio.
