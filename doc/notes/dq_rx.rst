=======================
Data receiver (dq_rx)
=======================

dq_rx receives one DQ pad without a reference voltage. The pad is compared
with a copy of itself delayed by a res_high_po and cap_mim_m3_1 network, and
a continuous-time comparator with trimmed hysteresis flips on the first peak
of the difference and holds through the ringing that follows. It is drawn
(section 7), and every bench of the lane simulates Magic's extraction of
it; the wires that leave it are estimated in the lane top. At ss a 400 mV
step with both trips at mid-range (code 32) takes at most 279 ps from the
pad crossing to out on the extraction and 178 ps on the schematic
(``rx_step.sp``, limit 300 ps). Each trip spans 0 to at least 217 mV in
steps of at most 4.9 mV at every corner, and the block draws 2.48 mW at tt.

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
XMP_INN, each with its well tied to its source and its own tail of eight
10.5 um fingers, which carries about the current of 64 unit devices at tt
(5% more at ss and 10% less at ff, because a 1 um unit carries more
current per micron than a wide finger). XR_DEG (1.42 kohm at tt) between the two sources
degenerates the pair, so the differential current stays close to linear
over most of the trip range. At the top code the DAC moves about 240 uA
from one side to the other at tt. The pad side drives node o, which is the
only high-gain node, against an NMOS mirror of the dly-side current
(XMN_LDN, XMN_LDP). The pad
edge is fast and its side has low impedance, so the drain swing of o kicks
the pad and not the RC node. XC_NEUT (about 200 fF, a 10 um MIM square)
from pad to the mirror input first cancels the Cgd kick of XMP_INP on o
and then moves d2, and with it the pull-down of o, the way the pad went,
before the difference has built up. At 27 fF it only cancelled the kick,
and the drawn receiver did not answer a falling step at code 32
(section 6, failure 28). The DC trips do not depend on it.

o swings between about 0.25 and 1.2 V. An inverter (XMP_DEC, XMN_DEC) with
its threshold near the middle of that swing turns o into the state st. An
inverter (XMP_SB, XMN_SB) gives sb, and XMP_DRV and XMN_DRV give out. Both
holds act on st through one node, hold, the NAND of en and the inverted rst
(XMP_HOLDE, XMP_HOLDR, XMN_HOLDE, XMN_HOLDR): while en is low or rst is
high, hold turns the header XMP_DECEN off and XMN_DECEN holds st low, so
out is low in either case without a gate of its own. With st low, sb
steers the falling DAC to vss, so no trip current acts against the hold
(section 1.4). The state st drives only two steering gates and the sb
inverter, so the gate load on o is 20 um of width. The header costs about
9 ps at ss; hold carries no data edge.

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
carries 2 units of 0.35 um^2 in the diode, 33 in each DAC and two tails of
84 um by 0.35 um, about 81 um^2 of gate in all. For the former 196 units
(68.6 um^2) pb came within 10 mV of its final value 26.5 ns after en rose
at ss and 23.4 ns at ff, against 19.0 and 17.4 ns for the design with a
diode of three units and 50-unit tails, on the same scratch bench. The
limit is 30 ns. The present line was not measured on that bench; the idle
bench of the lane times the whole exit.

While rst is high, hold turns the header off and XMN_DECEN holds st low,
so sb steers the falling DAC to vss and the rising DAC into o, whatever
the codes. With en high, XMP_ORST and XMP_OEN in series also pull o high,
against no more than the mirror's offset. When rst falls, rstb rises, hold
falls through XMN_HOLDE and XMN_HOLDR, the header conducts and st follows
o, which is high. The pull-up on o is cut while en is low, because a
pull-up on o with the bias off drives XMP_INP backwards through XR_DEG
into the load diode (see section 6, failure 6). With en low and the pad
low, the block drew 163 nA from vdd at ss and 41 nA at ff with every code
at 1, st stayed below 4 mV and out below 0.1 mV; these runs were made with
the former NAND on sb.

