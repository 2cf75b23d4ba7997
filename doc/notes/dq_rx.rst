=======================
Data receiver (dq_rx)
=======================

dq_rx receives one DQ pad without a reference voltage. The pad is compared
with a copy of itself delayed by a res_high_po and cap_mim_m3_1 network, and
a continuous-time comparator with trimmed hysteresis flips on the first peak
of the difference and holds through the ringing that follows. It is a
first-cut schematic of kit transistors with junction areas and estimated
wire loads. At ss a 400 mV step with the trips near 70 mV takes 252 ps from
the pad crossing to out, each trip spans 0 to at least 158 mV in steps of at
most 4.2 mV at every corner, and the block draws 1.29 mW at tt.

1 Design
========

1.1 RC network
--------------

XR_DLY (1.9 kohm) and XC_DLY (100 fF) form node dly. The time constant,
measured with the input device on dly, is 217 ps at tt, 163 ps at ff and
289 ps at ss. half switches XC_HALF onto dly through a 4 um NMOS, which
gives 435 ps at tt (2.0 times). While half is low XC_HALF is held at vss so
that a mode change does not dump charge onto dly. A larger time constant
was tried on the coupled trace (about 0.3 ns). It raised the smallest first
peak by only 5%, because the residue of the previous edge grows with it, and
widened the spread of the delay.

1.2 Comparator
--------------

The input pair is PMOS (W = 40, L = 0.25, nf = 8), pad on XMP_INP and dly on
XMP_INN, each with its well tied to its source and its own tail of 265 uA.
XR_DEG (1.9 kohm) between the two sources degenerates the pair, so the
differential current stays close to linear over the whole trip range. The
pad side drives node o, which is the only high-gain node, against an NMOS
mirror of the dly-side current (XMN_LDN, XMN_LDP). The pad edge is fast and
its side has low impedance, so the drain swing of o kicks the pad and not
the RC node. XC_NEUT (27 fF) from pad to the mirror input cancels the Cgd
kick of XMP_INP on o, which otherwise held o back for about 40 ps at each
edge.

A NOR gate turns o into the state st, and two more inverters give sb and
out. The NOR's second input is hold, which is high while rst is high or en
is low, so st and out are forced low.

1.3 Trip DACs
-------------

Each side has a 6-bit binary DAC of PMOS units biased from pb, the same
mirror line and the same unit device (W = 1, L = 0.35) as the tails, so the
DAC current is a fixed fraction of the pair current. The LSB is two units
in series, 0.45 of a unit (within 2% at every corner), and bits 1 to 5 are
1 to 16 units with code switches scaled with the bit. The state steers the
DACs:

* st low: the rising DAC enters o and the falling DAC is dumped to vss. out
  rises when pad - dly exceeds Vtr.
* st high: the falling DAC enters the mirror input and the rising DAC is
  dumped. out falls when pad - dly goes below -Vtf.

Both DACs run all the time, so their currents do not settle at a state
change, and the change of steering adds positive feedback once st moves.
The systematic offset of the mirror (o sits below the mirror input at the
trip) is cancelled by making XMN_LDP 2% wider than XMN_LDN.

1.4 Bias, enable and reset
--------------------------

The bench sink draws 20 uA from ibias through the series switch XMN_BEN
into the diode XMP_BIAS (four units). en low opens the switch, parks pb at
vdd so that every tail and DAC unit is off, holds ibias near vss so that the
sink draws from vss and not from vdd, and parks o at vss. The mirror line
carries 190 units of 0.35 um^2, about 0.56 pF of gate by estimate, and
comes within 10 mV of its final value 19 to 20 ns after en rises.

rst does not act on o, and en only parks it at vss while the bias is off.
A first version pulled o to vdd, which drove the pad-side device backwards
through XR_DEG into the load diode (see section 6). With en low the block
draws 2.2 nA from vdd at tt, 15 nA at ss and 6.6 nA at ff.

The time constants above, the settling time and the current with en low
come from short scratch benches that are not in the tree. No deck of the
project measures them yet.

2 Ports
=======

The ports are listed below in the order of the subcircuit line.

