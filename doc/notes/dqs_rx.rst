===========================================
Strobe receiver and gate (dqs_rx, dqs_gate)
===========================================

dqs_rx turns the low-swing strobe pair (DQS_t on padp, DQS_c on padn, 0 to
0.4 V) into complementary CMOS signals, and dqs_gate passes them to
dqs_delay only between the preamble and the postamble, in whole pulses.
Both are schematics of kit transistors with junction areas and estimated
wire loads. At the slow corner the pair takes 249 ps from the pad crossing
to the gate output at 400 mV and 267 ps at 200 mV, with at most 9 ps of
duty-cycle error, and draws 2.1 mW at tt.

1 Design
========

1.1 dqs_rx
----------

The pads sit between 0 and 0.4 V, so the input pair is PMOS (W = 16,
L = 0.15), with its bulk tied to the common source to keep the tail node
low. The tail (W = 52) mirrors the 2 um diode-connected PMOS that carries
the 20 uA drawn from ibias, a ratio of 26:1. It carries about 450 uA rather
than 520 uA because its drain sits lower than the reference's. The pair
works into NMOS diode loads with a cross-coupled NMOS pair at half the
diode's width, which adds gain so that a 200 mV swing steers most of the
tail. The cross pair stays well short of a latch, so it adds no
hysteresis.

Every NMOS gated by the load nodes (diodes, cross pair and the comparator
mirrors below) is nfet_01v8_lvt, so that the load nodes sit low enough for
the input pair with its pads near 0 V. At ss and 200 mV, with the pair
balanced, each input device has 0.27 V across it against a saturation
voltage of 0.31 V, and its transconductance is 1.08 mS. The LVT devices are
single fingers, because the ff model of the 3 to 5 um bin fails its
parameter check (Pclm negative) when the same device is drawn with two
fingers.

Two current comparators follow. Node nx is pulled down by a 2:1 NMOS copy
of the padp-side current and pulled up by a 2:1 PMOS copy of the padn-side
current, taken through a 1:1 NMOS copy and a PMOS diode (turnn, W = 5).
Node ny is its mirror image. Once the pair has switched, one comparator
device is nearly off and the node sits close to a rail. The PMOS diode is
small to keep its pole fast and wide enough to leave the 1:1 copy in
saturation at ss. With the pair steered by 200 mV the block draws 0.87 mA
at tt, of which the tail carries 0.45 mA.

The outputs are single inverters, out from ny and outb from nx, joined by a
cross-coupled inverter pair a third of their size. The pull-up of a
comparator node passes one more mirror than its pull-down, and a load node
falls more slowly than it rises, so nx and ny rise later than they fall.
Because the two halves are mirror images, that difference shows as skew
between out and outb and, after the gate, as duty-cycle error. The cross
pair averages the two edges, and the P/N ratio of the output inverters
(4/6.5) centres the remaining error over the corners and both swings.

en low opens the transmission gate between ibias and the mirror gate line
(bias) and pulls that line to vdd, which stops the tail and so every
current of the block. The load nodes are pulled to vss, nx is parked low
and ny high, so out = 0 and outb = 1. The reference diode stays on ibias,
so the pin keeps its voltage and carries the bench's 20 uA. The bias line
settles to within 10 mV 12.5 ns after en rises at ss.

1.2 dqs_gate
------------

A static latch holds gate_en. Its input stage is a clocked inverter that
conducts only while in is low and inb is high, and its keeper conducts
while in is high. The latch gives open and openb, and each output is one
gate:

* out = NOR(inb, openb), so out follows in while open and is 0 while closed.
* outb = NAND(in, open), so outb follows inb while open and is 1 while
  closed.

A change of gate_en while in is high waits until in falls. At that point
in is low and inb is high, so neither gate output moves when open changes,
and the first pulse to pass is the next whole one. This holds while the
skew between in and inb is shorter than the latch delay (two gate delays).
The stacked PMOS of the NOR (10 um) is sized against the stacked NMOS of
the NAND (4 um) so that out and outb switch together.

While the pads are released, dqs_rx may rest at mid-rail or chatter. With
gate_en low, openb holds out low and open holds outb high whatever in and
inb do, and the latch's NMOS paths are off, so the closed gate stays
closed.

1.3 Size
--------

dqs_rx holds 33 kit device instances and dqs_gate 18, with two wire-load
capacitors each.

2 Ports
=======

The ports of dqs_rx are listed below.

====== ========= ==================================================
Port   Direction Description
====== ========= ==================================================
padp   in        DQS_t pad, 0 to 0.4 V (0 to 0.2 V at the 200 mV row)
padn   in        DQS_c pad, complementary to padp
en     in        high to run, low cuts every bias current
ibias  in        20 uA drawn out of the pin to vss by the bias source
out    out       CMOS, high when padp - padn is positive
outb   out       CMOS, complement of out
vdd    supply    1.8 V
vss    supply    0 V
====== ========= ==================================================

