.. ============================================================================
.. datasheet.rst : abidqs read path, first lane
.. ============================================================================

==============================
abidqs read path datasheet
==============================

1 Description
=============

abidqs receives one byte of a stacked-DRAM read bus, eight DQ and one
differential strobe, over an unterminated interposer trace on a SKY130 base
die. Each DQ pad is compared with a copy of itself delayed by a res_high_po
and cap_mim_m3_1 network. The difference peaks at every transition and decays
between them, and a continuous-time comparator with two separately trimmed
trip points flips on the first peak and holds through ringing, crosstalk and
runs of equal bits. A per-bit deskew cell, a pair of sense-amplifier
flip-flops clocked on both strobe edges and a 1:8 deserialiser follow. The
strobe path has a differential receiver, a glitch-free gate, a coarse and fine
delay line and a divide-by-four word clock.

This issue of the datasheet covers the first lane: one DQ path and the strobe
path as schematics. Every figure names its deck, its corner and its view. The
byte logic, the link model and the drawn receiver are not built yet.

2 Operating conditions
======================

The conditions below apply to every figure.

.. list-table:: Operating conditions
   :header-rows: 1

   * - Quantity
     - Value
   * - Data rate, unit interval
     - 1.6 Gb/s, 625 ps (half speed 0.8 Gb/s, not yet simulated)
   * - Strobe
     - 800 MHz differential, edge-aligned with DQ at the memory
   * - Pad swing
     - 0 to 0.4 V nominal, unterminated
   * - Supply
     - 1.8 V +/- 5%
   * - Corners
     - tt 1.80 V 27 C; ss 1.71 V 105 C, res and cap high; ff 1.89 V 0 C,
       res and cap low
   * - Bias
     - 20 uA drawn out of each ibias pin by the bench

3 Lane pins
===========

The lane top ``dq_lane`` has the pins below. Codes and modes are static
logic levels from the byte logic.

.. list-table:: Pins of dq_lane
   :header-rows: 1
   :widths: 25 10 65

   * - Pin
     - Dir.
     - Function
   * - dq
     - in
     - DQ pad
   * - dqs_t, dqs_c
     - in
     - strobe pads
   * - ibias_dq, ibias_dqs
     - in
     - 20 uA bias of dq_rx and dqs_rx
   * - en
     - in
     - high for operation, low cuts the receiver bias (idle)
   * - rst
     - in
     - high holds the dq_rx output low while the gate is closed
   * - half
     - in
     - high doubles the RC time constant and the strobe delay steps
   * - tr0 to tr5, tf0 to tf5
     - in
     - rising and falling trip codes
   * - d0 to d4
     - in
     - deskew code
   * - gate_en
     - in
     - strobe gate, latched while the strobe is low
   * - div_rst
     - in
     - holds dqs_div in reset while the gate is closed
   * - c0 to c2, f0 to f3
     - in
     - coarse and fine strobe delay codes
   * - q0 to q7
     - out
     - deserialised byte, q0 earliest
   * - wclk
     - out
     - word clock, 200 MHz, first rise at the fifth strobe edge
   * - clk, clkb
     - out
     - delayed strobe to the other seven lanes
   * - vdd_dq, vdd_dqs, vss
     - supply
     - DQ path, strobe path, ground

4 Lane results
==============

The lane figures below come from the clean-clone CI run of the lane bench at
each corner, schematic view, with 16 words of PRBS7 (256 burst bits) through
the channel and both neighbours switching. One such run proves no error
rate. The error counts are those of word_check on the run's waveforms at the
corrected alignment (the run itself printed 128 errors, because of the bench
fault described in the lane note).

.. list-table:: Lane, bench lane
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - bit errors, bits compared
     - 0 of 263
     - 0 of 263
     - 0 of 263
     - 0, at least 254
   * - words per burst (preamble word and 32 burst words)
     - 33
     - 33
     - 33
     - 33
   * - eye width at the sampler data input (UI)
     - 0.763
     - 0.663
     - 0.780
     - 0.55 at ss
   * - energy, DQ and one eighth of the strobe path (pJ/bit)
     - 1.86
     - 1.78
     - 2.10
     - 7 at tt
   * - eye width at the sampler input on the training frame (UI)
     - 0.795
     - 0.692
     - 0.816
     -
   * - DQ path, driver to sampler input at deskew code 0 (ps)
     - 701
     - 838
     - 600
     -

5 Block results
===============

The tables below hold the block figures from each block's own deck, at the
schematic level. The budgets are those of the plan for the block.

.. list-table:: dq_rx, decks dq_rx_trip.sp, dq_rx_delay.sp and dq_rx_lane.sp
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - trip range over 64 codes, rising / falling (mV)
     - 178.6 / 186.4
     - 197.0 / 203.2
     - 159.9 / 168.4
     - >= 150
   * - largest trip step (mV)
     - 3.43
     - 4.18
     - 3.17
     - <= 5
   * - delay, 400 mV step, code 21, rising / falling (ps)
     - 202 / 186
     - 252 / 245
     - 161 / 157
     - <= 300
   * - static power (mW)
     - 1.29
     - 1.23
     - 1.49
     - about 4
   * - RC time constant (ps), half low / high
     - 217 / 435
     - 289
     - 163
     -

