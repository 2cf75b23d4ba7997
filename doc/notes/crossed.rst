.. ============================================================================
.. crossed.rst : blocks and the lane at the crossings of the ranges
.. ============================================================================

=====================================
Crossed corners (make crossed)
=====================================

The locked corners pair slow devices with high temperature and fast devices
with low temperature. The specification's ranges (1.71 to 1.89 V, 0 to
105 C, the kit's resistors and capacitors at either end) also allow the four
crossings below. ``make crossed`` (``bench/crossed.sh``) runs each block's own
deck at every crossing, and then the whole lane bench at ss_cold and ff_hot,
through ``signoff sim`` on ``bench/crossed.toml``. That configuration holds the
cells and the layout key of ``signoff/abidqs.toml`` and adds the four
crossings as corners of its own, so dq_rx runs as drawn (its Magic
extraction) and the other blocks as schematics. It lies outside signoff/, so
CI never runs it. The locked corners are unchanged.

============ ======= ======= ======== ===============
Name         Devices Supply  Temp.    Resistors, MIM
============ ======= ======= ======== ===============
ss_cold      ss      1.71 V  0 C      high
ff_hot       ff      1.71 V  105 C    low
tt_rchigh    tt      1.80 V  27 C     high
tt_rclow     tt      1.80 V  27 C     low
============ ======= ======= ======== ===============

dq_deskew, dq_sampler, dq_deser, dqs_rx and dqs_gate hold no kit resistor or
MIM capacitor, so their tt_rchigh and tt_rclow figures equal those of tt.

1 Block figures
===============

The table below gives the figures that the block budgets of the plan name,
at the four crossings and, for comparison, at the locked corners from the
same configuration. The crossings come from one ``make crossed`` run of the
present circuits (dq_rx extracted, everything else on the schematic), and
the locked corners from ``signoff sim bench/crossed.toml`` on the same
circuits (dqs_delay at those corners from ``bench/sim`` runs of the same
deck, dqs_delay note).

.. list-table:: Block figures at the crossings and the locked corners
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9 9

   * - Figure
     - ss_cold
     - ff_hot
     - tt_rchigh
     - tt_rclow
     - tt
     - ss
     - ff
     - Budget
   * - dq_rx step delay, rising / falling (ps)
     - 201 / 261
     - 167 / 258
     - 173 / 234
     - 173 / 240
     - 173 / 237
     - 221 / 279
     - 131 / 212
     - <= 300
   * - dq_rx trip at code 63, rising / falling (mV)
     - 165.6 / 161.8
     - 213.7 / 274.7
     - 246.3 / 281.4
     - 213.5 / 243.1
     - 230.8 / 263.3
     - 234.9 / 211.0
     - 223.1 / 281.9
     - about 205 at tt, 210 at ss, 190 at ff
   * - dq_rx largest trip step (mV)
     - 3.68
     - 4.84
     - 5.16
     - 4.44
     - 4.75
     - 4.96
     - 4.44
     - <= 5
   * - dq_rx delay at code 21, rising / falling (ps)
     - 186 / 245
     - 150 / 231
     - 153 / 214
     - 157 / 221
     - 155 / 217
     - 203 / 257
     - 113 / 193
     -
   * - dq_deskew range / largest step (ps)
     - 244.2 / 8.07
     - 212.0 / 7.06
     - 207.7 / 6.86
     - 207.7 / 6.86
     - 207.7 / 6.86
     - 256.8 / 8.53
     - 175.8 / 5.80
     - >= 150 / <= 10
   * - dq_sampler setup plus hold (ps)
     - 62.3
     - 43.0
     - 47.2
     - 47.2
     - 47.2
     - 62.2
     - 35.6
     - <= 60
   * - dq_deser word errors, smallest setup / hold margin (ps)
     - 0, 183 / 304
     - 0, 322 / 211
     - 0, 303 / 226
     - 0, 303 / 226
     - 0, 303 / 226
     - 0, 211 / 227
     - 0, 377 / 160
     - 0, >= 150
   * - dqs_rx and dqs_gate delay at 400 / 200 mV (ps)
     - 238 / 249
     - 210 / 238
     - 210 / 219
     - 210 / 219
     - 210 / 219
     - 249 / 267
     - 179 / 190
     - <= 300
   * - dqs_rx and dqs_gate duty-cycle error at 400 / 200 mV (ps)
     - -8.2 / -11.8
     - 2.9 / -7.0
     - 1.1 / -0.8
     - 1.1 / -0.8
     - 1.1 / -0.8
     - 8.9 / 5.7
     - 3.3 / -1.0
     - <= 25
   * - dqs_delay span, full rate / half speed (ps)
     - 2741 / 5235
     - 1807 / 3649
     - 2004 / 3974
     - 2004 / 3974
     - 2004 / 3974
     - 2678 / 5369
     - 1611 / 3236
     - >= 1460 / 2800 at ff
   * - dqs_delay largest fine step, full rate / half speed (ps)
     - 15.6 / 34.2
     - 12.2 / 25.6
     - 12.7 / 27.0
     - 12.7 / 27.0
     - 12.7 / 27.0
     - 17.0 / 35.1
     - 10.2 / 22.0
     - <= 20 / 40 at ss
   * - dqs_delay fine range in largest coarse steps, full rate / half speed
     - 1.26 / 1.40
     - 1.62 / 1.65
     - 1.50 / 1.59
     - 1.50 / 1.59
     - 1.50 / 1.59
     - 1.33 / 1.39
     - 1.53 / 1.62
     - >= 1.2
   * - dqs_delay duty-cycle error, full rate / half speed (ps)
     - 7.7 / 20.0
     - 21.4 / 19.2
     - 11.5 / 12.2
     - 11.5 / 12.3
     - 11.5 / 12.2
     - -16.2 / -11.7
     - 4.4 / 4.2
     - <= 25

