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

This edition of the datasheet covers one DQ path and the strobe path, the
byte logic that trains them, and the link model on which it trains. The
data receiver is drawn, and every lane bench simulates its extraction with
the other blocks as schematics. Every figure names its bench or deck, its
corner and its view. The flow of the byte logic is not built yet.

2 Operating conditions
======================

The conditions below apply to every figure.

.. list-table:: Operating conditions
   :header-rows: 1

   * - Quantity
     - Value
   * - Data rate, unit interval
     - 1.6 Gb/s, 625 ps (half speed 0.8 Gb/s, 1250 ps)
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
     - high holds the dq_rx state and output low at every trip code, with en
       high or low; the byte logic raises it while the gate is closed. From
       the rise of en to the release, out stayed below 1.3 mV at every
       crossing of 1.71 to 1.89 V and 0 to 105 C (make exit, extracted
       dq_rx), so it shows no pulse after en rises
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
   * - c0 to c3, f0 to f3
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

4 Results against the specification
===================================

The rows of the specification are listed below with their figures. The
rows marked "extracted dq_rx" come from the clean-clone CI run of commit
1352571 (signoff run of signoff/abidqs.toml and signoff/dq_rx.toml), whose
lane benches simulate Magic's extraction of the drawn receiver and the
schematics of the other blocks. The rows marked "all schematics" come from
``signoff sim signoff/abidqs.toml lane --schematic``, run once outside CI
on commit 859c42b, before dq_rx's hold node (dq_rx note, section 1.2) and
dqs_delay's buffered multiplexers, and the schematic row of dq_rx from
``signoff sim signoff/dq_rx.toml rx_step --schematic``. The transistor runs
carry the neighbours switching and the codes that the byte logic found on
the link model. One such run proves no error rate. Model figures are
estimates with 10 ps rms jitter and 5 mV rms noise.

.. list-table:: Specification rows
   :header-rows: 1
   :widths: 34 12 12 12 14 16

   * - Row
     - tt
     - ss
     - ff
     - Limit
     - Bench, view
   * - PRBS7 bit errors in the lane, bits compared
     - 0 of 261
     - 0 of 261
     - 0 of 262
     - 0, at least 254
     - lane, extracted dq_rx
   * - eye width at the sampler data input (UI)
     - 0.765
     - 0.707
     - 0.755
     - 0.55 at ss
     - lane, extracted dq_rx
   * - eye width at the sampler data input (UI)
     - 0.841
     - 0.816
     - 0.833
     -
     - lane, all schematics
   * - energy, DQ and one eighth of the strobe path (pJ/bit)
     - 2.36
     - 2.27
     - 2.54
     - 7 at tt
     - lane, extracted dq_rx
   * - energy, DQ and one eighth of the strobe path (pJ/bit)
     - 2.31
     - 2.24
     - 2.49
     -
     - lane, all schematics
   * - model against transistors, sampler-input eye width (%)
     - 5.0
     - 0.6
     - 7.8
     - 20
     - lane, model and extracted dq_rx
   * - model against transistors, sampler-input eye width (%)
     - 2.8
     - 0.0
     - 6.7
     -
     - lane, model and all schematics
   * - PRBS7 at 200 mV, errors and bits compared
     -
     - 0 of 261
     -
     - 0 at ss
     - rx200, extracted dq_rx
   * - PRBS7 at 0.8 Gb/s in half-speed mode, errors and bits compared
     -
     - 0 of 262
     -
     - 0 at ss
     - half, extracted dq_rx
   * - residual offset after trim, worst of 20 samples (mV)
     - 47.80 (not met)
     -
     -
     - 12
     - trim, extracted dq_rx
   * - deskew range (ps), largest step (ps)
     - 207.7, 6.9
     - 256.8, 8.5
     - 175.8, 5.8
     - 150 at ff, 10 at ss (stretch)
     - deskew, schematic
   * - first bit after idle exit (ns), errors in the first burst
     - 71.3, 0 of 37
     - 71.4, 0 of 37
     - 71.1, 0 of 38
     - 100, 0
     - idle, extracted dq_rx
   * - errors in 20 bits after idle exit at held codes 25 / 20, 105 C
     -
     -
     - 0 of 20
     - 0 (own row)
     - rx_exit, extracted dq_rx
   * - byte training from reset, latency 24 (us)
     - 36.46
     - 35.38
     - 37.06
     - 40
     - model
   * - timing margin at 1e-12, smallest lane (UI)
     - 0.512
     - 0.425
     - 0.534
     - 0.2 (stretch)
     - model estimate
   * - dq_rx delay, 400 mV step, code 32, rising / falling (ps)
     - 173 / 237
     - 221 / 279
     - 131 / 212
     - 300
     - rx_step, extracted
   * - dq_rx delay, same deck (ps)
     - 108 / 149
     - 141 / 178
     - 81 / 131
     -
     - rx_step, schematic

