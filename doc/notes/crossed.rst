.. ============================================================================
.. crossed.rst : block decks at the crossings of the ranges
.. ============================================================================

=====================================
Crossed corners (make crossed)
=====================================

The locked corners pair slow devices with high temperature and fast devices
with low temperature. ``make crossed`` (``bench/crossed.sh``) runs each
block's own deck once more at the crossings that the ranges of the
specification also allow, outside CI, on the schematic. The crossings are
listed below.

============ ======= ======= ======== =============== ==================
Name         Devices Supply  Temp.    Resistors, MIM  Set by
============ ======= ======= ======== =============== ==================
ss_cold      ss      1.71 V  0 C      high            ``bench/sim``
ff_hot       ff      1.71 V  105 C    low             ``bench/sim``
tt_rchigh    tt      1.80 V  27 C     high            ``bench/sim``
tt_rclow     tt      1.80 V  27 C     low             ``bench/sim``
============ ======= ======= ======== =============== ==================

1 Results
=========

The figures below come from one ``make crossed`` run of the tree before the
dq_deser repair, except the dq_deser rows, which come from the block's deck
after it. dq_deskew, dq_sampler and dq_deser hold no kit resistor or MIM
capacitor, so their tt_rchigh and tt_rclow figures equal those of tt.

.. list-table:: Block figures at the crossings
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - ss_cold
     - ff_hot
     - tt_rchigh
     - tt_rclow
     - Budget
   * - dq_rx trip at code 63, rising / falling (mV)
     - 224.7 / 211.0
     - 219.7 / 225.7
     - 250.2 / 252.0
     - 210.6 / 211.3
     - >= first peak plus 3 sigma
   * - dq_rx largest trip step (mV)
     - 3.88
     - 3.86
     - 4.27
     - 3.56
     - <= 5
   * - dq_rx delay, rising / falling (ps)
     - 294 / 208
     - 210 / 241
     - 227 / 205
     - 231 / 213
     - <= 300
   * - dq_deskew range / largest step (ps)
     - 244.2 / 8.1
     - 212.0 / 7.1
     - 207.7 / 6.9
     - 207.7 / 6.9
     - >= 150 / <= 10
   * - dq_sampler setup plus hold (ps)
     - 62.3
     - 43.0
     - 47.2
     - 47.2
     - <= 60
   * - dq_deser word errors, tightest inside margin (ps)
     - 0, 183
     - 0, 211
     - 0, 226
     - 0, 226
     - 0, >= 150
   * - dqs_rx delay at 400 / 200 mV (ps)
     - 238 / 249
     - 210 / 238
     - 210 / 219
     - 210 / 219
     - <= 300
   * - dqs_rx duty-cycle error at 400 / 200 mV (ps)
     - -8.2 / -11.8
     - 2.9 / -7.0
     - 1.1 / -0.8
     - 1.1 / -0.8
     - <= 25
   * - dqs_delay span, full rate / half speed (ps)
     - 2843 / 5323
     - 1877 / 3720
     - 2077 / 4042
     - 2077 / 4042
     - >= 1460 / 2800
   * - dqs_delay largest fine step, full / half (ps)
     - 15.7 / 32.7
     - 12.9 / 25.3
     - 12.9 / 25.9
     - 12.9 / 25.9
     - <= 20 / 40
   * - dqs_delay fine range in coarse steps, full / half
     - 1.09 / 1.25
     - 1.42 / 1.51
     - 1.31 / 1.44
     - 1.31 / 1.44
     - >= 1.2
   * - dqs_delay duty-cycle error, full / half (ps)
     - -10.4 / 30.1
     - 29.4 / 28.2
     - 10.4 / 13.1
     - 10.4 / 13.0
     - <= 25

2 Failures
==========

1. dq_deser returned mostly ones at ss_cold (9 of 10 words wrong): the word
   latch's minimum pass PMOS could not lift its node past the trip point
   within the 355 ps word-load pulse when a zero was written. The word
   latches now have a pass PMOS of 0.84 um, and the deck is error-free at
   tt, ss, ff and all four crossings (dq_deser note, design change 10).
2. dqs_delay's duty-cycle error is 29.4 ps at ff_hot at full rate and 28.2 and
   30.1 ps at half speed at ff_hot and ss_cold, against 25 ps, and its fine
   range is 1.09 coarse steps at ss_cold. These are listed in
   signoff/pending (crossed_corners) and are not mended yet.
3. The sampler window at ss_cold is 62.3 ps, as at ss.

No row of the specification is run at a crossing yet, and the lane has not
been run at one.

dq_rx was redesigned after these runs for the delay of its drawn version
(dq_rx note, failures 16 to 23: an inverter decision stage, 64-unit tails and
a narrower input pair). Its decks were not run again at the crossings.