=========== ========= =========================================================
Port        Direction Description
=========== ========= =========================================================
pad         in        pad voltage, 0 to 0.4 V (0.2 V at the low-swing test)
out         out       CMOS, high when the pad has most recently risen
en          in        high enables, low cuts every bias current and holds out low
rst         in        high holds the state and out low
half        in        high doubles the RC time constant
tr0 .. tr5  in        rising trip code, tr0 the LSB
tf0 .. tf5  in        falling trip code, tf0 the LSB
ibias       in        20 uA drawn out of the pin by an external sink
vdd, vss    supply    1.8 V and ground
=========== ========= =========================================================

The internal node dly can be probed as ``v(x<inst>.dly)``. Estimated wire
loads are 8 fF on out (50 um) and 20 fF on each code line (150 um). They
are removed when the block is drawn.

3 Figures
=========

The figures below are from the schematic with the corner headers of
``bench/sim``. The delay is taken from the pad crossing 0.2 V to out
crossing vdd/2, with code 21 on both sides.

=============================== ======= ======= ======= ====================
Figure                          tt      ss      ff      Deck
=============================== ======= ======= ======= ====================
Rising trip, code 20 (mV)       57.7    71.4    47.5    dq_rx_trip.sp
Falling trip, code 20 (mV)      62.3    71.4    57.0    dq_rx_trip.sp
Rising range, codes 0 to 63     178.6   197.0   159.9   dq_rx_trip.sp, sweep
Falling range, codes 0 to 63    186.4   203.2   168.4   dq_rx_trip.sp, sweep
Largest step (mV)               3.43    4.18    3.17    dq_rx_trip.sp, sweep
Smallest step (mV)              2.20    1.97    1.97    dq_rx_trip.sp, sweep
Sweep CPU time (s)              60      68      59      dq_rx_trip.sp, sweep
Delay, rising (ps)              202     252     161     dq_rx_delay.sp
Delay, falling (ps)             186     245     157     dq_rx_delay.sp
Delay, half, rising (ps)        199     251     158     dq_rx_delay.sp
Delay, half, falling (ps)       182     239     152     dq_rx_delay.sp
First peak, stand-in (mV)       305     329     277     dq_rx_delay.sp
Second peak, stand-in (mV)      0.4     0.2     0.7     dq_rx_delay.sp
First peak, half (mV)           346     357     328     dq_rx_delay.sp
Static power, en high (mW)      1.29    1.23    1.49    dq_rx_delay.sp
First peak, trace (mV)          167     173     155     dq_rx_lane.sp
Hold excursion, trace (mV)      56.2    55.6    55.3    dq_rx_lane.sp
Bit errors, 126 bits            0       0       0       dq_rx_lane.sp
Delay on the trace (ps)         214-314 280-460 170-254 dq_rx_lane.sp
=============================== ======= ======= ======= ====================