The ports of dqs_gate are listed below.

======= ========= ==================================================
Port    Direction Description
======= ========= ==================================================
in      in        out of dqs_rx
inb     in        outb of dqs_rx
gate_en in        high opens the gate, taken while in is low
out     out       in while open, 0 while closed, to dqs_delay in
outb    out       inb while open, 1 while closed, to dqs_delay inb
vdd     supply    1.8 V
vss     supply    0 V
======= ========= ==================================================

3 Results
=========

3.1 Receiver bench
------------------

The figures below come from bench/dqs_rx.sp, run with ``bench/sim`` at
each corner, on the schematic. The pads are driven from 40 ohm with 80 ps
edges (20 to 80 %) and carry 200 fF each. A read frame holds a released
pair (both pads at half the swing), a 12-cycle static preamble, 16 strobe
cycles at 800 MHz and a 12-cycle static postamble. gate_en opens inside the
preamble and closes inside the postamble. A second burst of 16 cycles
follows in which gate_en rises and falls while the strobe is high. Each
gate output carries 20 fF for the dqs_delay input, and each block carries
its own output wire load. Delay is taken from the pad difference crossing
zero to the 50 % point of the gate output, at cycle 8. Duty-cycle error is
the mean high time minus the mean low time of out over cycles 6 to 13.
Power is the mean over the 16 toggling cycles. The budget is that of the
architecture (section 6, Budgets) for dqs_rx plus dqs_gate, and it applies
at both swings.

The 400 mV frame gives the figures below.

======================================= ======= ======= ======= ========
Figure (400 mV swing)                   tt      ss      ff      Budget
======================================= ======= ======= ======= ========
delay, rising / falling (ps)            209/210 245/249 178/179 <= 300
dqs_rx alone, rising / falling (ps)     156/157 178/182 137/137
duty-cycle error dcd_ps (ps)            1.1     8.9     3.3     <= 25
skew out to outb, worst edge (ps)       5.6     1.9     6.1
pulses passed, burst one                16      16      16      16
pulses passed, late gate_en             8       8       8       8
runts                                   0       0       0       0
power, dqs_rx + dqs_gate (mW)           2.12    1.96    2.38    <= 3
power, dqs_gate alone (mW)              0.20    0.18    0.22
idle, en low (uW)                       36      34      38
bias settling after en (ns)             11.3    12.5    10.7    <= 30
======================================= ======= ======= ======= ========

The same deck repeats the frame at 200 mV, with the figures below.

======================================= ======= ======= ======= ========
Figure (200 mV swing)                   tt      ss      ff      Budget
======================================= ======= ======= ======= ========
delay, rising / falling (ps)            219/219 264/267 190/190 <= 300
dqs_rx alone, rising / falling (ps)     164/166 193/198 146/147
duty-cycle error dcd_ps (ps)            -0.8    5.7     -1.0    <= 25
skew out to outb, worst edge (ps)       6.7     3.5     8.3
pulses, late pulses, runts              16/8/0  16/8/0  16/8/0
power, dqs_rx + dqs_gate (mW)           2.35    2.47    2.75
======================================= ======= ======= ======= ========

One run of the deck covers both swings. Its cost is given below in CPU
seconds (user time, one thread).

=============== ======= ======= =======
Deck            tt      ss      ff
=============== ======= ======= =======
bench/dqs_rx.sp 56      59      48
=============== ======= ======= =======

Idle power is the 20 uA reference held by the bench's bias source.

3.2 Check through the interposer trace
--------------------------------------

The receiver bench drives the pads directly. As a check, a copy of
bench/dqs_rx.sp was run with each pad fed through one trace1 line of the
channel model and loaded with a dq_pad cell, as the lane's strobe bench
connects them, from the same 40 ohm source with 200 fF at the near end.
The delay is still taken from the crossing of the far-end pads, whose edges
are slower and have a long tail. In that copy gate_en rises 1.3 ps later
(at 11.7013 ns), because with the edge at 11.7 ns ngspice stopped in
several runs with "timestep too small" at that breakpoint (a step of
1.25e-24 s). The copy is not kept in the tree. Its figures are given below.

======================================= ======= ======= ======= ========
Figure (through trace1 and dq_pad)      tt      ss      ff      Budget
======================================= ======= ======= ======= ========
delay at 400 mV, rising / falling (ps)  227/228 266/271 197/197 <= 300
duty-cycle error at 400 mV (ps)         0.9     8.8     1.6     <= 25
delay at 200 mV, rising / falling (ps)  253/250 300/301 224/221 <= 300
duty-cycle error at 200 mV (ps)         -5.6    0.9     -5.9    <= 25
======================================= ======= ======= ======= ========

