==================================================
Deserialiser and word clock (dq_deser, dqs_div)
==================================================

dqs_div divides the delayed strobe by four into the word clock wclk
(200 MHz at full rate), and dq_deser turns the sampler's even and odd bit
streams into 8-bit words loaded on the rising edge of wclk. Both are static
CMOS of kit transistors. At each of the seven corners run the pair
deserialises two PRBS7 bursts without error, dq_deser takes 0.37 mW at tt
(0.23 pJ/bit at 1.6 Gb/s) with 187 devices, and the smallest timing margin
of any register inside dq_deser is 183 ps of setup (ss_cold) and 160 ps of
hold (ff).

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

Each of the two bit streams runs through a short chain that shifts on the
clk fall, and eight word latches take the chains' contents once per word on
a short pulse after the wclk rise. The even chain has four flops (e1 to
e4). The odd chain starts with a latch (o1) that is open while clk is low
and closes on the clk rise, followed by three flops (o2 to o4). After clk
edge 4n+5 the chains hold bits 8n to 8n+6 and o1 holds bit 8n+7, until the
next clk fall. A flop is two latches, and each latch is a pass gate, an
inverter and a keeper whose pull-down is switched off while the latch is
open, so that a one is written without a fight. The latches invert, so the
even stream is inverted once at the input and every bit is stored inverted
until the word latch.

Because the chains shift on one edge, the hold margin of a flop would be the
clock-to-q of the flop before it. The block therefore makes its own two
phases from clk. high is open while clk is high and low while clk is low,
and both fall at once. low rises a slow inverter delay (long-channel PMOS)
after the clk fall, so every slave opens well after its master has closed,
and high rises two fast inverters after the clk rise, so every slave has
closed before its master opens.

The word pulse (load) is a NAND of wclk and a slow inverted copy of it. It
is 300 ps wide at tt, 450 ps at ss, 350 ps at ss_cold and 230 ps at ff,
and it closes before the chains shift again after the next clk fall. Each
word latch drives its output (q0 to q7) from its own inverter, so q0 to q7
change once, within about 0.53 ns of the wclk rise, and hold until the next
word. The word latches have a 0.84 um pass PMOS, twice the one in the
chains, because the pass NMOS alone cannot lift the latch node above about
1 V at ss and 0 C.

No register has a reset. The chains flush themselves in four strobe
cycles, so the first word of a burst (at clk edge 5) holds only bits of
that burst. Every latch is static, so nothing is lost when clk stops
between reads, and the word latches keep the last word while wclk is low.

The block contains 187 kit devices (seven flops of 14, one odd latch of 7,
eight word latches of 7, 16 in the two phases, 8 in the word pulse and 2 in
the input inverter), against 388 in the earlier design.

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
4n+5 (t) at the typical corner.

=============================== ==================================================
Event                           Time
=============================== ==================================================
clk edges 4n+1 to 4n+4          qe and qo carry bits 8n to 8n+7
clk fall before edge 4n+5       chains take bits 8n to 8n+6
clk edge 4n+5                   o1 closes on bit 8n+7
wclk rises                      t + 224 ps
word pulse                      opens after the wclk rise, 300 ps wide
q0 to q7 settled                within 374 ps after the wclk rise
chains shift again              after the clk fall at t + 625 ps, once low rises
wclk falls, byte logic samples  q0 to q7 stable 2.17 ns before and 2.75 ns after
=============================== ==================================================

4 Figures
=========

The figures below come from the testbench ``bench/dq_deser.sp`` on the
schematic (estimated wire loads, no extraction). It drives clk and clkb
through 100 ohm with 50 ps edges after a static period, releases rst 3 ns
before the first edge, sends two bursts of 24 strobe cycles with rst
asserted between them, and drives qe and qo through 200 ohm, 120 ps after
their clock edges. wclk carries 100 fF for the other lanes, clk and clkb
160 fF each, and every q output drives one inverter and 15 fF. The bits
are PRBS7, and the ten loaded words are compared with the bits sent at
wclk rise + 2.5 ns. The transient runs with gear and a 5 ps step.

A chain register takes its input when its master phase falls (high for the
flops, low for o1). Its setup margin is measured from the settling of the
master's output to that fall, so the register's own setup path is inside
it, and its hold margin from the fall to the next crossing of its input. A
word latch's setup margin is measured from the last crossing of its input
to the opening of the word pulse, which is stricter than to its close, and
its hold margin from the close to the next crossing. The write margin is
the time from the settling of q to the close of the pulse. The hand-over
margins are taken from every edge of q0 to q7 to the wclk falls on either
side of it. Power is the average of dq_deser's supply over the first
burst.

tt runs at 1.8 V and 27 C, ss (res/cap high) at 1.71 V and 105 C, and ff
(res/cap low) at 1.89 V and 0 C. Four crossings of these ranges were also
run: ss_cold (ss devices, res/cap high, 1.71 V, 0 C), ff_hot (ff devices,
res/cap low, 1.71 V, 105 C), and tt_rchigh and tt_rclow (tt devices at
1.8 V and 27 C with res/cap high or low). The table below gives the
figures at each of these corners.

