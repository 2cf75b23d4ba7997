=======================
Data receiver (dq_rx)
=======================

dq_rx receives one DQ pad without a reference voltage. The pad is compared
with a copy of itself delayed by a res_high_po and cap_mim_m3_1 network, and
a continuous-time comparator with trimmed hysteresis flips on the first peak
of the difference and holds through the ringing that follows. It is drawn
(section 7); the wires that leave it are estimated in the lane top.
At ss a 400 mV step with both trips at mid-range (code 32) takes at most
264 ps from the pad crossing to out (``rx_step.sp``, limit 300 ps). Each
trip spans 0 to at least 212 mV in steps of at most 4.9 mV at every
corner, and the block draws 2.52 mW at tt.

1 Design
========

1.1 RC network
--------------

XR_DLY (1.9 kohm) and XC_DLY (100 fF) form node dly. The time constant,
measured with the former 40 um input device on dly, is 217 ps at tt,
163 ps at ff and 289 ps at ss. The present 30 um device has about 2 fF
less gate, and the time constant was not measured again. half switches XC_HALF onto dly through a 4 um NMOS, which
gives 435 ps at tt (2.0 times). While half is low XC_HALF is held at vss so
that a mode change does not dump charge onto dly. A larger time constant
was tried on the coupled trace (about 0.3 ns). It raised the smallest first
peak by only 5%, because the residue of the previous edge grows with it, and
widened the spread of the delay.

1.2 Comparator
--------------

The input pair is PMOS (W = 30, L = 0.25, nf = 6), pad on XMP_INP and dly on
XMP_INN, each with its well tied to its source and its own tail of 64
units (530 uA at tt). XR_DEG (1.42 kohm at tt) between the two sources
degenerates the pair, so the differential current stays close to linear
over most of the trip range. At the top code the DAC moves about 240 uA
from one side to the other at tt. The pad side drives node o, which is the
only high-gain node, against an NMOS mirror of the dly-side current
(XMN_LDN, XMN_LDP). The pad
edge is fast and its side has low impedance, so the drain swing of o kicks
the pad and not the RC node. XC_NEUT (27 fF) from pad to the mirror input
cancels the Cgd kick of XMP_INP on o, which otherwise held o back for about
40 ps at each edge.

o swings between about 0.25 and 1.2 V. An inverter (XMP_DEC, XMN_DEC) with
its threshold near the middle of that swing turns o into the state st. A
NAND gate of st and holdb gives sb, and XMP_DRV and XMN_DRV give out. hold
is high while rst is high or en is low, so sb is forced high and out low.
The state st drives only two steering gates and the NAND, so the gate
load on o is 15 um of width. The header XMP_DECEN opens while en is low
and XMN_DECEN then holds st low. The header costs about 9 ps at ss.

1.3 Trip DACs
-------------

Each side has a 6-bit binary DAC of PMOS units biased from pb, the same
mirror line and the same unit device (W = 1, L = 0.35) as the tails, so the
DAC current is a fixed fraction of the pair current and the range and step
track the pair over temperature. A unit carries 10 uA. The LSB is two
units in series with the lower device's well on its own source, which gives
0.48 to 0.51 of a unit over the corners and the drain range. Bits 1 to 5
are 1 to 16 units with code switches scaled with the bit. The top code
would draw 315 uA, and draws about 240 uA at tt, because the steering
switches (W = 4) leave the units in triode at the top codes. Wider
switches remove this compression but load o (section 6, failure 21), so
the compression is accepted and the range is set with it. The state
steers the DACs:

* st low: the rising DAC enters o and the falling DAC is dumped to vss. out
  rises when pad - dly exceeds Vtr.
* st high: the falling DAC enters the mirror input and the rising DAC is
  dumped. out falls when pad - dly goes below -Vtf.

Both DACs run all the time, so their currents do not settle at a state
change, and the change of steering adds positive feedback once st moves.
The systematic offset of the mirror (o sits below the mirror input at the
trip) is reduced by making XMN_LDP 3% wider than XMN_LDN. At code 0 both
trips sit 2.2 mV below zero at tt, 4.6 mV above at ss and 8.6 mV below at
ff.