The lane samples 15 and 14 ps early of the eye centre at tt (clk and clkb),
33 and 41 ps early at ss and 7 and 5 ps early at ff. At 200 mV it samples
35 and 45 ps early at ss, and at half speed 82 and 90 ps early of the
centre of a 0.885 UI eye (22 and 28 ps before dqs_delay's multiplexers
were buffered, not traced yet). The first bit after idle exit is 71.1 to
71.4 ns after the rise of en at every corner.

5 Block results
===============

The tables below hold the block figures from each block's own deck at the
schematic level. The budgets are those of the plan for the block. Each block
note gives every code, the CPU time of the deck and the design changes.

.. list-table:: dq_rx schematic, decks dq_rx_trip.sp, dq_rx_delay.sp and rx_step.sp
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - trip range, rising / falling (mV)
     - 232 / 250
     - 220 / 217
     - 218 / 248
     - 205 / 210 / 190
   * - largest trip step (mV)
     - 4.75
     - 4.86
     - 4.44
     - <= 5
   * - trips at code 0, rising / falling (mV)
     - -6.5 / 6.5
     - 3.5 / -3.5
     - -15.3 / 15.3
     -
   * - delay, 400 mV step, code 21, rising / falling (ps)
     - 93 / 133
     - 127 / 159
     - 63 / 119
     - <= 300
   * - delay, 400 mV step from 40 ohm, code 32, rising / falling (ps)
     - 108 / 149
     - 141 / 178
     - 81 / 131
     - <= 300 (rx_delay)
   * - static power (mW)
     - 2.48
     - 2.52
     - 2.75
     -

The figures of this table come from ``signoff sim`` runs of the block's
decks on its schematic in this tree (dq_rx note, sections 3 and 7).

dq_rx is drawn, and every bench of the lane simulates its extraction. The
table below gives the drawn receiver from the signoff run of
signoff/dq_rx.toml, extracted by Magic.

.. list-table:: dq_rx drawn, signoff/dq_rx.toml
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - DRC errors (KLayout deck and Magic), LVS
     - 0, match
     -
     -
     - 0, match
   * - area (um2), wiring (fF), device instances
     - 10,738, 880, 190
     -
     -
     -
   * - delay, 400 mV step from 40 ohm, code 32, rising / falling (ps)
     - 173 / 237
     - 221 / 279
     - 131 / 212
     - <= 300 (rx_delay)
   * - RC lag, pad at half the step to dly at 63% (ps), schematic / extracted
     - 243 / 298
     - 349 / 417
     - 179 / 226
     -

The extraction adds 60 to 100 ps to the step delay. It meets rx_delay with
a 200 fF XC_NEUT, which turns o the way the pad went before the difference
has built up (dq_rx note, section 6, failure 28).

.. list-table:: dq_sampler, deck dq_sampler.sp
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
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

The window at ss misses its budget by 2.2 ps after three recorded attempts.

.. list-table:: dq_deser, deck dq_deser.sp, 187 instances
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - word errors in 10 words
     - 0
     - 0
     - 0
     - 0
   * - setup / hold of the chain registers (ps)
     - 304 / 224
     - 213 / 301
     - 378 / 159
     - >= 150
   * - setup / hold of the word latches (ps)
     - 492 / 382
     - 449 / 245
     - 523 / 436
     - >= 150
   * - q setup / hold around the wclk fall (ps)
     - 2176 / 2796
     - 2045 / 2891
     - 2262 / 2712
     - >= 1000
   * - energy (pJ/bit)
     - 0.23
     - 0.21
     - 0.26
     - <= 1.0