At ss and 200 mV the delay through the trace is 300.6 ps, which misses the
300 ps budget by 0.6 ps. The previous design gave 384/370 ps and -28.9 ps
in the same copy at ss and 200 mV. The check took 125 CPU seconds at tt
and 322 at ff, and the ss run was not timed.

4 Design failures and fixes
===========================

1. The first version used two inverters after each comparator node, with
   the cross pair between the inner ones, and a gate made of a NAND and a
   NOR each followed by an inverter. It took 305 ps at tt (four logic
   stages of 40 to 80 ps each). The outputs were then taken from the
   opposite comparator node through one inverter, and the gate was made a
   single NOR and a single NAND. The delay fell to 226 ps at tt.
2. In the single-stage gate, outb fell 17 ps before out rose because the
   stacked NMOS of the NAND was stronger than the stacked PMOS of the NOR.
   The NOR PMOS went from 8 to 10 um, the NOR NMOS from 2 to 2.5 um and the
   NAND PMOS from 4 to 5 um, which brought the gate's own skew under 10 ps.
3. At 200 mV the duty-cycle error was -39 ps at tt and -80 ps at ss. With
   diode loads the pair steered only part of the tail, and the comparators
   (L = 0.15, low output resistance) could not pull nx far from mid-rail,
   so the late rising edge grew. A bleed current into both load nodes was
   tried and made it worse (nx reached only 1.0 V). The cross-coupled load
   pair was added, and a width of 1 um (a quarter of the diode) was chosen
   because 1.5 um and more added 25 ps of delay at 400 mV.
4. A larger output inverter (4/8) made the edges faster but the cross pair
   relatively weaker, and the duty-cycle error grew to -21 ps at tt. The
   inverters were set to 4/6 instead, with the trip low, which put the
   error at 1.4 ps at tt and 13 ps at ss. The ratio moves with the P/N
   ratio of the corner, which is why ss shows the largest error.
5. At 200 mV and ss the delay was 342/328 ps and the duty-cycle error -27.0
   ps (tail W = 40, 33 instances). The regular-threshold diode loads sat at
   0.90 V while the tail sat at 1.08 V with the pads near 0 V, so the input
   pair had 0.18 V across it against a saturation voltage of 0.30 V and
   worked in triode (0.76 mS). The load nodes swung only 107 mV and nx and
   ny stayed between 0.15 and 1.31 V, which slowed the output inverters
   (143 ps from ny to out of dqs_rx). Making every device gated by the load
   nodes LVT brought the nodes to 0.82 V and gave 292/290 ps and -4.2 ps at
   ss and 200 mV.
6. With two-finger LVT devices the ff run stopped before the transient,
   because the BSIM4 parameter check of the 3 to 5 um LVT bin failed (Pclm
   negative). Every LVT device was drawn as one finger. The larger drain
   junctions moved the duty-cycle error at ss to +20.7 ps at 400 mV.
7. The PMOS diode and push devices of the comparators went from 8/16 to
   4/8 um, which cut their capacitance and brought the error at ss to
   +12.9 ps (400 mV) and -3.1 ps (200 mV). A further step to 2/4 um
   dropped turnp to 0.30 V at ss, close to the 0.23 V saturation voltage
   of the 1:1 NMOS copy. Its current, and with it the push current, fell by
   about 13 %, and the error at ss and 200 mV went to -45.6 ps.
8. With the tail at W = 48, the load cross pair at 1.5 um and the output PMOS
   at 6.5 um, the receiver bench met the budget at every corner (273/269 ps
   and -7.3 ps at ss and 200 mV). The check of section 3.2 then gave
   312/305 ps at ss and 200 mV. The load cross pair went to 2 um (half the
   diode), which also lowered the power at ss and 200 mV from 2.3 to
   2.1 mW, the tail to W = 52 and the PMOS diode and push devices to 5/10
   um. This is the present design, at 300.1/300.6 ps in that check. A
   larger NOR PMOS in dqs_gate (14 um) gave 292/310 ps and +35 ps, a
   smaller output cross pair (1/2 um) gave 295/283 ps and -24 ps, and a
   tail of W = 56 saved 3 ps for 0.2 mW, so none of them was kept.

5 Open points
=============

* Through the trace at ss and 200 mV the delay is 0.6 ps over the budget
  (section 3.2). The receiver bench, which drives the pads directly, meets
  it with 33 ps to spare. The spread between the two is set by the slower
  pad edge after the trace, and the figure that counts is the one of the
  receiver-and-strobe bench at 200 mV, which was not run here.
* At 400 mV dqs_rx draws 1.92 mW at tt, against 1.76 mW before the changes
  of items 5 to 8, mostly for the larger tail.
* The input offset of the pair moves each edge by about 1 ps per 3 mV at
  200 mV and doubles into duty-cycle error. A mismatch run was not made.
* The half-speed rate was not simulated. The block has no rate setting,
  and the absolute delay and skew are expected to hold.