1.4 Bias, enable and reset
--------------------------

The bench sink draws 20 uA from ibias through the series switch XMN_BEN
into the diode XMP_BIAS (two units). en low opens the switch, parks pb at
vdd so that every tail and DAC unit is off, holds ibias near vss so that the
sink draws from vss and not from vdd, and parks o at vss. The mirror line
carries 196 units of 0.35 um^2 (2 in the diode, 128 in the tails and 33 in
each DAC). pb comes within 10 mV of its final value 26.5 ns after en rises
at ss and 23.4 ns at ff, against 19.0 and 17.4 ns for the design with a
diode of three units and 50-unit tails, on the same scratch bench. The
limit is 30 ns.

While rst is high and en is high, XMP_ORST and XMP_OEN in series pull o
high, which sets st low. They overcome the falling DAC at code 63 within
about 2 ns at ss. The pull-up is cut while en is low, because a pull-up
on o with the bias off drives XMP_INP backwards through XR_DEG into the
load diode (see section 6, failure 6). With en low and the pad low, the
block drew 163 nA from vdd at ss and 41 nA at ff with every code at 1, st
stayed below 4 mV and out below 0.1 mV. While rst was high after en rose,
out stayed below 1.5 mV and st stayed low through a pad pulse.

The time constants above, the settling time and the figures with en low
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
are removed when the block is drawn. The subcircuit holds 96 kit device
instances and 13 wire-load capacitors.

3 Figures
=========

The figures below are from the schematic with the corner headers of
``bench/sim``. The delay of ``rx_step.sp`` is taken from the pad crossing
0.2 V to out crossing vdd/2 with code 32 on both sides, a 40 ohm source
with 80 ps edges and a 15 fF MIM load on out. The other delay rows use
code 21, a third of the range. The trip range must reach the smallest
first peak at 400 mV plus three sigma of offset, about 205 mV at tt,
210 mV at ss and 190 mV at ff. CPU times are user plus system seconds of
one ngspice thread on a shared machine.

=============================== ======= ======= ======= ====================
Figure                          tt      ss      ff      Deck
=============================== ======= ======= ======= ====================
Step delay, rising (ps)         214     260     167     rx_step.sp, signoff
Step delay, falling (ps)        227     264     253     rx_step.sp, signoff
Step delay, rising (ps)         210     257     159     rx_step.sp, sim
Step delay, falling (ps)        222     261     233     rx_step.sp, sim
Supply current, code 32 (mA)    1.50    1.46    1.61    rx_step.sp, sim
Step deck CPU time (s)          7.3     7.7     6.9     rx_step.sp, sim
Rising trip, code 63 (mV)       219.8   226.9   203.7   dq_rx_trip.sp, sweep
Falling trip, code 63 (mV)      238.1   213.2   244.6   dq_rx_trip.sp, sweep
Rising range (mV)               222.0   222.3   212.3   dq_rx_trip.sp, sweep
Falling range (mV)              235.9   217.8   236.0   dq_rx_trip.sp, sweep
Rising trip, code 32 (mV)       124.7   138.3   110.1   dq_rx_trip.sp, sweep
Falling trip, code 32 (mV)      137.2   130.6   138.4   dq_rx_trip.sp, sweep
Largest step (mV)               4.46    4.86    4.25    dq_rx_trip.sp, sweep
Smallest step (mV)              2.20    1.92    2.20    dq_rx_trip.sp, sweep
Sweep CPU time (s)              20.6    19.7    51.4    dq_rx_trip.sp, sweep
Delay, rising (ps)              175     219     132     dq_rx_delay.sp
Delay, falling (ps)             183     222     169     dq_rx_delay.sp
Delay, half, rising (ps)        172     218     129     dq_rx_delay.sp
Delay, half, falling (ps)       178     218     160     dq_rx_delay.sp
First peak, stand-in (mV)       312     337     281     dq_rx_delay.sp
Second peak, stand-in (mV)      0.3     0.2     0.5     dq_rx_delay.sp
First peak, half (mV)           352     363     332     dq_rx_delay.sp
Static power, en high (mW)      2.52    2.35    2.91    dq_rx_delay.sp
Delay deck CPU time (s)         19.4    18.3    18.1    dq_rx_delay.sp
First peak, trace (mV)          171     176     157     dq_rx_lane.sp
Hold excursion, trace (mV)      56.1    56.0    56.3    dq_rx_lane.sp
Bit errors, 126 bits            0       0       0       dq_rx_lane.sp
Delay on the trace (ps)         188-286 228-362 134-272 dq_rx_lane.sp
Energy, PRBS7 (pJ/bit)          1.50    1.39    1.72    dq_rx_lane.sp
Lane deck CPU time (s)          52.2    51.6    49.0    dq_rx_lane.sp
=============================== ======= ======= ======= ====================