.. list-table:: dqs_rx and dqs_gate, deck dqs_rx.sp (pads driven from 40 ohm)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - delay at 400 mV, rise / fall (ps)
     - 209 / 210
     - 245 / 249
     - 178 / 179
     - <= 300
   * - delay at 200 mV, rise / fall (ps)
     - 219 / 219
     - 264 / 267
     - 190 / 190
     - <= 300
   * - duty-cycle error at 400 / 200 mV (ps)
     - 1.1 / -0.8
     - 8.9 / 5.7
     - 3.3 / -1.0
     - <= 25
   * - dqs_rx and dqs_gate power at 400 mV (mW)
     - 2.12
     - 1.96
     - 2.38
     -

Through the strobe trace in place of the 40 ohm source (a copy of the deck
run by hand), the delay at 200 mV and ss is 300.1 / 300.6 ps.

.. list-table:: dqs_delay, deck dqs_delay.sp, 276 instances
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - span, full rate / half speed (ps)
     - 2004 / 3974
     - 2678 / 5369
     - 1611 / 3236
     - >= 1460 / 2800 at ff
   * - largest fine step, full rate / half speed (ps)
     - 12.7 / 27.0
     - 17.0 / 35.1
     - 10.2 / 22.0
     - <= 20 / 40 at ss
   * - fine range in coarse steps, full rate / half speed
     - 1.50 / 1.59
     - 1.33 / 1.39
     - 1.53 / 1.62
     - >= 1.2
   * - duty-cycle error, full rate / half speed (ps)
     - 11.5 / 12.2
     - -16.2 / -11.7
     - 4.4 / 4.2
     - <= 25
   * - power, full rate (mW)
     - 2.43
     - 2.07
     - 2.68
     -

The line meets these budgets at the four crossings as well (crossed-corners
note). With its buffered multiplexers the line holds 28 more instances than
before, so the lane holds 925 against the plan's 900.

6 Byte logic and link model
===========================

The byte logic (rtl/, doc/notes/byte_logic.rst) trains the byte in the order
gate, coarse eye scan, two-sided trim, strobe eye scan, deskew, word
alignment and final check. Closed around the link model on the tables that
the lane bench made at each corner, with the lanes skewed by up to 150 ps,
it trains in the times below (byte_train, latency 24).

.. list-table:: Training on the bench-made tables
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - training time (us)
     - 33.8
     - 34.2
     - 35.1
   * - strobe codes, coarse / fine
     - 6 / 10
     - 3 / 4
     - 4 / 3
   * - smallest model eye over the lanes (UI)
     - 0.672
     - 0.539
     - 0.794
   * - smallest margin at 1e-12 over the lanes (UI)
     - 0
     - 0
     - 0.526

The zero margins at tt and ss belong to the lanes 90 and 150 ps late, whose
trips land a few codes above their hold excursions because their trim
windows are judged away from their own eyes. This is open in signoff/pending
(logic_bench).

7 Channel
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

8 Not met and not run
=====================

The following are open. Each stands in signoff/pending or in its block
note with its best figure.

* The stock OpenROAD flow of the byte logic.
* The CPU budget of the benches: 219.1 CPU minutes of benches in the CI
  run of commit 079b4ac, 99.0 of them in the trim bench's 20 samples,
  against 200 with the faults.
* The sampler window at ss (62.2 ps) and at ss_cold (62.3 ps), against
  60 ps.
* dq_rx's trip at code 63 at ss_cold (165.6 / 161.8 mV against about
  210 mV) and its largest trip step at tt_rchigh (5.16 mV against 5 mV),
  from the crossed-corners note.
* The lane's instance count, 925 with the extracted dq_rx against the
  plan's 900, since dqs_delay's multiplexers were buffered.
* The untrimmed offset of dq_rx on its extraction: sigma 11.98 mV on 20
  samples at tt against a budget of 12 mV, with a mean of -7.1 mV.
* The residual offset after trim: up to 47.80 mV on the 20
  mismatch samples of the CI run of commit 1352571, against 12 mV. Read on
  the receiver, the trim windows do not follow the offset, and four mends
  failed (dq_rx note, section 5).
