=======================
Data receiver (dq_rx)
=======================

dq_rx receives one DQ pad without a reference voltage. The pad is compared
with a copy of itself delayed by a res_high_po and cap_mim_m3_1 network, and
a continuous-time comparator with trimmed hysteresis flips on the first peak
of the difference and holds through the ringing that follows. It is a
schematic of kit transistors with junction areas and estimated wire loads.
At ss a 400 mV step with the trips a third of the way up their range (code
21, 90 to 95 mV) takes at most 287 ps from the pad crossing to out. Each
trip spans 0 to at least 200 mV in steps of at most 4.7 mV at every corner,
and the block draws 1.44 mW at tt.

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
XMP_INN, each with its well tied to its source and its own tail of 296 uA
(50 units). XR_DEG (1.7 kohm) between the two sources degenerates the pair,
so the differential current stays close to linear over the whole trip
range. At the top code the DAC moves about 95 uA of each tail from one side
to the other. The pad side drives node o, which is the only high-gain node,
against an NMOS mirror of the dly-side current (XMN_LDN, XMN_LDP). The pad
edge is fast and its side has low impedance, so the drain swing of o kicks
the pad and not the RC node. XC_NEUT (27 fF) from pad to the mirror input
cancels the Cgd kick of XMP_INP on o, which otherwise held o back for about
40 ps at each edge.

A NOR gate turns o into the state st, and two more inverters give sb and
out. The NOR's second input is hold, which is high while rst is high or en
is low, so st and out are forced low.

1.3 Trip DACs
-------------

Each side has a 6-bit binary DAC of PMOS units biased from pb, the same
mirror line and the same unit device (W = 1, L = 0.35) as the tails, so the
DAC current is a fixed fraction of the pair current and the range and step
track the pair over temperature. A unit carries 6.7 uA. The LSB is two
units in series with the lower device's well on its own source, which gives
0.48 to 0.51 of a unit over the corners and the drain range. Bits 1 to 5
are 1 to 16 units with code switches scaled with the bit. The top code
draws about 190 uA. The steering switches (W = 4) pass it with enough drop
left for the units to stay saturated at ss. The state steers the DACs:

* st low: the rising DAC enters o and the falling DAC is dumped to vss. out
  rises when pad - dly exceeds Vtr.
* st high: the falling DAC enters the mirror input and the rising DAC is
  dumped. out falls when pad - dly goes below -Vtf.

Both DACs run all the time, so their currents do not settle at a state
change, and the change of steering adds positive feedback once st moves.
The systematic offset of the mirror (o sits below the mirror input at the
trip) is reduced by making XMN_LDP 2% wider than XMN_LDN. At code 0 both
trips sit 1.1 mV above zero at tt, 3.3 mV at ss and 0.8 mV below at ff.

1.4 Bias, enable and reset
--------------------------

The bench sink draws 20 uA from ibias through the series switch XMN_BEN
into the diode XMP_BIAS (three units). en low opens the switch, parks pb at
vdd so that every tail and DAC unit is off, holds ibias near vss so that the
sink draws from vss and not from vdd, and parks o at vss. The mirror line
carries 169 units of 0.35 um^2 (3 in the diode, 100 in the tails and 33 in
each DAC). Scaled from the first cut's estimate of 0.56 pF for 190 units,
that is about 0.50 pF of gate. The first cut's line came within 10 mV of
its final value 19 to 20 ns after en rises. The present line has 11% less
gate on a diode of three units instead of four, and its settling was not
measured again.

rst does not act on o, and en only parks it at vss while the bias is off.
A first version pulled o to vdd, which drove the pad-side device backwards
through XR_DEG into the load diode (see section 6). With en low the first
cut drew 2.2 nA from vdd at tt, 15 nA at ss and 6.6 nA at ff. The enable
circuit is unchanged, and this current was not measured again.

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
are removed when the block is drawn. The subcircuit holds 90 kit device
instances and 13 wire-load capacitors.

3 Figures
=========

The figures below are from the schematic with the corner headers of
``bench/sim``. The delay is taken from the pad crossing 0.2 V to out
crossing vdd/2, with code 21 on both sides, which is a third of the range.
The trip range must reach the smallest first peak at 400 mV plus three
sigma of offset, about 205 mV at tt, 210 mV at ss and 190 mV at ff.