The offset before trim was run by hand on 20 mismatch samples at tt with the
trip deck at code 0 and gave sigma = 12 mV against a budget of 4 mV. That run
is not a deck of the tree, and no trim bench runs the residual offset yet.

.. list-table:: dq_deskew, deck dq_deskew.sp (sampler as load)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - range over 32 codes (ps)
     - 207.7
     - 256.8
     - 175.8
     - >= 150 at ff
   * - largest step (ps)
     - 6.86
     - 8.53
     - 5.80
     - <= 10 at ss
   * - delay at code 0 (ps)
     - 279.4
     - 369.7
     - 220.4
     -
   * - energy (pJ/bit)
     - 0.169
     - 0.156
     - 0.185
     - <= 0.6

.. list-table:: dq_sampler, deck dq_sampler.sp
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - clock to q, largest (ps)
     - 144.1
     - 190.5
     - 112.6
     -
   * - setup / hold (ps)
     - 20.5 / 26.6
     - 24.3 / 37.9
     - 16.4 / 19.2
     -
   * - setup plus hold (ps)
     - 47.2
     - 62.2
     - 35.6
     - <= 60
   * - energy (pJ/bit)
     - 0.125
     - 0.118
     - 0.135
     - <= 0.6

The window at ss misses its budget by 2.2 ps, all of it on capturing a one.
The span in which the captured bit is wrong is 14.2 ps at ss.

.. list-table:: dq_deser and dqs_div, deck dq_deser.sp
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - word errors, 10 words
     - 0
     - 0
     - 0
     - 0
   * - clk to wclk (ps)
     - 221
     - 284
     - 171
     - 100 to 300
   * - worst setup / hold margin inside dq_deser (ps)
     - 401 / 494
     - 318 / 267
     - 457 / 617
     - >= 150
   * - energy of dq_deser (pJ/bit)
     - 0.34
     - 0.32
     - 0.39
     - <= 1.0

.. list-table:: dqs_rx and dqs_gate, deck dqs_rx.sp, 400 mV
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - pad to gate output, rising / falling (ps)
     - 228 / 229
     - 253 / 260
     - 195 / 197
     - <= 300
   * - duty-cycle error (ps)
     - 1.4
     - 13.1
     - 5.0
     - <= 25
   * - runt pulses with gate_en moved while the strobe is high
     - 0
     - 0
     - 0
     - 0
   * - power (mW)
     - 1.96
     - 1.99
     - 2.27
     - <= 3
   * - bias settling after en (ns)
     - 9.0
     - 10.1
     - 8.4
     - <= 30

At 200 mV the same deck gives a duty-cycle error of -27 ps and a delay of
342 ps at ss, both outside their budgets. The 200 mV row is judged on the
rx200 bench, which is not built yet.

.. list-table:: dqs_delay, from the lane bench's strobe table (driver to clk)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - span, coarse 0 fine 0 to coarse 7 fine 15 (ps)
     - 1314
     - 1729
     - 1033
     - >= 1000 at ff
   * - mean coarse step (ps)
     - 159
     - 210
     - 124
     -
   * - fine range, fine 0 to 15 (ps)
     - 199
     - 257
     - 162
     - >= 1.2 coarse steps
   * - mean fine step (ps)
     - 13.3
     - 17.1
     - 10.8
     - <= 20 at ss

The fine range is 1.25, 1.22 and 1.31 coarse steps at tt, ss and ff. The
fine steps are taken as linear between fine 0 and 15, so the largest single
fine step, the duty-cycle error and the half-speed steps are not measured by
this table. The block's own deck, bench/dqs_delay.sp, was not run in CI.

6 Channel
=========

The channel figures come from the bench model of the trace (decks
channel_loss.sp, channel_xtalk.sp and channel_step.sp), which has no corner.

.. list-table:: Interposer trace
   :header-rows: 1

   * - Figure
     - Value
   * - insertion loss at 400 MHz / 800 MHz / 1.6 GHz, 50 ohm ports
     - 2.19 / 3.01 / 4.48 dB
   * - crosstalk on a quiet victim, both neighbours switching
     - 7.64% of the swing
   * - delay, source 50% to far end 50%, 40 ohm driver
     - 205 ps
   * - far-end overshoot of a 400 mV step
     - 8.6%

The trace does not ring at the far end. A 40 ohm driver reflects about -0.11
of the wave, and after two more passes that reflection is smaller than the
skin-effect tail. The excursion toward a trip point while the line holds is
therefore the overshoot plus crosstalk, about 55 mV at 400 mV.
