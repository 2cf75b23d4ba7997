.. ============================================================================
.. model.rst : bit-by-bit link model of the read path
.. ============================================================================

=====================
Link model (model/)
=====================

The link model simulates each DQ lane of the byte bit by bit at one corner,
from tables that block benches write from ngspice runs at that corner. It
builds the pad and difference waveforms of a lane from pulse responses, runs
the hysteretic comparator, the receiver delay, dq_deskew, the strobe delay,
the sampler window and dq_deser, and returns the 8-bit words that dq_deser
delivers. A read of 128 bits on all eight lanes costs 0.20 to 0.36 ms of CPU,
so the 40 us of link time of a byte training costs well under one CPU second.
It is C++17 built with g++ ``-std=c++17 -O2`` and uses only the standard
library.

1 Design
========

1.1 Read frame
--------------

A read is counted in unit intervals from the first edge of the toggling
preamble. Strobe edge j leaves the memory driver together with frame bit j,
so edges 0 to 7 carry the toggling preamble (DQ low), the burst starts at
edge 8, and eight postamble bits (DQ low) follow it. The static parts of the
frame hold every line low and are not simulated. dq_rx is held in reset
until the frame starts, so the comparator output starts low.

Even strobe edges are rising edges of DQS_t and clock qe through clk, odd
edges are its falling edges and clock qo through clkb. Word w holds the
samples of edges 8w to 8w + 7 with the earliest in bit 0. A burst of B bits
therefore yields 1 + B/8 words, the preamble word first. The postamble word
is not delivered, because the strobe stops before the word clock that would
load it.

1.2 Pad and difference waveforms
--------------------------------

The pad voltage and the difference signal (pad minus the RC node) of a lane
are sums of shifted pulse responses, as in "Modeling and Analysis of
High-Speed Links" (slides "Inter-symbol Interference (ISI)" and
"Crosstalk"). For victim bits b, neighbour bits a and c and unit interval T::

   v(t) = sum over n of b[n] p(t - nT) + a[n] x_a(t - nT) + c[n] x_b(t - nT)

where p is the victim's own pulse response and x_a, x_b are the responses at
the victim to one bit on each neighbour. The neighbours switch with edges
aligned to the victim's. Levels are 0 and the swing, so a pulse is the
response to one bit of the nominal swing. The swing scale setting multiplies
every pulse, for example 0.5 for a 200 mV read with tables taken at 400 mV.

The tables are resampled onto a model grid of N points a unit interval, with
N a multiple of 8 near T / 4 ps (160 points and 3.91 ps at full rate). Each
pulse is cut into chunks of four unit intervals, and for each chunk the sum
of the pulse over every 4-bit pattern is stored, so one slot of the waveform
costs two row additions per signal for a pulse of eight unit intervals. A
pulse may last at most 64 unit intervals.

The arrival time of a lane is the instant at which the step response
(the pulse summed over all earlier bits) crosses half of its settled
value. The strobe rides an equal trace from a driver aligned with the data,
so strobe edge j reaches its pad at jT plus this arrival time.

1.3 Receiver
------------

The comparator output rises when the difference exceeds the rising trip and
falls when it goes below minus the falling trip. Both trips come from the
trip table at the lane's codes, and a pair of codes whose trips sum to zero
or less is refused. The crossing time is interpolated between grid points.
The first peak after each crossing, refined through a parabola on three
grid points, gives the overdrive (peak minus trip), and the receiver delay
table gives that edge's delay against overdrive, clamped at the ends of the
table. A table of one row is a fixed delay a side.

1.4 Deskew, strobe and sampler
------------------------------

An edge of the data at the sampler input lies at::

   crossing + lane skew + receiver delay (overdrive) + deskew delay (code)

with the rising or the falling entry of each table. An edge that lands at or
before the edge ahead of it removes both, as a pulse shorter than the delay
skew dies in the inverter chain. Sample j is taken at::

   jT + arrival + strobe offset + strobe delay (coarse, fine)