``make exit`` (bench/exit.toml, outside CI) runs the idle exit on the
extraction at the twelve crossings of 1.71 and 1.89 V, 0 and 105 C and tt,
ss and ff devices (resistors and capacitors at the devices' corner), and
took 109 CPU minutes in all. ``rx_hold.sp`` drives the pad cell from
40 ohm with the dq_deskew load on out: en rises with rst high and the pad
low, rst falls 60 ns later, and a 400 mV pulse of 2 ns follows 3 ns after
that. It was run at every falling code with the rising code at 25 and at
every rising code with the falling code at 20. While rst was high, from
the rise of en to 0.2 ns after the fall of rst, out never reached vdd/2
at any code or crossing, so no pulse on out follows the rise of en. Its
highest level there was 0.78 to 1.22 mV, the most at ss, 1.89 V and 105 C.
Every code then answered the rising edge of the pulse. Out did not follow
the pad in two cases, neither of them while rst was high:

* It rose 0.9 to 2.7 ns after the release, with the pad still low, at
  the lowest rising codes: 0 to 3 (tt, 1.89 V, 0 C), 0 to 5 (tt, 1.89 V,
  105 C), 0 to 7 (ff, 1.89 V, 0 C), 0 to 2 (ff, 1.71 V, 105 C) and 0 to
  15 (ff, 1.89 V, 105 C), and at ff, 1.89 V and 105 C it rose again after
  the pulse at rising codes 0 to 13. The rising trip falls with the
  common mode: at ff, 1.89 V and 105 C the trip deck on the extraction
  puts code 15 at 21.3 mV about 0.2 V, and at -7.0 mV (code 18 at 9.5 mV)
  in a sweep about 0 V (cm = 0), which drives dly below ground and found
  no trip below code 8.
* It stayed high after the pulse where the falling trip lies above the
  pulse's falling first peak: falling codes 48 to 63 (tt, 1.89 V, 105 C),
  60 to 63 (ff, 1.89 V, 0 C), 57 to 63 (ff, 1.71 V, 105 C) and 34 to 63
  (ff, 1.89 V, 105 C, where code 34 trips at 219.3 mV on the extraction).

``rx_exit.sp`` runs the DQ path of the lane (pad, coupled trace with both
neighbours switching, the extracted dq_rx, dq_deskew at code 25 and
dq_sampler) through the same exit at codes 25 and 20, with a burst that
leaves the driver 70 ns after en and starts with two zeros. At every
crossing out stayed below vdd/2 from en to the release (at most 0.13 mV at
the release, ff, 1.89 V, 105 C) and sd read all twenty bits right, four
static zeros and the sixteen of the burst, the first of them 71.2 to
71.5 ns after en. The row idle_exit_hot_errors of signoff/abidqs.toml runs
this deck at ff, 1.89 V and 105 C (0 errors, 32 CPU seconds). Two
scratch copies of ``rx_step.sp``, not in the tree, ran the extraction: one
that also measures out while rst is high kept it below 1.4 uV at tt, ss
and ff, and one with the pad cell and the dq_deskew load kept it below
0.7 uV at ff through 4 ns of rst and gave 133 / 212 ps.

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
rst         in        high holds the state and out low at every code; while en is also high it parks o high
half        in        high doubles the RC time constant
tr0 .. tr5  in        rising trip code, tr0 the LSB
tf0 .. tf5  in        falling trip code, tf0 the LSB
ibias       in        20 uA drawn out of the pin by an external sink
vdd, vss    supply    1.8 V and ground
=========== ========= =========================================================

The internal node dly can be probed as ``v(x<inst>.dly)``. Estimated wire
loads are 8 fF on out (50 um) and 20 fF on each code line (150 um). They
are removed when the block is drawn. The subcircuit holds 92 kit devices.

3 Figures
=========

The present design's schematic gives the figures below, from ``signoff
sim`` of scratch configurations that run ``dq_rx_trip.sp`` (sweep=1) and
``dq_rx_delay.sp`` through ``bench/run_deck.py`` on this tree. The
extracted step delays are in section 7.

=============================== ========== ========== ==========
Figure                          tt         ss         ff
=============================== ========== ========== ==========
Rising range (mV)               232.2      219.5      217.7
Falling range (mV)              250.4      217.0      248.4
Rising trip, code 32 (mV)       126.5      136.8      107.3
Falling trip, code 32 (mV)      149.3      132.2      151.2
Trips at code 0, r / f (mV)     -6.5/6.5   3.5/-3.5   -15.3/15.3
Largest step (mV)               4.75       4.86       4.44
Smallest step (mV)              2.30       1.72       2.20
Sweep CPU time (s)              19.2       16.9       32.7
Delay, code 21, rise (ps)       93         127        63
Delay, code 21, fall (ps)       133        159        119
First peak, stand-in (mV)       293        311        262
Static power, en high (mW)      2.48       2.52       2.75
=============================== ========== ========== ==========

The systematic offset at ff (-15.3 mV at code 0) is larger than the
former design's -8.6 mV, and the falling slope is steeper than the rising
one at tt and ff, so code 32 trips 22 mV (tt) and 44 mV (ff) higher on the
falling side. The trim places each side on its own window, so neither
reaches the lane. The rest of this section gives the design of failure 23
(64 unit tails, a NAND on sb and a 27 fF XC_NEUT), which the present one
replaced.

The figures of the former design below are from its schematic with the
corner headers of ``bench/sim``. The delay of ``rx_step.sp`` is taken from the pad crossing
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
0.2 mV of the former 0.25 mV sweep in 18 CPU seconds instead of 63. A
breakpoint on out now ends each sweep at the fold, because the jump to
the other state takes more Newton iterations than all the points before
it, so sweep=1 gives the same tables in 55 to 60% of the CPU time (31.6
against 49.9 s at tt on the extraction).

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

The trim bench (``signoff sim signoff/abidqs.toml trim``, row
offset_trimmed) reads every trip code the way the byte logic reads it,
applies the logic's trim rule to the windows that it finds and prints the
residual offset of each mismatch sample. ``trim_rx.sp`` runs one read: the
training burst (PRBS7, both neighbours on their own seeds) through the
40 ohm drivers, the coupled trace and the pads into dq_rx and dq_deskew at
code 16, with the sampler's data input as load and its strobe held. rst is
released 4.5 ns before the burst, the run stops 2 ns after bit 112, and it
is solved with KLU and a largest step of 10 ps. At codes 45 and 46 of the
falling side the 10 ps step moved the eye at sd by 1.9 ps against 5 ps, in
0.57 of the CPU time, and both codes read alike.

The read at the scan code (16 on both sides) gives the centre of the eye at
sd, and the first peaks and hold excursions of the difference signal through
``diff_window``. Where it fails, the codes 8 and then 24 are read, as the
logic's coarse scan retries, and the first that passes is held on the other
side. ``burst_read`` samples sd at that centre, and for a code
above the held code also one coarse strobe step (138.9 ps at tt) later. A
read passes when burst bits 23 to 111 follow the PRBS7 run seeded from
bits 16 to 22 (the logic's stream bits 31 to 119 and 24 to 30 with the
burst at stream bit 8) and show at least 48 transitions, and a code above
the held code passes when either read does.
The bench reads what the rule needs: both tops, and the width of the
narrower window. A lower edge is code 0 where that code passes. Where one
lower edge is known and the other window reaches at least as far below its
own top (shown by the held code or by one read), the other lower edge is
left as a bound. Any other edge is searched from the code at which the
sample's DC trip table (sweep=1) crosses the edge's DC level on the
nominal extraction (8 and 300 mV rising, 10 and 210 mV falling), by
galloping outward and bisecting. The search assumes one run of passing
codes a side. KLU stopped a few reads at their first time point
("timestep too small" at a pad diode), and the bench repeats such a read
once with the default solver. The residual offset is the midpoint of the
DC trips at the two trimmed codes.

The samples below come from the clean-clone CI run of commit ec3c2ff, at
tt on Magic's extraction of the layout, whose bench searched every edge of
both windows and read the same windows and codes on every sample as the CI
run of commit 9424151. The reads and CPU time are those of that run. The
present bench, in the CI runs of commits 4a716d4 and c190e38, trimmed
every sample to the same codes and residual offsets in 196 reads (6 to 15
a sample), and left
the rising lower edge as a bound (at most code 16) on the nine samples
whose rising window does not start at code 0.

====== ========= ====== ====== ======= ============= ====== ===== =====
Sample Untrimmed Window Window Trimmed Trips         Offset Reads CPU
       (mV)      r      f      r / f   r / f (mV)    (mV)         (s)
====== ========= ====== ====== ======= ============= ====== ===== =====
1      -27.5     8-63   0-42   35 / 14 113.5 / 87.7  12.92  9     264
2      -21.6     0-63   0-48   32 / 17 114.3 / 99.8  7.22   14    429
3      -35.2     0-63   0-50   30 / 17 90.2 / 113.1  11.42  16    437
4      -18.5     0-63   0-49   31 / 17 114.1 / 99.1  7.49   15    457
5      16.0      0-63   0-47   32 / 16 155.8 / 60.2  47.80  13    352
6      -14.1     0-63   0-48   32 / 17 124.1 / 95.8  14.12  13    421
7      7.2       7-63   0-44   34 / 15 151.5 / 62.0  44.75  18    609
8      -1.3      7-63   0-43   35 / 15 143.7 / 67.7  38.00  17    518
9      -33.2     8-63   0-42   35 / 14 113.7 / 97.0  8.36   13    406
10     -8.8      0-63   0-49   31 / 17 122.8 / 84.6  19.13  12    371
11     -2.8      0-63   0-51   30 / 18 121.8 / 86.2  17.81  15    425
12     -23.3     0-63   1-51   30 / 18 101.2 / 105.4 2.12   17    538
13     -4.2      0-63   1-52   30 / 19 121.6 / 92.3  14.62  15    501
14     -14.2     8-63   0-43   35 / 15 131.8 / 85.3  23.28  9     318
15     -3.7      0-62   3-55   28 / 21 114.9 / 96.4  9.22   17    469
16     0.8       5-63   0-46   33 / 16 134.3 / 68.3  33.01  15    433
17     -11.1     8-63   0-43   35 / 15 137.4 / 82.8  27.34  9     317
18     -5.0      0-63   0-52   29 / 18 114.9 / 86.3  14.30  15    409
19     -17.2     3-63   0-47   32 / 16 114.9 / 86.2  14.38  13    417
20     -18.7     9-63   0-42   35 / 14 130.0 / 84.7  22.63  11    346
====== ========= ====== ====== ======= ============= ====== ===== =====

The windows barely follow the offset. On 19 of the 20 samples the rising
window reaches code 63, whose DC trip is 201 to 260 mV against a first
peak of 160 mV, because the comparator answers the pad's edges well above
its DC trip (section 1.2), and the falling window starts at code 0, which
trips at -16.0 to 35.2 mV (sample 15 reads 0 to 62 and 3 to 55). Only the
rising lower edge (codes 0 to 9) and the falling top (codes 42 to 55)
move, while the untrimmed offsets span -35.2 to 16.0 mV. Over the 20
samples, the correlation coefficient of the untrimmed offset is -0.13
with the rising lower edge and 0.15 with the falling top, and that of the
two edges with each other is -0.90: the two edges move with something
other than the offset, and no rule on these windows takes the offset out.
They follow the width of the eye that the read at the scan code leaves at
sd (0.69 to 0.79 UI in the CI run of commit 4a716d4), with a correlation
of 0.93 for the falling top and -0.87 for the rising lower edge.
The byte logic's rule, both trips the same number of codes below the tops
of their windows, trims to rising codes 28 to 35 and falling codes 14 to
21, and the residual offset reaches 47.80 mV (sample 5) against the
specification's 12 mV. The row stands open in signoff/pending. The former
bench took the windows from DC trips against the first peak and the hold
excursion, which is where the link model's comparator flips, and gave at
most 6.51 mV on the 20 samples of the CI run of commit 77a2b80.

The two edges fail in different ways (sample 1, whose reads were run
again outside CI with the same windows). At the falling top the read
loses an isolated zero: at code 42 its pulse at sd is 229 ps wide, and at
code 43 the falling decision comes after the next rising edge and the
pulse is gone, so the top is set by the comparator's delay against the
next edge. Below the rising lower edge (code 7) sd rises during a run of
zeros while the difference stays under 4.8 mV, at a code whose DC trip
is -2.7 mV at the trip deck's common mode of 0.2 V and 4.7 mV at 0 V.

Four mends were tried, and none was kept.

1. Each trip TRIM_MARGIN sixty-fourths of its own window above the
   window's lower edge, in the byte logic, its benches and this bench.
   The logic bench passed, and the lane at tt and ss and rx200 at ss kept
   0 errors on the codes that the model trained with it. On the windows
   above it gives -28.36 to 27.52 mV. Windows held at code 0 or 63 carry no
   offset, so no rule on them cancels it, and the rule was withdrawn.
2. On the same windows, both trips the same number of codes above the
   lower edges gives up to 39.46 mV, and the lower edges alone up to
   35.25 mV.
3. XC_NEUT at 120, 80 and 50 fF in place of 200 fF, on the schematic at
   tt without mismatch, with the bench's first form (reads at out with a
   10 fF load and a 5 ps step). The rising window's top came down from 63
   to 63, 49 and 41, where the DC trip meets the first peak of 160 mV. The
   falling top came down from 63 to 44 at 120 fF and to between 27 and 32
   at 50 fF (the run at 80 fF stopped before it was found). At 50 fF the
   lower edges were codes 1 and 0. The comparator then answers the rising
   edge near its DC trip, but the falling top sits 13 to 33 mV below the
   first peak, and by the table of failure 28 the extraction's falling
   step at code 32 misses 300 ps at ss below about 165 fF and is not
   answered at ff below 100 fF. The change was not drawn, and its delay,
   mismatch and lane rows were not run.