The rows marked signoff come from ``signoff run signoff/dq_rx.toml``
(23.4 CPU seconds for the three corners), which runs ngspice with
``ngbehavior=hsa``. The rows marked sim and every other row come from
``bench/sim``, which runs ngspice in its default mode. The two modes give
the same DC trip tables to the last digit printed, but the step delay
differs by 2 to 8 ps at tt and ss and by 20 ps on the falling edge at ff.
The cause was not found. The worst step delay is the falling edge at ss,
264 ps by signoff, 12% inside the 300 ps limit. At ff the falling edge
(253 ps) is slower than at tt, because the systematic offset at ff moves
the falling trip up by 8.6 mV.
The smallest range is the rising side at ff, 12% above its 190 mV, and
the ss ranges clear 210 mV by 6% (rising) and 4% (falling). The ff sweep
repeated one code with a full fine sweep (retries = 1), and the
other sweeps repeated none. Every table is monotonic. The trip slope at
ss falls from 4.4 mV a code in the lowest quarter to 2.6 mV (rising) and
2.3 mV (falling) in the top quarter, which is the compression of section
1.3. The supply current of ``rx_step.sp`` is the mean over the 3 ns after
the falling step. Static power includes the ibias mirror, so at 1.6 Gb/s
the block takes 1.58 pJ/bit at tt before switching, and 1.50 pJ/bit on
PRBS7 in the lane deck, against the 2.5 pJ/bit of its budget. The lane
deck's energy is lower than the static figure because the pad-high half
of the time draws less (1.08 mA against 1.40 mA with the pad low at tt).