=============================== ======= ======= ======= ====================
Figure                          tt      ss      ff      Deck
=============================== ======= ======= ======= ====================
Rising trip, code 63 (mV)       231.1   275.7   200.1   dq_rx_trip.sp, sweep
Falling trip, code 63 (mV)      232.3   259.4   208.8   dq_rx_trip.sp, sweep
Rising trip, code 21 (mV)       77.1    95.2    64.4    dq_rx_trip.sp, sweep
Falling trip, code 21 (mV)      78.9    90.1    71.7    dq_rx_trip.sp, sweep
Largest step (mV)               3.87    4.67    3.56    dq_rx_trip.sp, sweep
Smallest step (mV)              2.99    3.39    2.88    dq_rx_trip.sp, sweep
Sweep CPU time (s)              17.9    14.5    19.7    dq_rx_trip.sp, sweep
Delay, rising (ps)              229     287     182     dq_rx_delay.sp
Delay, falling (ps)             209     273     177     dq_rx_delay.sp
Delay, half, rising (ps)        224     285     178     dq_rx_delay.sp
Delay, half, falling (ps)       202     264     169     dq_rx_delay.sp
First peak, stand-in (mV)       304     328     275     dq_rx_delay.sp
Second peak, stand-in (mV)      0.3     0.2     0.6     dq_rx_delay.sp
First peak, half (mV)           345     357     327     dq_rx_delay.sp
Static power, en high (mW)      1.44    1.37    1.65    dq_rx_delay.sp
Delay deck CPU time (s)         15.7    18.4    16.3    dq_rx_delay.sp
First peak, trace (mV)          166     171     154     dq_rx_lane.sp
Hold excursion, trace (mV)      55.8    55.4    54.9    dq_rx_lane.sp
Bit errors, 126 bits            0       0       0       dq_rx_lane.sp
Delay on the trace (ps)         220-336 288-464 182-258 dq_rx_lane.sp
Energy, PRBS7 (pJ/bit)          0.92    0.88    1.01    dq_rx_lane.sp
Lane deck CPU time (s)          57.0    54.5    51.7    dq_rx_lane.sp
=============================== ======= ======= ======= ====================

The smallest top is the rising trip at ff, 5% above its 190 mV. The tops
at tt and ss clear theirs by 13% and 24%. At ss the trip slope falls from
about 4.4 mV a code in the lower half to 4.1 mV (rising) and 3.7 mV
(falling) in the top quarter, which is the only marked curvature. Every
table is monotonic, and the largest step falls at code 30 at ss. Static power includes the ibias mirror, so at
1.6 Gb/s the block takes 0.90 pJ/bit at tt before switching. The energy
row of the lane deck adds the switching on PRBS7. At ss it is the mean
supply current that the deck printed (i_data), times vdd and the unit
interval, because the energy line of that run failed.