4. Both lower edges brought inside the DAC: eight more mirror units a
   side, steered into o while st is high and into d2 while st is low,
   lower both trips by 16 codes at every code, with the scan code at 32.
   On the schematic at tt, samples 1 to 8 (``signoff sim
   signoff/abidqs.toml trim --schematic`` on a copy of the tree), every
   lower edge fell inside the DAC (rising 17 to 21, falling 18 to 23) and
   both tops reached 63. Both trips the same number of codes above their
   lower edges leaves -33.8 to 8.0 mV at 6 codes, and more than 27 mV at
   every margin from 0 to 24 codes; the logic's rule leaves 25.0 mV. The
   lower edges moved by 1.5 codes (sigma) against an offset of 3.5 codes,
   and the DC trip at a lower edge spread from -9.0 to 27.5 mV (rising)
   and 1.9 to 45.8 mV (falling). The units were not drawn, and the change
   was not kept.

On the other samples a lower edge is not set at a fixed DC trip at the
pad's level in a run either. The trip deck, rerun on the 20 samples of the table at common modes of 0
and 0.4 V in place of 0.2 V, gives untrimmed offsets that follow those at
0.2 V (correlation 1.00 and 0.99, moved by 4.3 to 16.4 and -8.6 to
11.1 mV), but at 0 V the rising trip at the lower edge spreads from 1.8
to 50.8 mV over the nine samples whose edge lies above code 0. The
receiver therefore needs window edges that are answered at its DC trip
before any rule on the read windows can meet 12 mV.