The stand-in channel of ``dq_rx_delay.sp`` is a lossless 50 ohm line, on
which a 40 ohm driver hardly rings, so its second peak is near zero. The
lane deck uses the project's coupled trace with both neighbours on PRBS7
from other seeds, with code 21 on both sides. There the hold excursion
(ringing and crosstalk together, against the bit's own level) is about
56 mV at every corner.

Selected codes of the sweep are listed below, in mV. The falling trip is
printed as a positive number.

====== ====== ====== ====== ====== ====== ======
Code   tt r   tt f   ss r   ss f   ff r   ff f
====== ====== ====== ====== ====== ====== ======
0      -2.2   2.2    4.6    -4.6   -8.6   8.6
21     81.4   92.6   95.5   89.2   68.2   94.7
32     124.7  137.2  138.3  130.6  110.1  138.4
63     219.8  238.1  226.9  213.2  203.7  244.6
====== ====== ====== ====== ====== ====== ======

The lane bench of the whole read path (``signoff sim signoff/abidqs.toml
lane --corner tt``) was run once on this design, from the schematics, and
its figures are listed below. It was not run at ss or ff.

================================================ =======
Figure                                           tt
================================================ =======
PRBS7 bit errors, 262 bits                       0
Eye width at the sampler input (UI)              0.791
Energy, one DQ and an eighth of the strobe (pJ)  2.34
Training time (us)                               35.97
Timing margin (UI)                               0.435
Model against transistors, eye width (%)         4.07
Lane CPU time (s)                                1186
================================================ =======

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

============================ ========= ========== ==============
Design                       Mean (mV) Sigma (mV) Range (mV)
============================ ========= ========== ==============
First cut                    0.3       11.2       -21.7 to 16.8
50-unit tails (failure 13)   1.1       9.9        -17.0 to 15.5
Present                      -1.3      12.4       -27.1 to 27.4
============================ ========= ========== ==============

The budget is sigma at most 12 mV. The first cut's own run of 20 seeds
gave 12 mV. By the kit's mismatch coefficient the input pair alone gives
2.6 mV. Earlier runs with the NMOS or the PMOS mismatch turned off (with
loads of L = 0.5 at the time) put about 4 mV on the NMOS mirror and 5.5 mV
on the PMOS side, where the split tails add to the pair. The degeneration
lowers the pair's transconductance, so a mismatch current in the loads or
tails is referred to the input at about twice its value. The shorter
XR_DEG of the present design lowers that factor. With the loads at
L = 0.5 the sigma fell to 7.5 mV, but the rising delay at ss rose to
299 ps, so the faster loads were kept.

The present design gives 12.4 mV, 0.4 mV over the budget. With 20 samples
the estimate itself carries about 16% of spread, so this run neither
proves nor rules out a sigma under 12 mV. The two samples near 27 mV
decide the figure. A longer input pair (L = 0.3, XR_DEG at 2.4 um) gave
12.5 mV on the same seeds, so the input pair is not the main
contributor. Longer loads (L = 0.35) were not run for offset because they
slowed the falling edge at ss to 287 ps. Mismatch at ss and ff was not
run.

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

16. The step deck at code 32 (``rx_step.sp``, limit 300 ps) gave 364 ps
    rising and 343 ps falling at ss on the design of failure 13 (355 ps
    when it carried dq_pad and dq_deskew). o swings only from 0.22 to
    1.1 V at ss. On the rising edge st waited until o fell to about 0.5 V,
    where the NOR's two series PMOS conduct, and on the falling edge the
    NOR's NMOS, driven by at most 0.94 V, took 150 ps to pull down st with
    its two steering gates and the next inverter. The input stage took
    252 ps from the pad to st.
17. A small inverter on o followed by a NAND with holdb, with the steering
    taken from sb and from an inverter behind it, gave 385 and 288 ps at
    ss. The first stage alone has a gain of about 8, so without the
    steering feedback o stalls between 0.5 and 0.6 V, near the threshold of
    the next gate. The feedback must come from the first gate after o.
18. An inverter on o (W = 6 and 4) driving the steering and a NAND with
    holdb gave 323 and 393 ps at ss with the currents of failure 13. The
    falling edge was slow because the NMOS sees at most 1.0 V of o.
19. A diode of two units instead of three raises every tail and DAC unit by
    half. With no other change this gave 372 and 347 ps at ss, because the
    trips at code 32 rose from 141 and 141 mV to 186 and 161 mV. The pair's
    transconductance grows more slowly than the DAC current. With 64-unit
    tails, XR_DEG at 1.4 um and the inverter re-centred (W = 10 and 4) the
    delay was 266 and 265 ps, but the ranges fell to 201 mV (rising, tt),
    200 mV (falling, ss) and 183 mV (rising, ff).
20. A narrower input pair (W = 30, nf = 6) unloads o and leaves XMP_INP
    further from triode when o is high. With XR_DEG back at 1.8 um it gave
    253 and 257 ps at ss and ranges of at least 211 mV at every corner.
    W = 20 took 229 and 250 ps but its tails lost a third of their current
    with the pad at 0.4 V at ss, and it was dropped.
21. Steering switches of W = 6 took the ss ranges to 262 and 245 mV but the
    delay to 283 and 266 ps, and still 274 and 259 ps with XR_DEG cut to
    1.5 um. A narrow XMP_RON stays saturated and keeps node nr off o, so
    W = 4 was kept with its compression.
22. The code-0 trips sat at 12.5 mV at ss with XMN_LDP 2% wider than
    XMN_LDN. At 3% they are 4.6 mV at ss, -2.2 mV at tt and -8.6 mV at ff.
    XMP_DRV and XMN_DRV were widened to 8 and 4 um and the NAND to 7 and
    5 um, which gained 10 ps on the falling edge at ss. XR_DEG at 1.9 um
    gives 248 and 255 ps at ss.
23. With en low, o is parked at vss and the inverter drove st high, while a
    pull-up on o cannot be used with the bias off (failure 6). The header
    XMP_DECEN opens the inverter's supply while en is low and XMN_DECEN
    holds st low. It costs 9 ps at ss and gives the present figures of
    257 and 261 ps.

The attempts at ss with code 32 on both sides are summarised below, with
delays from ``rx_step.sp`` under ``bench/sim``. The trips are from the
sweep=0 trip deck at the same codes.

============ =================================== ======= ======= =========
Failure      Change                              Rise ps Fall ps Trips mV
============ =================================== ======= ======= =========
16           design of failure 13                364     343     145 137
17           inverter, NAND, steering from sb    385     288
18           inverter on o steers, NAND hold     323     393     141 141
19           diode of two units                  372     347     186 161
19           64-unit tails, XR_DEG 1.4 um        266     265     144 111
20           input pair W = 30, XR_DEG 1.8 um    253     257
21           steering switches W = 6             283     266
22           XMN_LDP +3%, drivers, XR_DEG 1.9 um 248     255
23           enable header (present)             257     261     138 131
============ =================================== ======= ======= =========

7 Layout
========

dq_rx is drawn by ``layout/dq_rx.py`` (``make layout``, build/layout/dq_rx.gds),
a klayout.db script that reads the device list and sizes from
spice/dq_rx.spice and draws every device from the kit's layers: MOS
transistors with shared source and drain strips, res_high_po of 0.69 um
with its heads, cap_mim_m3_1 with its met4 top plate, and tap rings. The
devices sit in rows, each row in one tap ring or every device in a ring of
its own where its well is not vdd or where it belongs to the comparator's
core. Gates and drains leave a row on met2 to horizontal met3 tracks in the
channel on their side and sources leave on the other side; a net used in
more than one channel has a vertical met4 spine near the middle of its
terminals. The rows are listed below from the bottom.

==== ================================================ ===================
Row  Devices                                          Rings
==== ================================================ ===================
0    code inverters, enable, reset and hold logic      one ptap ring
     (nfet)
1    the same logic (pfet), XMP_BOFF                  one ntap ring
2    trip DAC units and the bias diode XMP_BIAS        one ntap ring
3    DAC steering switches, gates below                one ntap ring
4    tails, XR_DEG, the stacked LSB units              own rings
5    input pair, steering, decision and output pfets   own rings
6    loads, decision and output nfets, gates below    one ptap ring
7    XC_NEUT, XR_DLY, XC_DLY, XC_HALF                  none
==== ================================================ ===================

Rows 5 and 6 face each other across one channel, so o, d2, st and sb each
run on one track there. The nets of the input stage (pad, dly, o, d2, s1,
s2) keep an empty track on each side. The input pair's drain strips stay
on li1 with met1 only under their via, which halved the coupling of o to
s1 (6.0 to 3.4 fF).

The present layout is DRC clean in the kit's KLayout deck and in Magic's
full rules, and LVS matches (96 devices, 20 ports), from
``signoff run signoff/dq_rx.toml`` on this tree. Its area is 20,246 um2.
Magic's extraction gives 1,051 fF of wiring. The figures below are from the
same run (rx_step run by ``bench/run_deck.py``, 36 CPU seconds a corner),
together with the schematic's from the block's own runs. The CI run with
rx_step as a plain deck gave 442 / 534 ps at ss and 284 ps at ff on the
same netlist; the two differ in ngspice's start-up settings.

======================================== ========= ========= =========
Figure                                   tt        ss        ff
======================================== ========= ========= =========
rx_step rise / fall, schematic (ps)      214 / 227 260 / 264 167 / 253
rx_step rise / fall, extracted (ps)      375 / 597 459 / 520 278 / none
======================================== ========= ========= =========

At ff the extracted receiver does not answer the falling step within
4 ns: o rises toward the decision threshold while the difference decays,
and it stops short of it. The wiring on the decision path at tt is
22.4 fF on o, 19.4 fF on st, 28.6 fF on sb, 21.7 fF on d2 and 23.4 fF on
sp, of which o to st (2.8 fF, across the decision inverter) and o to enb
(3.8 fF) are couplings. Removing single nets' parasitics from the extracted
netlist at tt gave 277 / 287 ps without those of o, 297 / 338 ps without
those of st, 331 / 450 ps without those of sb, 275 / 312 ps without all
couplings, and 209 / 234 ps without any. The comparator flips only while
the difference stays above the trip, about the RC time, and the wiring of
its decision nodes takes it past that window. rx_delay stays open.

The lane bench at tt was run once on the extracted receiver, from a copy
of signoff/abidqs.toml with dq_rx's layout key (``signoff sim ... lane
--corner tt``). It carried 262 bits with no error, but the eye at the
sampler input was 0.491 UI (0.791 UI on the schematic, limit 0.55 UI at
ss), the model agreed within 12.3%, the energy was 2.40 pJ/bit, and the
bench took 27.9 CPU minutes (9.3 of them block measurements) against 19.8
on the schematic. The lane benches of CI therefore still run the
schematic.