Every block worked at every crossing: no deck lost a pulse, dq_deser read
all ten words right, and the deskew line stayed monotonic. The dq_deser deck
and the dqs_delay deck end their edge searches on a failed measure, which
``bench/run_deck.py`` accepts for the measures named in its ``--may-fail``
option (tests/test_run_deck.py).

2 The lane at ss_cold and ff_hot
================================

The lane bench ran once at each of the two crossings of devices and
temperature, as CI runs it at the locked corners. Its block measurements,
tables and training on the link model are taken at the crossing itself, and
the transistor lane (extracted dq_rx, 925 instances, 203 ns) runs with the
codes that the byte logic found on the model. The lane carried 16 words of
PRBS7 once, which proves no error rate. The figures are listed below.

.. list-table:: Lane bench at the crossings (extracted dq_rx)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - ss_cold
     - ff_hot
     - Limit
   * - Bit errors, bits compared
     - 0 of 261
     - 0 of 262
     - 0, at least 254
   * - Words received / expected
     - 33 / 33
     - 33 / 33
     -
   * - Eye width at the sampler input (UI)
     - 0.742
     - 0.759
     - 0.55
   * - Sampling offset of clk / clkb from the eye centre (ps)
     - -24.8 / -27.1
     - -29.8 / -36.6
     -
   * - Model against transistors, eye width (%)
     - 4.9
     - 6.0
     - 20
   * - Energy per bit (pJ/bit)
     - 2.06
     - 2.37
     - 7 at tt
   * - Codes of lane 0: trips / deskew / coarse, fine / bit slip
     - 26, 26 / 19 / 3, 5 / 3
     - 28, 11 / 24 / 4, 5 / 2
     -
   * - Smallest first peak, rising / falling (mV)
     - 159.2 / 171.4
     - 157.5 / 159.3
     -
   * - Byte training on the model (us), smallest timing margin (UI)
     - 36.22, 0.468
     - 36.22, 0.488
     - 40
   * - CPU seconds, block measurements / transistor lane
     - 188 / 639
     - 199 / 806
     -

Every row that CI holds on the lane bench was met at both crossings, with
dqs_delay's buffered multiplexers (section 3, item 4). Before that change
the same bench gave 0 errors in 262 bits at both, with eyes of 0.743 and
0.750 UI.

3 Failures and their causes
===========================

1. dq_rx's trip range at ss_cold. Code 63 trips at 165.6 mV rising and
   161.8 mV falling, against about 210 mV at ss (the smallest first peak at
   400 mV plus three sigma of offset). The tails lose their headroom when
   the input devices' threshold rises in the cold. The trip deck at ss_cold
   with the pad's common mode at 0, 0.1, 0.2 and 0.3 V gave rising code-63
   trips of 257.9, 204.4, 165.6 and 147.8 mV, and the falling trips follow
   (209.1, 190.3, 161.8, 150.2 mV), so the range is set by the tail's
   drain voltage and not by the DAC. In the lane the top still lies above
   the smallest first peak (165.6 against 159.2 mV), and training and the
   lane were error-free, but a sample whose offset lowers one side by more
   than 6 mV clips that side's window at code 63. Not mended. dq_rx is
   drawn and its trim rows are open (dq_rx note, section 5).
2. dq_rx's largest trip step is 5.16 mV at tt_rchigh, against 5 mV. The
   step follows the degeneration resistor, which is high there while the
   devices are typical. Not mended, for the same reason.
3. dq_sampler's window is 62.3 ps at ss_cold, as at ss (62.2 ps), against
   60 ps.
4. dqs_delay missed its duty-cycle budget at ff_hot (29.4 ps at full rate)
   and at half speed at ff_hot and ss_cold (28.2 and 30.1 ps), and its
   fine-range budget at ss_cold (1.09 coarse steps), as it did at ss (1.14
   steps, 31.2 ps at half speed). Every passed section cost 23 to 30 ps more
   than its units, because the multiplexer drove the next section's input
   with an edge about twice as slow as a chain edge, so the bit-0 step was
   the largest. The multiplexers now have unit input gates and a
   two-inverter buffer that drives the section input, and in half mode the
   fine inverter's PMOS was narrowed so that the fine nodes rise and fall
   alike (dqs_delay note, change 18). The line meets every budget at all
   seven corners above. It holds 276 instances (248 before), so the lane
   holds 925 against the plan's 900.
5. The two load-only gates on inb and on x1 in dqs_delay shared one drain
   net, so the two inverters fought whenever their inputs differed. With
   the buffered line the ss_cold operating point did not converge. Each
   gate has its own drain net now.

No row of the specification failed at a crossing, so no case was added to
signoff/abidqs.toml as a row. The misses in items 1 to 3 and the lane's
instance count are budgets of the plan, listed with their figures in
signoff/pending (block_budgets).

4 Run time
==========

The ``make crossed`` run took 21 minutes on 8 cores, with ten simulations
side by side. Its block decks took 12 to 40 CPU seconds each but dqs_delay,
which took 328 to 376 CPU seconds a crossing, and the two lanes took 827
(ss_cold) and 1005 (ff_hot) CPU seconds.