The stand-in channel of ``dq_rx_delay.sp`` is a lossless 50 ohm line, on
which a 40 ohm driver hardly rings, so its second peak is near zero. The
lane deck uses the project's coupled trace with both neighbours on PRBS7
from other seeds. There the hold excursion (ringing and crosstalk together,
against the bit's own level) is 55 to 56 mV, and the smallest first peak
exceeds twice that by 44 to 62 mV at every corner. The lane deck ran with
code 26 on both sides (76 and 81 mV at tt, 93 mV at ss, 63 and 73 mV at ff),
the trip that trim would set a third of the way into that window.

Selected codes of the sweep are listed below, in mV. The falling trip is
printed as a positive number.

====== ====== ====== ====== ====== ====== ======
Code   tt r   tt f   ss r   ss f   ff r   ff f
====== ====== ====== ====== ====== ====== ======
0      -0.1   0.1    1.4    -1.4   -1.9   1.9
1      2.6    2.6    4.5    1.8    0.1    4.0
8      21.7   25.1   28.1   28.1   17.5   23.6
16     45.4   49.8   56.9   57.1   37.2   46.0
21     60.4   65.0   74.8   74.8   49.9   59.5
32     93.7   98.6   113.4  113.4  78.7   89.5
48     139.7  145.6  162.7  164.2  120.5  132.0
63     178.4  186.5  198.3  201.8  158.1  170.3
====== ====== ====== ====== ====== ====== ======

4 Measurement method
====================

The trip deck forces dly from the bench, moves pad and dly about 0.2 V in
opposite directions, and takes each trip from a DC sweep of pad - dly in
0.25 mV steps that follows the present state up to the fold where out
crosses vdd/2. The rising side is swept with tf at 0 and the falling side
with tr at 0, so each sweep starts where only one state is stable. A trip
therefore carries up to 0.25 mV of grid error, and a step up to 0.5 mV.
Between a common mode of 0.1 and 0.3 V the trips move by at most 6 mV (at
code 63). At 0 V, where dly is driven below ground, the highest rising trip
rises by 24 mV.

In the lane deck, delays are found on the linearised 2 ps time grid and
out is checked 0.85 ns after each bit is launched.

5 Offset
========

A mismatch run of 20 seeds at tt, made by hand with MC_MM_SWITCH = 1 in
the corner header and the trip deck at code 0, gave a mean of 5.9 mV and a
sigma of 12 mV, against the budget of 4 mV. By the kit's mismatch
coefficient the input pair alone gives 2.6 mV. Runs with the NMOS or the
PMOS mismatch turned off (with loads of L = 0.5 at the time) put about
4 mV on the NMOS mirror and 5.5 mV on the PMOS side, where the split tails
add to the pair. The degeneration that keeps the trip range linear lowers
the pair's transconductance, so a mismatch current in the loads or tails
is referred to the input at about twice its value. With the loads at
L = 0.5 the sigma fell to 7.5 mV, but the rising delay at ss rose to
299 ps, so the faster loads were kept. This budget is not met.

6 Design failures and fixes
===========================

The failures below were met in this order.

1. A ramp on the pad through the RC read 40 to 50 mV of comparator delay
   as trip. The time constant is 0.2 ns, so a slow sweep of the difference
   would need volts of pad swing. The trip deck now forces dly and uses DC
   sweeps.
2. DAC bits drawn as one device with 4 or 8 fingers gave 4.5 and 7.9 units,
   and the trip fell from code 31 to 32. Every bit is now built from copies
   (m) of the one unit finger, with code switches scaled with the bit.
3. A single long device for the half-unit LSB moved between 0.40 and 0.49
   of a unit over corners. Two units in series hold 0.45 within 2%.
4. With two mirrors in the pull-up path of a second stage, the rising range
   exceeded the falling one by 9% and the trip at code 0 was 8 to 14 mV.
   This went with the fix of failure 5, and the rest is cancelled by the 2%
   in XMN_LDP.
5. The first cut took 550 ps. Its d nodes carried long, wide mirror gates
   (poles near 90 ps) and its output node swung rail to rail through a
   second stage. The comparator is now a single stage with o on the pad
   side, the inverter chain is sized for fan-out near 3, XC_NEUT cancels the
   Cgd kick, and the tails were raised from 40 to 60 units.
6. With en low the block drew 231 uA. The pull-up on o drove XMP_INP
   backwards through XR_DEG and XMP_INN into the load diode. The state is
   now forced by the NOR gate and o is parked at vss, which leaves 2 to
   15 nA.
7. Transient runs stopped with "timestep too small" in quiet intervals, on
   the branches of code and reset sources. The decks now drive the codes
   through 200 ohm, integrate with gear, and the stand-in line is 16 LC
   sections instead of the ideal T element.
8. On the coupled trace at ss with trips near 93 mV, the weakest edges came
   out up to 580 ps after the pad and four checks failed. The higher tail
   current of failure 5 brought the worst delay to 460 ps with no failed
   check.
9. The first mismatch run gave a sigma of 33 mV because the mirror arrays
   used m without mult, so each array drew the mismatch of one unit. Every
   array now sets mult equal to m.

7 Open items
============

* Offset sigma is 12 mV at tt against 4 mV (section 5).
* The delay on the trace spreads from 280 to 460 ps at ss with trim-level
  trips, because the smallest first peaks leave 80 mV of overdrive. This is
  data-dependent jitter that the eye budget of the lane must carry.
* The 200 mV swing row, mismatch at ss and ff, the half-speed mode on the
  trace and layout were not run.
* The mirror line carries about 0.56 pF of gate, a little over the 0.5 pF
  guide, and settles in 20 ns against the 30 ns limit.