The present bench took 179 to 465 CPU seconds a sample (103.7 CPU
minutes for the 20) in the CI run of commit c190e38, and 190 to 543
(117.1) in that of commit 4a716d4, and the former search
264 to 609 (140.6 minutes) in the run of commit ec3c2ff, against the
0.5 CPU minute a sample of the plan. A read costs 25 to 35 CPU seconds by
the host's load, and the former search's reads took 885 to 2020 CPU
seconds a sample in the CI run of commit 9424151, so these figures depend
on the host as much as on the bench. The reads themselves, not their
search, set the cost.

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

The failures below were met when the drawn receiver went into the lane.
Their delays are from ``rx_step.sp`` on Magic's extraction unless marked
schematic, run by ``signoff run signoff/dq_rx.toml`` or by ngspice on a copy
of the extracted netlist with the sizes edited (the same deck and header).

24. Magic extracts every finger as an instance, so the 64-unit tails and
    the DAC switches of 2 to 16 parallel devices gave 356 instances against
    96 lines. ``rx_step.sp`` took 44 CPU seconds on the extraction, 41 with
    its capacitors removed, 13 with the parallel fingers merged back into
    one instance each, and 3 on the schematic, so the cost is the instance
    count and not the wiring. Each tail is now eight wide fingers and each
    DAC switch one device (W = 0.5 per unit, two fingers for bit 5), which
    gives 186 instances. A 1 um unit carries 25% more current per micron
    than an 8 um finger at tt (620 against 467 uA for 64 um at a 0.9 V
    drain), so the tails take 84 um for the current of 64 units.