========================================= ========= ========= ========= ========= ========= ========= ========= ==========
Figure                                    tt        ss        ff        ss_cold   ff_hot    tt_rchigh tt_rclow  Limit
========================================= ========= ========= ========= ========= ========= ========= ========= ==========
wclk rises (two bursts)                   10        10        10        10        10        10        10        10
wclk edge errors                          0         0         0         0         0         0         0         0
clk to wclk delay (ps)                    224       288       174       297       207       224       224       100 - 300
words compared                            10        10        10        10        10        10        10
word errors                               0         0         0         0         0         0         0         0
q settling after wclk (ps)                374       527       290       524       342       374       374
q setup before the wclk fall (ps)         2171      2034      2253      2012      2216      2171      2171      1000
q hold after the wclk fall (ps)           2750      2830      2685      2862      2720      2750      2750      1000
setup margin, chains (ps)                 303       211       377       183       322       303       303       150
hold margin, chains (ps)                  226       304       160       304       211       226       226       150
setup margin, word latches (ps)           502       461       531       451       512       502       502       150
hold margin, word latches (ps)            370       227       425       338       334       370       370       150
write margin, word latches (ps)           116       172       92        73        172       116       116
word pulse width (ps)                     300       453       230       350       331       300       300
dq_deser power (mW)                       0.37      0.35      0.42      0.34      0.35      0.37      0.37
dq_deser energy (pJ/bit)                  0.23      0.22      0.26      0.21      0.22      0.23      0.23      1.0
dqs_div power (mW)                        0.15      0.14      0.16      0.13      0.14      0.15      0.15
testbench CPU time (s)                    43        43        46        42        43        38        47
========================================= ========= ========= ========= ========= ========= ========= ========= ==========

The smallest setup margin at ss and ss_cold is that of o1, whose window
shrinks with the slow gap of low, and the smallest hold margin at ff is
that of o2, which takes o1 just after low rises. The smallest write margin
is 73 ps, at ss_cold. tt_rchigh and tt_rclow give the same figures as tt,
because the block and its testbench contain no kit resistor or capacitor
(the wire loads are fixed estimates), so these two corners differ from tt
only in models that nothing here uses. The CPU time is the user time of one
ngspice run on one thread, and the testbench also prints ngspice's own
analysis time. dq_deser holds 187 kit devices, 7 more than the 180 set for
it in the lane's budget. Half-speed mode, mismatch, a run with clk stopped
high and extracted layout were not run.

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
5. The deserialiser of 16 transmission-gate flops (388 devices) was too
   large for the lane's budget of 900 devices. The chains were cut to four
   stages a stream, all shifting on the clk fall, and the word register
   became eight latches opened by a short pulse after the wclk rise.
6. The first redraw kept single-phase flops and gave them a long-channel
   output inverter, so that their clock-to-q would cover hold. Its keepers
   could not be overwritten by the slow outputs, and a one written through a
   minimum pass gate against a weak keeper took 300 to 600 ps at ss even
   with long-channel keepers. The hold margin now comes from the gap
   between the two phases made inside the block, and the keeper pull-down
   of every latch is switched off while it is open.
7. Keeper rails shared by a whole group of latches, switched off while the
   group was open, let the latches being written to one and to zero fight
   through each other's keepers, and words were lost. Each latch now has
   its own switched pull-down.
8. With the word latches driving q directly, the pulse of 250 ps at tt
   closed 7 ps after q settled, so a latch sometimes fell back and 9 of 10
   words were wrong. The output inverter was widened (0.84 and 1.68 um) and
   the pulse lengthened to 300 ps at tt.
9. A delay inverter with a long channel in both devices opened the masters
   so late at ss that the setup margin of o1 fell to 44 ps and words were
   lost. Only its PMOS now has a long channel (L = 0.55 um), so the masters
   open early and the slaves late. This gives 213 ps of setup at ss and
   159 ps of hold at ff.
10. At ss_cold the testbench gave 9 of 10 words wrong, with q0 to q7
    mostly ones (word 2 read 1 1 1 1 1 1 1 0 for 0 0 0 0 0 1 0 0), while
    tt, ss and ff passed. A zero on q needs a one written into the word
    latch's node x. At ss and 0 C the pass NMOS stopped x near 1.05 V, and
    the minimum (0.42 um) pass PMOS could not lift it further within the
    355 ps pulse, so q had only fallen to 1.25 V when the pulse closed.
    The keeper pull-down, enabled again at the close with its gate on q,
    then pulled x back to zero and the old one remained. Writes of a one
    on q go through the pass NMOS and were never affected. The pass PMOS of
    the eight word latches is now 0.84 um, a parameter of the latch that
    stays at 0.42 um in the chains, so the device count is unchanged at
    187. A 1.26 um PMOS also gave no word error at ss_cold, but its gate
    load on loadb cut the write margin to 23 ps, against 73 ps with
    0.84 um. After the change every corner in the table gives no word
    error.