The failures met while drawing are listed below.

1. The first layout ordered every channel's tracks by name, and an upward
   stub of one net and a downward stub of another crossed each other's
   pads (met2 spacing, and two nets opened in LVS). Stubs from below now
   land on the lower tracks and stubs from above on the upper ones. A net
   that both rows use takes one track between the groups where no stub
   of it passes another such net's, and one of each kind otherwise.
2. Two stubs of a net 35 nm apart placed two via2 cuts that merged into
   one of 0.235 um (via2.1a). A second stub closer than a pad is now joined
   to the first one's via on met2.
3. The met3 tracks under the capacitor row lay 0.9 um from the bottom
   plates (capm.2b, capm.11); the row now starts 1.4 um higher, and the
   capacitors stand 3 um apart.
4. An arrangement with the core pfets in rings of their own and their
   gates below broke nwell.2a (1.27 um) at four places between rings. The
   present arrangement, gates above, is clean; the cause was not traced.
5. The first extraction put o, d2, s1 and s2 on spines from the bottom of
   the block to the top, 59 and 70 fF on o and d2, and the receiver took
   548 and 756 ps at tt. Rows were regrouped so that the decision path
   lies in two facing rows, which cut o to 22 fF, but not below what the
   comparator can carry.

8 Open items
============

* The untrimmed offset sigma is 12.4 mV on 20 samples at tt, against 12 mV
  (section 5).
