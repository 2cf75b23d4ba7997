.. ============================================================================
.. dqs_delay.rst : strobe delay line
.. ============================================================================

======================
dqs_delay design note
======================

1 Design
========

dqs_delay carries the gated strobe and its complement through two matched
lines that share the code wiring. Each line is a chain of coarse inverter
stages whose taps feed a mux selected by c2 to c0, followed by nodes loaded by
binary-weighted switched MOS loads selected by f3 to f0. The loads are
transmission-gate switches onto MOS gate capacitors, so both edges see them.
half switches in a second load set. The lines meet at the output, where
cross-coupled keepers on the last internal pair and on clk and clkb average
the edges of the two lines and so cancel the duty-cycle error that both
lines share.

2 Figures
=========

The figures below come from the lane bench's strobe table in the clean-clone
CI run: the delay from the memory driver through the channel, dqs_rx and
dqs_gate to clk, at the eight coarse taps with fine 0 and at coarse 0 with
fine 15, schematic view, 190 fF on clk and clkb.

.. list-table:: Strobe path through dqs_delay
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - span, coarse 0 fine 0 to coarse 7 fine 15 (ps)
     - 1314
     - 1729
     - 1033
   * - mean coarse step (ps)
     - 159
     - 210
     - 124
   * - fine range, fine 0 to 15 (ps)
     - 199
     - 257
     - 162

The block's own deck, bench/dqs_delay.sp, measures each code, the steps, the
duty-cycle error and the half-speed figures, but it was not run in CI and its
results are not recorded here.

3 Problems met
==============

1. The line has about 980 kit transistor instances, 480 of them in the
   switched loads, which are drawn as one instance a unit. That sets most of
   the lane's simulation time. An attempt to merge each bit's units with m on
   the subcircuit line gave a shorter delay (1453 ps against 1632 ps at
   coarse 0 fine 15, tt), because ngspice applied no multiplier to that
   subcircuit, so it was undone. Passing the count as a parameter to the
   devices inside the load cell is the next step.
2. The span at ff, 1033 ps, meets the plan's 1.0 ns but not the two unit
   intervals plus a step that a wide eye needs (signoff/pending,
   rule_span_two_ui).
