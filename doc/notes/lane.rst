.. ============================================================================
.. lane.rst : lane bench, how codes are chosen, problems met
.. ============================================================================

==================
abidqs lane bench
==================

1 Design
========

The lane bench (``bench/lane.py``, signoff bench ``lane``) runs at one corner
from the header and cell netlist that signoff hands it. It measures the
blocks first, chooses every code from those measurements, and then runs the
whole transistor lane of ``spice/dq_lane.spice`` through the channel. Until
the byte logic and the link model exist, these block measurements stand in for
training, so the codes are the bench's own and not the logic's.

The steps and their decks are listed below.

.. list-table:: Steps of the lane bench
   :header-rows: 1
   :widths: 25 25 50

   * - Step
     - Deck
     - Result
   * - Trip tables
     - ``dq_rx_trip.sp``
     - rising and falling trip points for all 64 codes of each side
   * - Difference signal
     - ``lane_rx.sp``
     - on the training frame (seeds 0x5A, 0x13, 0x6C): the smallest first
       peak of each side and the largest excursion toward each trip while
       the line holds, from ``diff_window``
   * - Trip codes
     - none
     - passing window of each side (trip above the hold excursion and below
       the first peak), code at the lower edge plus a third of the window
   * - DQ path
     - ``lane_rx.sp``
     - eye centre at the sampler input with the chosen trip codes, from
       ``eye_width``, and the first edge's delay from the driver
   * - Deskew table
     - ``dq_deskew.sp``
     - delay of each of the 32 codes
   * - Strobe table
     - ``lane_strobe.sp``
     - driver to clk delay for coarse 0 to 7 at fine 0 and 15 and for fine
       1 to 14 at coarse 0, interpolated for the rest
   * - Strobe code
     - none
     - smallest bit slip whose target the line reaches, then the coarse,
       fine and deskew codes closest to the eye centre
   * - Lane
     - ``lane.sp``
     - 16 words of PRBS7 on seeds 0x7F, 0x29, 0x44, bits compared at the
       one alignment fixed by the bit slip, eye width at the sampler input,
       energy per bit

The gate opens six strobe cycles before the first toggle and closes six
cycles after the last, both inside the 12-cycle static parts of the frame.
dq_rx is held in reset and dqs_div is reset while the gate is closed.

2 Problems met
==============

1. ngspice 45 has no file form of the PWL source, so the frame is written as
   subcircuits in ``frame.spice`` and the decks place them.
2. A deck with a ``.control`` block ran its transient twice in batch mode,
   once for ``run`` and once more at the end, which doubled the CPU time and
   gave two different sets of measures. Each control block now ends in
   ``quit``.
3. The first waveform files held a subnormal value and a repeated time point,
   and the readers refused both. Both are read now (see the tools note).
4. With the behavioural stand-ins, the strobe deck took six CPU minutes for
   8 ns, because the stand-in delay line was a transmission line. The stand-ins
   served only to close the bench before the transistor blocks existed.
5. The first whole-lane run at all three corners reported 128 errors in 256
   bits at each corner, with 33 words and an open eye. The bench had turned
   the bit slip into an alignment with the wrong sign: a strobe delay one
   unit interval longer makes strobe edge j sample frame bit j + 1, not
   j - 1, so the comparison started two bits off. The alignment is now
   frame bit 8w + slip for word w, and the comparison starts at word 0, so
   the preamble word and every burst bit are checked. word_check on the
   waveforms of that run, at the corrected alignment and with no search,
   gives 0 errors in 263 bits at each corner.
6. A lane run takes about an hour of CPU at each corner (about 4.5 ns of
   lane time a minute), because the lane has about 1,700 kit transistor
   instances, 980 of them in dqs_delay, and the kit's BSIM4 evaluation sets
   the cost. The sparse solver was faster than KLU here (92 s against 621 s
   on an 8 ns strobe run), and neither a larger time step nor a looser
   tolerance helped. The strobe table was cut from 30 runs to 9 for the
   same reason.