The stand-in channel of ``dq_rx_delay.sp`` is a lossless 50 ohm line, on
which a 40 ohm driver hardly rings, so its second peak is near zero. The
lane deck uses the project's coupled trace with both neighbours on PRBS7
from other seeds, with code 21 on both sides. There the hold excursion
(ringing and crosstalk together, against the bit's own level) is about
55 mV at every corner.

Selected codes of the sweep are listed below, in mV. The falling trip is
printed as a positive number.

====== ====== ====== ====== ====== ====== ======
Code   tt r   tt f   ss r   ss f   ff r   ff f
====== ====== ====== ====== ====== ====== ======
0      1.1    -1.1   3.3    -3.3   -0.8   0.8
1      4.5    2.3    7.4    1.1    2.1    3.6
8      28.5   29.3   36.6   32.6   23.3   27.6
16     58.2   59.9   72.6   68.1   48.4   54.9
21     77.1   78.9   95.2   90.1   64.4   71.7
32     118.5  120.1  144.6  137.4  100.3  108.6
48     177.6  178.7  214.7  203.4  152.6  160.9
63     231.1  232.3  275.7  259.4  200.1  208.8
====== ====== ====== ====== ====== ====== ======

4 Measurement method
====================

The trip deck forces dly from the bench, moves pad and dly about 0.2 V in
opposite directions, and takes each trip from a DC sweep of pad - dly that
follows the present state up to the fold where out crosses vdd/2. The
rising side is swept with tf at 0 and the falling side with tr at 0, so
each sweep starts 20 mV on the far side of zero, where only one state is
stable. A source of the bench maps the swept index onto the difference in
two segments. Ten coarse points reach a window that opens 2 mV short of the
previous code's trip, and the window is crossed in steps of 0.1 mV over
16 mV. A fold outside the window repeats that code with a fine sweep from
the start, and the deck prints the count of repeats as retries (0 in every
run above). A trip therefore carries up to 0.1 mV of grid error, and a step
up to 0.2 mV. With sweep=0 the deck measures one pair of codes with a fine
sweep over -0.4 to 0.4 V. The first cut's trips at tt came out within
0.2 mV of the former 0.25 mV sweep in 18 CPU seconds instead of 63.

Between a common mode of 0.1 and 0.3 V the first cut's trips moved by at
most 6 mV (at code 63). At 0 V, where dly is driven below ground, the
highest rising trip rose by 24 mV. The common-mode check was not repeated
on the present design.

In the lane deck, delays are found on the linearised 2 ps time grid and
out is checked 0.85 ns after each bit is launched. Energy is the mean
supply current over the 127 bits times vdd and the unit interval.

5 Offset
========

The untrimmed offset is the midpoint of the two trips at code 0. It was
measured at tt on 20 mismatch samples (seeds 1 to 20 of ngspice's rndseed)
with the sweep=0 trip deck and MC_MM_SWITCH = 1 in a copy of the tt header.
The same seeds were run on the first cut with its own deck (the former
0.25 mV sweep) for comparison, and the results are listed below.

========== ========= ========== ==============
Design     Mean (mV) Sigma (mV) Range (mV)
========== ========= ========== ==============
First cut  0.3       11.2       -21.7 to 16.8
Present    1.1       9.9        -17.0 to 15.5
========== ========= ========== ==============

The budget is sigma at most 12 mV. The first cut's own run of 20 seeds
gave 12 mV. By the kit's mismatch coefficient the input pair alone gives
2.6 mV. Earlier runs with the NMOS or the PMOS mismatch turned off (with
loads of L = 0.5 at the time) put about 4 mV on the NMOS mirror and 5.5 mV
on the PMOS side, where the split tails add to the pair. The degeneration
lowers the pair's transconductance, so a mismatch current in the loads or
tails is referred to the input at about twice its value. The shorter
XR_DEG of the present design lowers that factor. With the loads at
L = 0.5 the sigma fell to 7.5 mV, but the rising delay at ss rose to
299 ps, so the faster loads were kept. Mismatch at ss and ff was not run.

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
10. The first cut's tops were 179 mV at tt, 197 mV at ss and 160 mV at ff,
    below the smallest first peak plus three sigma of offset (205, 210 and
    190 mV), so a comparator offset could clip one side's trim window at
    the DAC's top. The unit current was raised from 5 to 6.7 uA by a diode
    of three units in place of four, with the tails cut from 60 to 45 units
    to hold the pair current. The steering switches were widened from
    W = 2 to W = 6 (see failure 11). This first attempt overshot, with a
    rising top of 321 mV at ss and a largest step of 5.55 mV.
11. The first cut's range at ss had been held down by compression, with
    2.4 mV a code in the top quarter against 3.5 mV lower down. At code 63
    near the trip, the W = 2 steering switch XMP_RON took 0.5 V and left the
    DAC units 0.19 V, so they ran in triode. W = 6 removed the compression
    (failure 10), and with XR_DEG cut to 1.55 kohm the second attempt gave
    tops of 232, 269 and 203 mV and a largest step of 4.86 mV.
12. The second attempt took 304 ps at ss with code 21. At the same trip of
    93 mV the first cut took 266 ps. The steering switch set the loss, at
    263 ps for W = 2, 274 ps for W = 3, 285 ps for W = 4 and 304 ps for
    W = 6, because the switch joins the capacitance of node nr to o while
    the rising DAC is on. Driving XMP_RON from out instead of st, which
    delays its Cgd kick, gained 15 ps on the falling edge only and was not
    kept. W = 3 left 26% of compression at ss. The third attempt (W = 4)
    took 285 ps but its rising top at ff fell to 196 mV.
13. The present design keeps W = 4, raises the tails to 50 units (296 uA),
    which gains speed and keeps the pair linear at the top code, and sets
    XR_DEG to 1.7 kohm. It takes 287 ps at ss with a rising top of 200 mV at
    ff and a largest step of 4.67 mV.
14. With the LSB at 0.45 of a unit, the steps alternated between 0.45 and
    0.55 of a unit, 10% above the mean, which the wider range could not
    afford at ss. Tying the lower LSB device's well to its own source
    removes its body effect and brings the LSB to 0.48 to 0.51 of a unit.
15. The trip sweep took 62 to 68 CPU seconds a corner with a 0.25 mV grid,
    and its steps carried up to 0.5 mV of grid error. The two-segment sweep
    of section 4 takes 14 to 20 seconds with a 0.1 mV grid. The delay and
    lane decks now end their control blocks with quit.

7 Open items
============

* The rising top at ff clears its 190 mV by 5%, short of the 10% aimed
  for. A wider range raises the ss step past 5 mV, because the trip range
  follows XR_DEG (res_high_po, 1.41 times from ff to ss with temperature)
  while the bias current is fixed.
* The delay at ss is 287 ps against 300 ps, with 4% of margin.
* The settling of the bias line and the current with en low were not
  measured on the present design.
* The delay on the trace spreads from 288 to 464 ps at ss with trim-level
  trips, because the smallest first peaks leave about 80 mV of overdrive.
  This is data-dependent jitter that the eye budget of the lane must carry.
* The 200 mV swing row, mismatch at ss and ff, the half-speed mode on the
  trace and layout were not run.