* At ss the tails leave saturation as the pad rises. With the pad held at
  0.4 V they carry 366 uA against 503 uA at 0.2 V (the design of failure
  13 lost 10%). The trips follow the common mode more than before. At code
  32 at ss the rising trip is 190, 138 and 113 mV at a common mode of 0.1,
  0.2 and 0.3 V (170, 145 and 137 mV before), and the falling trip 141,
  131 and 120 mV (138, 137 and 135 mV). The trim works on the real signal
  and absorbs this, but the trip tables are taken at 0.2 V.
* The falling range at ss clears its 210 mV by 4% and the largest step at
  ss is 4.86 mV against 5 mV. A longer XR_DEG buys range at the cost of
  step and delay.
* The bias line settles in 26.5 ns at ss against 30 ns, on a scratch bench.
* The delay on the trace spreads from 228 to 362 ps at ss with trim-level
  trips. This is data-dependent jitter that the eye budget of the lane must
  carry.
* The 200 mV swing row, mismatch at ss and ff, the half-speed mode on the
  trace and the crossed corners were not run on the present design.
* rx_delay on the extracted receiver (section 7): 459 / 520 ps at ss and no
  falling answer at ff, against 300 ps. The input pair is not interleaved
  and has no dummies yet, and the decision path needs a layout and a
  circuit that carry 20 fF of wiring on o and st.