25. With 104 um tails the falling edge at ff was quicker on the schematic
    (219 against 312 ps at 88 um), and with 160 um (about 1 mA a side) the
    extraction met 300 ps at every corner (232 / 247, 292 / 287 and
    192 / 266 ps). But the trip range fell with the tail current, and the
    model bench at ss stopped because the falling table no longer reached
    the scan code. At ss with the pad at 0.4 V, s1 sits at 1.59 V on a
    1.71 V supply and the tail is left about 0.1 V. The ranges of the
    schematic sweep (sweep=1) are listed below, rising / falling in mV. The
    84 um tails keep the ss ranges above 210 mV.

    ======= ========= ========= ========= ======== ===================
    Tails   tt        ss        ff        Step max Extracted step, tt
    ======= ========= ========= ========= ======== ===================
    160 um  144 / 151 135 / 116 179 / 200 3.7 mV   232 / 247 ps
    104 um  210 / 224 186 / 178 207 / 234 4.3 mV   283 / 382 ps
    88 um   228 / 245 212 / 209 215 / 245 4.7 mV   304 ps / none
    80 um   236 / 255 227 / 225 220 / 252 5.0 mV   316 ps / none
    ======= ========= ========= ========= ======== ===================

    A low-threshold input pair (pfet_01v8_lvt, whose shortest length is
    0.35 um) was tried for the headroom, and the step deck gave no answer
    at any corner. It was not pursued.
