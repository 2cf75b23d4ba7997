==================================================
Deserialiser and word clock (dq_deser, dqs_div)
==================================================

dqs_div divides the delayed strobe by four into the word clock wclk
(200 MHz at full rate), and dq_deser turns the sampler's even and odd bit
streams into 8-bit words loaded on the rising edge of wclk. Both are static
CMOS built from transmission-gate master-slave flops of kit transistors.
At tt the pair deserialises two PRBS7 bursts without error, dq_deser takes
0.55 mW (0.34 pJ/bit at 1.6 Gb/s), and the smallest timing margin of any
register inside dq_deser is 401 ps of setup and 494 ps of hold.

1 Design
========

1.1 dqs_div
-----------

Two flops form a Johnson counter (a takes not b, b takes a) that repeats
every four clk edges. A third flop, e, arms the output after the third edge
(e takes e or b), and the output flop takes e and not b. All four flops
are cleared by rst, so wclk is low during reset and first rises at clk
edge 5, then at edges 9, 13 and so on, with a 50% duty cycle. The
preamble's edges 1 to 4 only advance the counter. Because wclk is already
low, neither the fall of rst nor its rise at the end of a read makes a wclk
edge.

The flops are clocked by clk itself, and one inverter makes their
complement, so wclk waits on no clock buffer. The output flop stores the
complement of wclk and is set by an NMOS on its slave node, so its output
stage is a plain inverter (low-Vt NMOS) driving the wclk inverter
(12 um PMOS) into about 110 fF.

1.2 dq_deser
------------

Each of the two bit streams runs through a chain of flops clocked
alternately by clkb and clk, so every flop has half a strobe cycle to
capture its input. The even chain starts on clkb (qe changes just after
clk rises) and has eight flops, and the odd chain starts on clk and has
seven. The four clk-clocked flops of each chain are the taps t0 to t7.
After clk edge 4n+5 they hold bits 8n to 8n+7, and they keep them for one
whole strobe cycle.

wclk rises one dqs_div delay after that edge, while the taps may still be
changing. The word register therefore loads on a copy of wclk delayed
inside the block by 0.77 ns (tt) through two long-channel inverters. This
puts the load near the middle of the taps' stable cycle, and the delay
tracks the dqs_div delay and the taps' clock-to-q over the corners.
The word register drives q0 to q7.

No register has a reset. The chains flush themselves in four strobe
cycles, so the first word of a burst (at clk edge 5) holds only bits of
that burst. When wclk stops between reads the word register keeps the last
word.

2 Ports
=======

The ports of dqs_div are listed below.

===== ========= ============================================================
Port  Direction Description
===== ========= ============================================================
clk   in        delayed strobe, rising edges counted
rst   in        asynchronous clear, active high, held high while the gate is
                closed
wclk  out       word clock, clk / 4, low in reset, drives about 100 fF
vdd   supply    1.8 V
vss   supply    ground
===== ========= ============================================================

The ports of dq_deser are listed below.

========= ========= ========================================================
Port      Direction Description
========= ========= ========================================================
qe        in        even bits, change after each clk rise
qo        in        odd bits, change after each clkb rise
clk, clkb in        delayed strobe and its complement
wclk      in        word clock from dqs_div
q0 - q7   out       word, q0 the earliest bit, change after each wclk rise
vdd       supply    1.8 V
vss       supply    ground
========= ========= ========================================================

3 Timing
========

The table below follows one word at full rate. Times are from clk edge
4n+5 (t), typical corner.

============================== ===================================================
Event                          Time
============================== ===================================================
clk edge 4n+1 to 4n+4          qe, qo carry bits 8n to 8n+7
clk edge 4n+5                  taps t0 to t7 hold bits 8n to 8n+7 from t + 290 ps
wclk rises                     t + 221 ps
word register loads            t + 990 ps
q0 to q7 settled               within 929 ps after the wclk rise
taps change again              t + 1250 ps + 290 ps
============================== ===================================================

4 Figures
=========

The figures below come from the testbench ``bench/dq_deser.sp`` on the
schematic (estimated wire loads, no extraction). It drives clk and clkb
through 100 ohm with 50 ps edges after a static period, releases rst 3 ns
before the first edge, sends two bursts of 24 strobe cycles with rst
asserted between them, and drives qe and qo through 200 ohm, 120 ps after
their clock edges. wclk carries 100 fF for the other lanes, clk and clkb
160 fF each, and every q output drives one inverter and 15 fF.

Setup margin is measured from the settling of the master's inner node to
the 50% point of the clock, so the flop's own setup path is inside it.
Hold margin is measured from the clock's 50% point to the next crossing of
the flop's input. Power is the average of dq_deser's supply over the first
burst.

===================================== ======== ======== ======== ==========
Figure                                tt       ss       ff       Limit
===================================== ======== ======== ======== ==========
wclk rises (two bursts)               10       10       10       10
wclk edge errors                      0        0        0        0
clk to wclk delay (ps)                221      284      171      100 - 300
words compared                        10       10       10
word errors                           0        0        0        0
q settling after wclk (ps)            929      1219     732      1500
setup margin, worst register (ps)     401      318      457      150
hold margin, worst register (ps)      494      267      617      150
setup margin, word register (ps)      634      817      500      150
hold margin, word register (ps)       494      267      657      150
dq_deser power (mW)                   0.55     0.51     0.62
dq_deser energy (pJ/bit)              0.34     0.32     0.39     1.0
dqs_div power (mW)                    0.14     0.13     0.16
===================================== ======== ======== ======== ==========

The worst setup margin at every corner is in the shift chains and the worst
hold margin is at the word register. Half-speed mode, mismatch and
extracted layout were not run.

5 Design changes
================

The changes below were made after the first runs, each for the cause given.

1. wclk came 402 ps after clk at tt, outside the 300 ps allowed. Two
   buffer inverters sat in front of the flops' clock, and the output went
   through a NOR with stacked PMOS and two more inverters into 110 fF. The
   flops now take clk directly, and the output flop stores the complement
   of wclk with a set device on its slave node, so that one inverter with
   a low-Vt NMOS drives a single 12 um wclk inverter. The delay is now
   221 ps at tt and 284 ps at ss.
2. The word-load delay line of four inverters with L = 1 um took 1.83 ns,
   so the load fell one strobe cycle late and q settled 2.0 ns after wclk.
   The line now has two inverters with L = 0.7 um between short ones,
   0.77 ns at tt, which places the load near the middle of the taps'
   stable cycle.
3. The clock buffers of dq_deser (0.42 um NMOS input stage) put the taps
   340 ps after clk and left too little room for the load. The buffers were
   widened (0.65 um input, 2 um output NMOS), which moved the taps to
   290 ps.
4. The first word check of the testbench counted no errors, because in an
   ngspice ``let`` a ``>`` redirects output to a file instead of comparing.
   Every comparison in the testbench now uses ``gt`` and ``lt``, and a scratch
   run at tt with one wrong expected bit gave one word error.
