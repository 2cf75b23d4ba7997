===========================================
Strobe receiver and gate (dqs_rx, dqs_gate)
===========================================

dqs_rx turns the low-swing strobe pair (DQS_t on padp, DQS_c on padn, 0 to
0.4 V) into complementary CMOS signals, and dqs_gate passes them to
dqs_delay only between the preamble and the postamble, in whole pulses.
Both are first-cut schematics of kit transistors with junction areas and
estimated wire loads. At the slow corner the pair takes 260 ps from the pad
crossing to the gate output, with 13 ps of duty-cycle error and 2.0 mW at
tt.

1 Design
========

1.1 dqs_rx
----------

The pads sit between 0 and 0.4 V, so the input pair is PMOS (W = 16,
L = 0.15), with its bulk tied to the common source to keep the tail node
low. The tail is a 20:1 copy of the diode-connected PMOS that carries the
20 uA drawn from ibias, about 400 uA. The pair works into NMOS diode loads
with a cross-coupled NMOS pair at a quarter of the diode's width, which
adds gain so that a 200 mV swing still steers most of the tail.

Two current comparators follow. Node nx is pulled down by a 2:1 NMOS copy
of the padp-side current and pulled up by a 2:1 PMOS copy of the padn-side
current, taken through a 1:1 NMOS copy and a PMOS diode (turnn). Node ny is
its mirror image. Once the pair has switched, one comparator device is off
and the node sits at a rail, so the comparators draw no static current and
swing rail to rail. Static current is the tail (350 uA) and the one
conducting turn branch (270 uA), 0.64 mA with the reference at tt.

The outputs are single inverters, out from ny and outb from nx, joined by a
cross-coupled inverter pair a third of their size. The pull-up of a
comparator node passes one more mirror than its pull-down, so nx and ny
rise 20 to 35 ps later than they fall. Because the two halves are mirror
images, that difference shows as skew between out and outb and, after the
gate, as duty-cycle error. The cross pair averages the two edges, and the
output inverters are NMOS-heavy (4/6) so that their trip sits low and meets
the late rising edge early.

en low opens the transmission gate between ibias and the mirror gate line
(bias) and pulls that line to vdd, which stops the tail and so every
current of the block. The load nodes are pulled to vss, nx is parked low
and ny high, so out = 0 and outb = 1. The reference diode stays on ibias,
so the pin keeps its voltage and carries the bench's 20 uA. The bias line
settles to within 10 mV 10 ns after en rises at ss.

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
Power is the mean over the 16 toggling cycles.

======================================= ======= ======= ======= ========
Figure (400 mV swing)                   tt      ss      ff      Budget
======================================= ======= ======= ======= ========
delay, rising / falling (ps)            228/229 253/260 195/197 <= 300
dqs_rx alone, rising / falling (ps)     175/176 187/189 154/153
duty-cycle error dcd_ps (ps)            1.4     13.1    5.0     <= 25
skew out to outb, worst edge (ps)       5.5     3.7     5.3
pulses passed, burst one                16      16      16      16
pulses passed, late gate_en             8       8       8       8
runts                                   0       0       0       0
power, dqs_rx + dqs_gate (mW)           1.96    1.99    2.27    <= 3
power, dqs_gate alone (mW)              0.20    0.18    0.22
idle, en low (uW)                       36      34      38
bias settling after en (ns)             9.0     10.1    8.4     <= 30
======================================= ======= ======= ======= ========

The same deck repeats the frame at 200 mV. The budget rows apply at
400 mV, and the 200 mV figures are given for the receiver-and-strobe bench.

======================================= ======= ======= =======
Figure (200 mV swing)                   tt      ss      ff
======================================= ======= ======= =======
delay, rising / falling (ps)            259/252 342/328 215/213
duty-cycle error dcd_ps (ps)            -13.8   -27.0   -3.8
skew out to outb, worst edge (ps)       13.8    22.0    10.0
pulses, late pulses, runts              16/8/0  16/8/0  16/8/0
power, dqs_rx + dqs_gate (mW)           2.61    2.56    3.03
======================================= ======= ======= =======

Idle power is the 20 uA reference held by the bench's bias source. Half
speed (400 MHz), mismatch and extracted layout were not run.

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

5 Open points
=============

* At 200 mV and ss the duty-cycle error is -27 ps and the delay 342 ps.
  Neither is a budget row at that swing, but the error offsets odd bits
  from even ones in the rx200 row, so it must be checked there with
  dqs_delay.
* The input offset of the pair moves each edge by about 1 ps per 3 mV at
  200 mV and doubles into duty-cycle error. A mismatch run was not made.
* The tail runs at 350 uA rather than 400 uA because its drain sits lower
  than the reference's. The figures above include this.
* The half-speed rate was not simulated. The block has no rate setting,
  and the absolute delay and skew are expected to hold.