26. sb fell through the NAND's two series NMOS (W = 5) with 17 to 23 fF of
    wiring, 85 ps from st at ss. Both holds already act on st (rst parks o
    high and en low holds st low), so the NAND and its hold gate (eight
    devices) gave way to an inverter, which gained 30 ps on the rising
    edge at ss (331 against 360 ps with 160 um tails).
27. On the rising edge at ss, st crossed vdd/2 119 ps after o did, because
    XMP_DEC drives st with its wiring and three gates through the header.
    XMP_DEC went from 11 to 16 um and the header from 40 to 64 um, which
    gained 14 ps at ss (306 to 292 ps with 160 um tails).
28. With the 84 um tails the extraction did not answer a falling step at
    code 32 at tt and ff. At tt o rose from 0.22 V to 0.905 V and turned
    back as the difference decayed, with XMP_INP near triode (s1 at
    1.35 V with the pad low), and never reached the threshold of XMP_DEC.
    Moving that threshold (XMN_DEC of 6 or 8 um, or XMP_DEC back to 11 um)
    did not bring the answer back. A larger XC_NEUT pushes d2 down on a
    falling pad edge, which turns off the pull-down of o at once, and up on
    a rising one. The scan below is from the extraction with only XC_NEUT
    changed (rise / fall in ps, none for no answer within 4 ns).

    ========= ============= ============ ============ ============
    Side (um) C (fF, about) tt           ss           ff
    ========= ============= ============ ============ ============
    3.5       27            318 / none   372 / 499    231 / none
    4.5       44            278 / none   338 / 433    203 / none
    5.5       66            245 / 395    304 / 379    180 / none
    7         100           208 / 297    265 / 327    155 / 337
    8         130           192 / 268    246 / 305    144 / 262
    9         165           181 / 250    232 / 291    136 / 232
    10        200           172 / 239    222 / 281    130 / 215
    ========= ============= ============ ============ ============

    The present design takes the 10 um square. Its trips are those of the
    84 um design, because XC_NEUT carries no DC current.
29. A step deck that timed out from the start of the run took the moment
    at which out, high at the operating point, fell while rst parked o
    (1.1 ns into the run at ff on the schematic) and printed -6927 ps.
    ``rx_step.sp`` now times out only after rst has fallen.
30. Read on the receiver as the byte logic reads it, the trim windows
    barely follow the offset: the rising window reaches code 63 and the
    falling window starts at code 0 on 19 of 20 samples, and the residual
    offset after the logic's trim reaches 47.80 mV (section 5). The
    cause is XC_NEUT's kick, which makes the comparator answer the pad's
    edges far above its DC trip, and which failure 28 needs for speed. It
    is not fixed.

