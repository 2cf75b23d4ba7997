===========
dq_sampler
===========

Double-data-rate sampler of the DQ path. Two sense-amplifier flip-flops take d
on the rising edges of clk and clkb. The window is 47 ps at tt and 62 ps at ss,
and clock-to-q stays between 94 and 191 ps over the corners.

1 Design
========

d arrives full swing from dq_deskew. An inverter makes dc, and a transmission
gate makes dt with about the same delay, so each latch gets a differential
input. Both flip-flops share dt and dc. The even flip-flop is clocked by clk
and drives qe, the odd one is clocked by clkb and drives qo.

Each flip-flop is a StrongARM latch followed by an output stage. While its
clock is low the latch precharges sb, rb and the drains of the input pair to
vdd. On the rising clock edge the tail turns on, the input pair steers the
current and the cross-coupled pair pulls sb low for a one or rb low for a
zero. The tail, input pair and latch NMOS are low-threshold devices, because
the decision time sets both the window and the clock-to-q at ss. A small NMOS
between the drains of the input pair, with its gate at vdd, keeps a path to the
tail if d moves during the decision.

sb and rb are restored by inverters before they reach the output drivers. The
pull-up of q is driven from sb through two inverters and the pull-down of q
from rb through one, and qb is driven the same way from the other side. A
minimum NAND set-reset latch on q and qb holds the result while the latch
precharges, so qe and qo change once, a clock-to-q after their rising clock
edge, and hold for a whole strobe period. A one at the output therefore takes
one inverter more than a zero, and the rising clock-to-q is about 25 ps longer
than the falling one.

2 Ports
=======

The ports are listed below in the order of the subcircuit.

====== ========= ============================================================
Port   Direction Description
====== ========= ============================================================
d      input     full-swing data from dq_deskew out
clk    input     strobe from dqs_delay, the even flip-flop samples on its rise
clkb   input     complement of clk, the odd flip-flop samples on its rise
qe     output    even bit to dq_deser, full swing
qo     output    odd bit to dq_deser, full swing
vdd    supply    1.8 V
vss    supply    ground
====== ========= ============================================================

3 Performance
=============

The figures below come from the testbench bench/dq_sampler.sp on the schematic
with junction areas and estimated wire loads. The strobe enters through 100 ohm
with 50 ps edges at 800 MHz. d is driven by a kit inverter (W = 2 and 4) like
the deskew output stage, and each output carries 10 fF for dq_deser besides
its own wire load.

Clock-to-q is taken from the 50% point of the clock pin to the 50% point of
the output, with d settled 300 ps on either side of the edge. Setup and hold
are found by bisection at the d pin, separately for a captured one and a
captured zero and for both flip-flops. A point passes when the captured value
is right and clock-to-q is at most 1.1 times its settled value. window_ps is
the largest setup plus the largest hold. flip_window_ps uses the right value
alone as the test and shows the span in which the bit itself is at risk. Power
is the sampler's own supply over one PRBS7 period at 1.6 Gb/s, in which 124
sampled bits are also checked against the pattern.

==================== ======= ======= ======= =============== ======
Figure               tt      ss      ff      Limit           Corner
==================== ======= ======= ======= =============== ======
tcq_ps (largest)     144.1   190.5   112.6   <= 200          all
tcq_min_ps           120.2   161.5   94.5    >= 80           all
setup_ps             20.5    24.3    16.4
hold_ps              26.6    37.9    19.2
window_ps            47.2    62.2    35.6    <= 60           all
flip_window_ps       9.0     14.2    6.4
prbs_errors          0       0       0       0               all
power_mw             0.201   0.189   0.215
energy_pj_bit        0.125   0.118   0.135   <= 0.6          tt
==================== ======= ======= ======= =============== ======

The largest setup and hold both belong to a captured one. A captured zero has
a window of 43 ps at ss (16.4 ps setup and 26.7 ps hold). The two flip-flops
give the same figures to within 0.01 ps. Mismatch and the drawn layout have
not been run.

4 Design changes
================

The first cut was changed as follows.

1. A plain NAND set-reset latch with an output inverter gave a clock-to-q of
   218 ps at tt, four stages of about 50 ps after the clock. The outputs are
   now driven directly from the restored latch outputs, and the NAND latch was
   cut to minimum size so that it only holds the result.

2. The first latch, with a tail of W = 2 and regular-threshold devices, gave a
   window of 101 ps at tt. The tail was raised to W = 4, the input pair to
   W = 2 and the input inverter to W = 1.3, and the tail, input pair and latch
   NMOS were made low-threshold.

3. With the pull-up of q driven from sb directly, a captured one had a window of
   72 ps at tt against 39 ps for a zero. When d moved during the decision, sb
   stopped part of the way down and drove the pull-up of the loaded output only
   weakly. Both output drivers now see edges restored by inverters, which gave
   56 ps at tt.

4. A larger latch (tail W = 6, input pair W = 3) lengthened setup to 56 ps at
   ss, because the input inverter and pass gate then drove twice the gate
   load. It was dropped.

5. The window at ss was 72 ps with a symmetric pass gate (W = 0.65 and 1.3).
   A captured one needed the most setup and the most hold. The pass gate was
   skewed to a strong PMOS (W = 2.6) and a weak NMOS (W = 0.42), so that dt
   rises early and falls late, which brought the window at ss to 62 ps.

5 Open items
============

The window at ss is 62.2 ps against a limit of 60 ps, under the rule that
clock-to-q may grow by 10%. The span in which the captured bit is wrong is
14 ps at ss. The remaining excess belongs to a captured one and comes mostly
from hold. Changes of the inverter of dc, the output drivers and the size of
the latch did not lower it further.

Three more attempts were run with bench/dq_sampler.sp at ss, each on a copy
of the netlist, and none was kept. Their figures for a captured one (the
worst case) are listed below.

=== ========================================== ======== ======== ======== ========
No. Change                                     setup    hold     window   tcq
=== ========================================== ======== ======== ======== ========
1   set and reset inverters cut to 0.42/0.84   21.9     36.4     58.3     204.4
2   tail W = 5, input pair W = 2.5             30.9     30.3     61.2     185.5
3   cross-coupled PMOS cut to W = 0.7          24.7     36.4     61.1     188.3
=== ========================================== ======== ======== ======== ========

All figures are in ps. The first is the best window, but it meets the limit
only because clock-to-q grew past its own limit of 200 ps, which also widens
the 10% allowance, so it was rejected. The second moves the edge of a one
from hold to setup without narrowing it. The row therefore stays unmet at
ss with 62.2 ps as the best figure that respects the clock-to-q limit.

The testbench now prints ngspice's analysis time and ends its control block
with ``quit``. Rerun with the unchanged netlist, it gave the figures of
section 3 again (window 47.2 ps at tt and 35.6 ps at ff, no PRBS errors)
in 122 s of CPU time at tt, 113 s at ss and 127 s at ff (user time, one
thread).