with the clk column for even j and the clkb column for odd j, so the table
holds the duty-cycle error. The sampled value is the data level at that
instant. When an edge lies inside the window, from the setup time before the
sample to the hold time after it (the sampler table's row for that value),
the bit is marked undefined and delivered as the complement of that value,
so it is always wrong against the bit that an ideal sampler would take
there.

1.5 Byte
--------

A byte holds eight lanes with their own skews and trip and deskew codes,
one strobe setting (coarse, fine and offset) and one copy of the tables. The
neighbours of lane i are lanes i - 1 and i + 1, and two extra sequences
stand beside lanes 0 and 7 (quiet when empty). A skew shifts the whole lane,
its crosstalk included.

2 Interface
===========

The calls that a harness needs are listed below. Errors in the tables throw
TableError, and codes out of range throw std::out_of_range.

============================================== ==================================================
Call                                           Function
============================================== ==================================================
``load_tables(folder, corner)``                reads and checks the eight table files
``Byte(tables, setup)``                        eight lanes, with ``ui_ps`` (625), ``swing_scale``
                                               (1), ``step_ps`` (4) and ``skew_ps`` a lane
``Byte::set_codes(lane, {tr, tf, dsk})``       trip and deskew codes of one lane
``Byte::set_strobe({crs, fin})``               strobe delay codes of the byte
``Byte::set_strobe_offset(ps)``                moves the strobe at its pad later than edge
                                               alignment
``Byte::read(bursts, below, above)``           ``LaneRead`` a lane: words, undefined masks and
                                               count
``Byte::analyse(bursts, below, above, noise)`` ``LaneFigures`` a lane (section 4)
``Lane::read``, ``Lane::analyse``              the same for one lane, with both neighbour
                                               sequences given
``burst_errors(read, burst, slip)``            errors of sample j against burst bit j + slip - 8
============================================== ==================================================

A burst must hold whole 8-bit words, and a neighbour sequence must be empty
or as long as the burst. The read does not model the gate, the read latency
or dqs_div start-up, so a harness places the delivered words in time itself.

3 Table files
=============

Each table is one plain text file in a folder of the corner's tables. The
first line names the table, the corner and the columns with their units::

   # table trip corner tt columns code rise_mv fall_mv

Every further line holds one row of numbers separated by spaces, as many as
there are columns, and ends in a line feed. Blank lines are skipped.
Numbers are read as C decimals with an optional exponent and must be finite.
The loader checks the table name, the corner and the column names exactly.

The eight files are listed below. Times are in ps and voltages in mV.

====================== ====================================== ============================== ==================================================
File                   Columns                                Rows                           Contents
====================== ====================================== ============================== ==================================================
pulse_victim.txt       time_ps pad_mv difference_mv           from time 0 at a fixed step    pad and difference for one bit of the swing on the
                                                              until the ringing has died     victim, neighbours low
pulse_neighbour_a.txt  time_ps pad_mv difference_mv           the victim's step              the victim's pad and difference for one bit on
                                                                                             neighbour a, victim and neighbour b low
pulse_neighbour_b.txt  time_ps pad_mv difference_mv           the victim's step              the same for neighbour b
trip.txt               code rise_mv fall_mv                   64, codes 0 to 63              rising trip, and falling trip as a magnitude
receiver_delay.txt     overdrive_mv rise_ps fall_ps           1 or more, overdrive rising    delay from the difference crossing its trip to the
                                                                                             mid-supply crossing of dq_rx out
deskew.txt             code rise_ps fall_ps                   32, codes 0 to 31              dq_deskew delay from in to out, by output edge
strobe.txt             coarse fine clk_ps clkb_ps             256, coarse 0 to 15, each      delay from the strobe pads' differential crossing
                                                              with fine 0 to 15              to the rise of clk (DQS_t rising) and of clkb
                                                                                             (DQS_t falling)
sampler.txt            data setup_ps hold_ps                  2, data 0 then 1               dq_sampler setup and hold for a captured value
====================== ====================================== ============================== ==================================================

Time 0 of a pulse table is the nominal start of the bit at the memory
driver, the instant at which the strobe's driver starts the matching edge.
The step must be the same in all three pulse tables and within a part in a
thousand from row to row. The bench therefore writes the waveform at a fixed
step (1 or 2 ps), for example with ngspice's ``linearize``, rather than the
simulator's own time points.

A table is refused, with its path and line in the message and a non-zero
exit of ``link_model``, for any of the following:

* a missing file, or a file with no rows after the header
* a header that does not read as above, or another table name, corner or
  column list
* a row with more or fewer numbers than columns, or a field that is not a
  finite number
* a last line without a line feed, which is how a file cut inside its last
  number shows
* a pulse time axis that does not start at 0, does not increase, or changes
  its step (a missing or extra row), or neighbour pulses on another step
* a wrong count of rows in a coded table, or a code out of its place
  (trip, deskew, strobe, sampler)
* a receiver overdrive that does not increase, or a sampler window (setup
  plus hold) below zero

4 Figures and margin
====================

``Lane::analyse`` runs the burst until every pulse has settled and reports
the figures below. All times of the method are those of the model grid, and
the pattern is the burst with its neighbours as given.

============================================== ===============================================
Figure                                         Definition
============================================== ===============================================
eye_width_ui                                   widest gap between the phases of the edges at
                                               the sampler input, folded into one unit interval
                                               (the rule of the eye_width program, abidqs
                                               measurement and stimulus programs, section 5)
eye_centre_offset_ps                           eye centre less the phase of the even samples
missed_transitions                             sent transitions with no crossing of their own
                                               direction within half a unit interval, plus
                                               crossings with no transition
first_peak_rise_mv, first_peak_fall_mv         smallest extreme of the difference in the
                                               edge's direction, from half a unit interval
                                               before each transition to one after it
hold_excursion_rise_mv, hold_excursion_fall_mv largest excursion of the difference toward the
                                               opposite trip while the line holds, up to the
                                               end of the hold window (item 2 below)
false_flips                                    expected false flips of the comparator in the
                                               burst
false_flip_ber                                 error rate that those flips cause
ber_at_strobe                                  estimated error rate at the placed strobe
margin_ui                                      width of the strobe range whose error rate
                                               stays at or below 1e-12, early plus late
margin_early_ps, margin_late_ps                how far the strobe may move each way within
                                               that range
============================================== ===============================================

The margin is an estimate with 10 ps rms of jitter and 5 mV rms of noise by
default. Noise makes errors in two ways, and both are counted.

1. Edges moved into the sampling window. The deterministic edge times of the
   pattern carry its ISI and crosstalk. Each edge gets a Gaussian spread of
   sigma = sqrt(sigma_j^2 + (sigma_v / s)^2), where s is the slope of the
   difference at its trip crossing, which turns voltage noise at the
   comparator into timing noise ("Modeling and Analysis of High-Speed
   Links", slides "Effect of Timing Noise" and "Voltage Noise From
   Jitter"). For a strobe moved by x, an edge before sample j fails it with
   probability Q((t_j + x - setup - t_edge) / sigma) and an edge after it
   with Q((t_edge - t_j - x - hold) / sigma). The three nearest edges on
   each side are summed, capped at 1, and averaged over the burst's samples.
2. False flips of the comparator (design review, R11). A hold window runs
   from a transition to the last instant at which a flip still reaches the
   sampler before the last sample of the run. A flip driven by noise has an
   overdrive of about sigma_v, so the receiver answers it after its delay
   at that overdrive (972 ps at 5 mV at tt, against 375 ps at 100 mV), and
   a later flip only moves the closing edge, whose level it already has.
   A run whose closing transition is missed ends a quarter unit interval
   before it. Each hold window is
   cut into unit intervals, and each is one trial whose largest excursion e
   toward the opposite trip V flips the comparator with probability
   Q((V - e) / sigma_v). A flip holds to the end of the run of equal bits,
   so each trial adds its probability times the bits left in the run. That
   sum divided by the burst's bits is false_flip_ber, which is added to the
   rate of the first kind at every strobe position.

The error rate against strobe position is the BER contour at the sampler
(slides "BER Contours" and "Voltage Margins [mV] at BER=10^-12"). The
search steps 1 ps at a time from the placed strobe, up to one unit interval
each way, and bisects the failing step 20 times. The margin is 0 when the
placed strobe already fails, and the eye and the margin are both 0 when a
transition is missed. The estimate assumes the following:

* jitter is the total random jitter between a data edge and its strobe
  edge, Gaussian and independent from edge to edge
* noise is referred to the comparator input, Gaussian, and independent
  from one unit interval to the next, and it leaves the receiver delay
  unchanged
* ISI and crosstalk are those of the pattern simulated, taken as they are
  and not as Gaussian, because their distribution is bounded
* the tails of the Gaussian hold down to 1e-12, which the slides warn is
  optimistic for real distributions far from the mean

5 What the model leaves out
===========================

The following are not represented:

* nonlinearity of the pad's ESD diodes and of the driver, so superposition
  holds only as far as the channel with its ends is linear
* the strobe's own channel, crosstalk and receiver noise beyond its table
  delay and the random jitter of the margin estimate
* the gate, the read latency and dqs_div start-up (the frame starts at the
  first toggling edge), and the internal timing of dq_deser, which its own
  bench covers
* a sampler window that depends on the slew of d, and metastability beyond
  the window
* comparator behaviour other than delay against overdrive, such as a
  minimum pulse width longer than the delay skew
* dq_rx's answer to the pad's edges above its DC trip. The model's
  comparator flips only where the difference crosses the DC trip, so its
  trim windows end near the codes whose DC trip reaches the first peak,
  and move with the offset. The drawn receiver reads rising codes up to
  63 and falling codes up to 42 to 55 at tt, where the DC trips are
  201 to 260 mV and 185 to 246 mV on the 20 mismatch samples, against
  first peaks of 160 and 166 mV (dq_rx note, section 5). The lane runs
  the codes that the logic trained on the model, 22 and 14 at tt, which
  lie inside the receiver's windows.
* skew of the neighbours against the victim, since a lane's skew shifts its
  crosstalk with it
* supply noise and drift within a read

Half speed needs its own table set at a unit interval of 1250 ps.

6 Programs
==========

``make -C model`` builds three programs into build/model/. ``make -C model
test`` runs the tests and ``make -C model benchmark`` the CPU benchmark.

link_model loads a folder of tables and prints the channel's figures
(arrival_ps, swing_mv, span_ui, step_ps). When trip codes are given, it also
runs one PRBS7 read of one lane and prints the figures of section 4 with the
errors at the best bit slip from -2 to 6 (or at ``--slip``). Its options are
``--tables``, ``--corner``, ``--ui-ps`` (625), ``--step-ps`` (4),
``--swing-scale`` (1), ``--bits`` (128), ``--seed`` (0x7f), ``--seed-a``
(0x35), ``--seed-b`` (0x4b), ``--trip-rise``, ``--trip-fall``, ``--deskew``
(0), ``--coarse`` (0), ``--fine`` (0), ``--skew-ps`` (0),
``--strobe-offset-ps`` (0), ``--slip``, ``--jitter-ps`` (10) and
``--noise-mv`` (5). It prints ``name = number`` lines and exits with 1 and a
message on stderr when a table is refused.

7 Tests
=======

The tests run from ``make -C model test`` on tables built in the test from
analytic responses, so every answer below is known by hand. The run prints
one line a check and ends with ``N passed, M failed``. It took 0.6 CPU
seconds.

=============================== ===================================================================
Group                           Known answers and refusals
=============================== ===================================================================
Superposition                   pad equal to the hand sum of victim and two unequal neighbour
                                pulses within 0.05 mV, arrival of a single-pole step at
                                delay + 100 ln 2 ps, settled swing, swing scale of 0.5
First peaks                     single pole equal to the RC constant peaks at 400 / e = 147.2 mV,
                                a pole of half of it at exactly 200 mV, both signs; a falling edge
                                one UI after a rising one gives the smallest peak with the short
                                bit first and last
Comparator                      flips on a 1 mV/ps ramp at exactly 37.25 and 62.5 mV with the
                                trips in both orders, peaks and slope, hysteresis through a dip
                                to -49 mV at a 50 mV trip; trips from the table on a ramp pulse
                                at -50 ln(1 - V / 200) ps in both orders; trips above the first
                                peak miss every transition and close the eye; codes refused
Eye width                       ramp pulse with trips of 60 and 100 mV, receiver delays of 100 and
                                140 ps and unequal deskew sides: 0.904 UI, the first edge at its
                                hand time with a lane skew of 37 ps; receiver delay read at the
                                overdrive of a smooth 200 mV peak
Deskew and strobe               every edge moved by its own side's tabled difference between two
                                codes; clk and clkb at their tabled delays; a strobe 627 ps later
                                reads every bit at slip 1 and not at slip 0
Sampler and dq_deser            a sample 0.5 ps outside the unequal setup and hold of each
                                captured value is clean and 0.5 ps inside is undefined and
                                inverted; words 0x00, 0x01, 0x0b, 0x80, 0xc6 with the earliest bit
                                in bit 0; a burst of 12 bits refused
Margin                          alternating pattern with equal paths: margin of
                                (625 - 60 - 2 x 7.0345 sigma) / 625 UI for sigma = 10 ps and for
                                sigma = sqrt(10^2 + (5 / 2)^2) ps, early minus late equal to hold
                                minus setup
False flips                     three crosstalk bumps of 40 mV against a 50 mV trip give 3 Q(2)
                                flips and a rate of Q(2) (59 + 44 + 23) / 64, for a high and a low
                                victim; bumps away from the trip give none; the larger of 30 and
                                38 mV excursions in both orders; the flips close the margin; lane
                                3 of a byte takes lane 2 as neighbour a; a bump 1.44 UI before a
                                rising transition counts when the receiver answers a 5 mV
                                overdrive in 100 ps and not when it takes 1300 ps, and one at bit
                                10 counts in both (2 Q(2) and Q(2) flips)
Byte                            ringing channel, skews up to 150 ps and deskew: 8 x 128 bits read
                                without error at one alignment, eyes above 0.5 UI and a margin on
                                every lane; without deskew the eye centres follow the skews
                                within 10 ps
Table files                     valid set loads and reads; 21 broken sets refused with the
                                expected message (section 3), and a corner asked for that the
                                files do not hold
=============================== ===================================================================

The ringing channel of the byte group is a damped second-order response
with a 670 ps period and 7% crosstalk, close to the interposer trace in
shape but not taken from it. The tolerances allow for resampling to the
model grid, which cuts a 40 mV bump by up to 0.01 mV.

8 Results
=========

The CPU time of the model was measured by ``make -C model benchmark`` on the
ringing channel with pulses of 5 ns at a 1 ps table step, eight lanes with
skews up to 150 ps, and PRBS7 bursts of 128 bits. A byte read is the
fastest of five batches of 400 reads, and the lane figures are the mean of
10 calls. The ranges cover 18 runs on the default grid and 6 on the 2 ps
grid, on an 8-core machine that other jobs loaded to a load average of 4.5
to 7.3.

===================================== ============= =============
Figure                                Grid 3.91 ps  Grid 2.00 ps
===================================== ============= =============
Byte read, 8 lanes x 128 bits (ms)    0.20 to 0.36  0.33 to 0.60
Training, 500 byte reads (CPU s)      0.10 to 0.18  0.17 to 0.30
Lane figures with margin search (ms)  0.15 to 0.24  0.27 to 0.42
===================================== ============= =============

The training line counts 40 us of link time at 1.6 Gb/s as 500 reads of
128 bits. It leaves out the Verilated byte logic, which is not wrapped
around the model yet. No table of any corner has been written from ngspice
yet, so the model has not been run on the blocks and has not been compared
with the transistor lane. No figure of this note is a corner figure.

9 Design changes
================

1. The first byte read took about 1.8 ms. g++ at -O2 did not vectorise the
   slot sums, because its cost model refuses a loop whose count is not known
   to fill whole vectors, and a fixed inner loop of eight did not help. The
   sums now use GCC's vector extension. With 32-byte vectors the compiler
   split every sum through the stack (0.6 ms), so 16-byte vectors are used,
   which the x86-64 baseline executes directly.
2. The comparator's sample-by-sample search then took 30% of a read. Blocks
   of eight samples whose largest (or smallest) value stays inside the trip
   are now skipped with vector compares. A first version with the state test
   inside the block loop was slower than the plain search and was dropped.
3. A 2 ps model grid cost 0.33 ms or more a read. The default grid is now
   near 4 ps, which moves no known-answer result by more than 0.06 ps, and
   ``step_ps`` keeps the finer grid available.
4. First peaks and hold excursions were read from the largest grid point,
   which read the 40 mV bump of the false-flip test 0.007 mV low and moved
   its rate by 2e-4. The peak is now refined through a parabola on three
   points. A sharp
   corner still reads low (171.3 mV for the 172.9 mV corner of the ramp test
   pulse), so the overdrive test uses a smooth single-pole pulse.
5. A pulse table with two rows swapped was reported as a change of step
   rather than as a time axis that steps back. The loader now checks the
   order over the whole table before the step.
6. Every hold window ended a quarter unit interval before the next
   transition, so a flip just before the closing edge counted as an error
   of one bit. On the lane bench's tt tables with lanes skewed by 0 to
   150 ps, byte_train's read of lane 4 at trips 13 and 16 found no error at
   a rising trip of 8 mV, while the estimate gave a hold excursion of
   26.7 mV, a false-flip rate of 1.9e-7 and no margin. Its largest
   excursions lay in the last unit interval of their runs, where a flip
   with a few millivolts of overdrive takes 600 ps more than the closing
   edge and reaches the sampler after the run's last sample. The window now
   ends where such a flip still lands before that sample (item 2 of
   section 4), with a test of both cases. Lane 4's margin at those trips is
   0.477 UI.