7 Layout
========

dq_rx is drawn by ``layout/dq_rx.py`` (``make layout``, build/layout/dq_rx.gds),
a klayout.db script that reads the device list and sizes from
spice/dq_rx.spice and draws every device from the kit's layers: MOS
transistors with shared source and drain strips, res_high_po of 0.69 um
with its heads, cap_mim_m3_1 with its met4 top plate, and tap rings. The
devices sit in rows. A row has one tap ring, or a ring for every device
whose well is not vdd, with the other pfets of the row side by side in one
shared ring. Gates and drains leave a row on met2 to horizontal met3 tracks
in the channel on their side and sources leave on the other side. A net
used in more than one channel has a vertical met4 spine near the middle of
its terminals, moved clear of every capacitor's top plate on its way. The
rows are listed below from the bottom.

==== ================================================== ===================
Row  Devices                                            Rings
==== ================================================== ===================
0    code inverters, enable and reset logic (nfet)      one ptap ring
1    the same logic (pfet), XMP_BOFF, XMP_ORST          one ntap ring
2    trip DAC units and the bias diode XMP_BIAS         one ntap ring
3    DAC steering switches, gates below                 one ntap ring
4    tails, XR_DEG, the stacked LSB units, XMP_DECEN    own rings
5    input pair; steering, decision and output pfets    own rings; shared
6    loads, decision and output nfets, gates below      one ptap ring
7    XMN_HALFOFF, XMN_HALF, XC_NEUT, XR_DLY, XC_DLY,    own rings, gates
     XC_HALF                                            below
==== ================================================== ===================

Rows 5 and 6 face each other across one channel, which holds the decision
path. Nets used by both rows take their tracks nearest the rows in the
order o, st, sb, d2, so that their stubs stay short, and o and d2 keep an
empty track on either side. In the other groups of a channel, nets whose
spans do not overlap share a track, which took the block from 206 to
141 um in height. XMP_DECEN sits in row 4 below XMP_DEC, so sp joins a
source and a drain in one channel, and XMP_ORST, XMN_HALF and XMN_HALFOFF
left rows 5 and 6 to keep their nets out of that channel. The input pair's
drain strips stay on li1 with met1 only under their via, which halved the
coupling of o to s1 (6.0 to 3.4 fF), and each pair device has a dummy poly
finger on the field beyond each end, so its end gates see the same
neighbours as its inner ones. The pair is not interleaved: each device
sits in its own well tied to its own source, and its two sources differ,
so the fingers of the two devices cannot share diffusion or a well.

The layout is DRC clean in the kit's KLayout deck and in Magic's full
rules, and LVS matches (92 schematic devices, 20 ports), from
``signoff run signoff/dq_rx.toml`` on this tree. Its area is 10,738 um2,
and Magic's extraction gives 880 fF of wiring and 190 device instances,
because every finger is an instance. The rx_step figures below are from
that run on the extraction and from ``signoff sim signoff/dq_rx.toml
rx_step --schematic`` on this tree. The RC lag is the time from the
pad crossing half the step to dly crossing 63% of it.

======================================== ========= ========= =========
Figure                                   tt        ss        ff
======================================== ========= ========= =========
rx_step rise / fall, schematic (ps)      108 / 149 141 / 178 81 / 131
rx_step rise / fall, extracted (ps)      173 / 237 221 / 279 131 / 212
RC lag, schematic (ps)                   243       349       179
RC lag, extracted (ps)                   298       417       226
rx_step CPU time, schematic (s)          9.5       8.9       9.9
rx_step CPU time, extracted (s)          26.7      27.4      26.8
First peak on the trace r / f, sch. (mV) 160 / 162 164 / 170 150 / 150
First peak on the trace r / f, ext. (mV) 159 / 165 161 / 171 155 / 158
Hold excursion r / f, extracted (mV)     7 / 30    5 / 22    7 / 31
======================================== ========= ========= =========

The first peaks and hold excursions are the lane bench's (``signoff sim
signoff/abidqs.toml lane``, with and without ``--schematic``, on the layout
before the hold node of section 1.2 was added),
taken from the training burst through the trace with both neighbours
switching and the receiver at the scan code.

The extraction adds about 60 to 100 ps to the step delay. The wiring is
18.7 fF on o, 18.2 fF on st, 18.2 fF on sb and 31.7 fF on d2 (of which
9.9 fF is to pad, beside XC_NEUT), and 28.9 fF on dly, which
lengthens the RC lag by a fifth, while the first peaks on the trace move
by less than 5%.

The failures met while drawing are listed below. Failures 5 to 10 are
attempts at rx_delay on the extraction, with the circuit changes of
section 6, failures 24 to 28.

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
6. The decision path in two facing rows with the former receiver (failure
   23) gave 375 / 597 ps at tt, 459 / 520 ps at ss and no falling answer at
   ff. Removing the parasitics of single nets from the extracted netlist at
   tt gave 277 / 287 ps without those of o, 297 / 338 ps without st,
   331 / 450 ps without sb and 209 / 234 ps without any.
7. A channel gave each net a track of its own over the whole width of the
   block, and the nets of the input stage kept an empty track on either
   side, so the channel between rows 5 and 6 held 27 tracks. Packing the
   one-sided nets by span, dropping the empty tracks beside pad and dly and
   taking o, st and sb first among the shared nets took o, st and sb from
   19.6, 20.6 and 22.9 fF to 18.1, 15.7 and 17.0 fF. With the inverter on
   sb and 160 um tails this gave 241 / 222, 306 / 261 and 203 / 218 ps.
8. The first try of XMN_HALF and XMN_HALFOFF in row 7 with their gates
   above put the spines of half and halfb across the top plate of
   XC_HALF: LVS found half, halfb and dly2 shorted, and met4.5b failed.
   Row 7 now has its gates below. The 10 um XC_NEUT later shorted pad to
   vss through the spine of vss, and its top edge lay 0.6 um from the
   tracks above (capm.2b). Spines now step past every top plate in the
   rows that they cross, and a capacitor's box keeps its 1.4 um clearance
   above as well as below.
9. The dummy fingers widened the pair's rings and added 8 ps at ss
   (290 to 298 ps rising, 160 um tails), which the larger XMP_DEC of
   section 6, failure 27, took back.
10. With the 84 um tails of section 6, failure 25, the extraction gave
    318 ps and no falling answer at tt, 372 / 499 ps at ss and 231 ps and no
    falling answer at ff. The 200 fF XC_NEUT of failure 28 gives the
    figures above.

8 Open items
============

* The untrimmed offset sigma is 11.98 mV on 20 samples of the extraction
  at tt, against 12 mV, with a mean of -7.06 mV (section 5). 20 samples
  carry about 16% of spread on a sigma.
* At ss the tails leave saturation as the pad rises, so the trips follow
  the common mode. On the design of failure 23 the rising trip at code 32
  at ss was 190, 138 and 113 mV at a common mode of 0.1, 0.2 and 0.3 V.
  The trim works on the real signal and absorbs this, but the trip tables
  are taken at 0.2 V. More tail current would buy speed but compresses the ss range
  (section 6, failure 25).
* The falling range at ss clears its 210 mV by 3% and the largest step at
  ss is 4.86 mV against 5 mV.
* The bias line was not timed again after the tails changed (section 1.4).
* XC_NEUT (200 fF) makes the comparator answer the pad's edges as well as
  the difference. Its effect on the hold through crosstalk is seen only in
  the lane benches, which carry both neighbours.
* The systematic offset at ff is -15.3 mV at code 0.
* The input pair is not interleaved (section 7).
* At ss_cold (ss devices, 1.71 V, 0 C) code 63 trips at 165.6 mV rising
  and 161.8 mV falling on the extraction, against about 210 mV, because
  the range falls as the pad's common mode takes the tails' headroom
  (147.8 to 257.9 mV rising for a common mode of 0.3 to 0 V). The largest
  step is 5.16 mV at tt with the resistors high. The lane at ss_cold was
  error-free (crossed-corners note).
* The rising trip falls with the common mode at the bottom of its range: at
  ff, 1.89 V and 105 C the rising codes up to 15 read a static low pad as
  high after the release (section 1.4). The trim takes its codes from the
  burst, and no bench trains the byte at that crossing.
