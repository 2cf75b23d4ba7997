=======================
Interposer trace model
=======================

The read path is simulated through a model of its own interposer trace, a
ladder of 32 RLGC segments in ``channel/trace.spice``. Each segment of a line
has a series DC resistance and inductance, a skin-effect branch of three
parallel R-L sections in series, a shunt capacitance and a dielectric branch
of two series R-C sections. The skin branch makes the series resistance rise
as the square root of frequency from about 100 MHz to 5 GHz, and the
dielectric branch makes the shunt conductance rise with frequency. The model
is a testbench element built from ideal R, L, C and K, and is not part of the
IP. It has no process corner, so its figures are the same at tt, ss and ff.

The starting point is the 30-segment trace of the RC-delay receiver article
(section 2, Fig. 2), with 250 pH and 100 fF a segment. The article's
100 mOhm a segment gives about 0.3 dB at 800 MHz by calculation, so the
series resistance was raised until the trace alone has 3.0 dB of insertion
loss between 50 ohm ports at 800 MHz.

1 Subcircuits
=============

Two subcircuits are provided. The victim of ``trace3`` is coupled to each
neighbour in every segment by a mutual capacitance and a mutual inductance.
The neighbours are not coupled to each other. The strobe pair uses two copies
of ``trace1``.

========== ============================================ =================================
Subcircuit Ports                                        Use
========== ============================================ =================================
trace1     in out vss                                   one uncoupled line (DQS_t, DQS_c)
trace3     in_v in_a in_b out_v out_a out_b vss         victim v between neighbours a, b
========== ============================================ =================================

The helper cells ``trace_seg1`` and ``trace_seg3`` each hold one segment.
``trace_seg3`` writes out all three lines because a K element can only name
inductors of its own subcircuit.

2 Segment values
================

The values of one segment are listed below. They are set as ``.param`` lines
at the top of ``channel/trace.spice``.

============== =============== ==========================================
Parameter      Value           Purpose
============== =============== ==========================================
trace_l        170 pH          outer inductance
trace_c        97.5 fF         total shunt capacitance of a line
trace_rdc      0.35 Ω          DC resistance (11.2 Ω for the line)
trace_rs1/ls1  0.55 Ω, 350 pH  skin section, corner 250 MHz
trace_rs2/ls2  1.2 Ω, 160 pH   skin section, corner 1.2 GHz
trace_rs3/ls3  2.7 Ω, 72 pH    skin section, corner 6 GHz
trace_rd1/cd1  53 kΩ, 3 fF     dielectric section, corner 1 GHz
trace_rd2/cd2  8 kΩ, 2.5 fF    dielectric section, corner 8 GHz
trace_cm       8 fF            mutual capacitance to one neighbour
trace_km       0.15            coupling between outer inductances
============== =============== ==========================================

In ``trace3`` the capacitance to ground is trace_c less the mutual
capacitance (81.5 fF for the victim, 89.5 fF for a neighbour), so every line
keeps 97.5 fF in total. The dielectric sections add 5.5 fF at low frequency.

The outer inductance is 170 pH rather than 250 pH because the skin branch
adds its own internal inductance (about 80 pH at 3 GHz, more at lower
frequencies). The line properties below were calculated from these values
with a cascade of segment matrices. They were not simulated, but the same
calculation gives the simulated insertion loss to within 0.01 dB.

========= ================ ============= =================
Frequency R per segment    Re(Z0)        Line delay
========= ================ ============= =================
400 MHz   0.88 Ω           73 Ω          238 ps
800 MHz   1.27 Ω           64 Ω          209 ps
1.5 GHz   1.78 Ω           58 Ω          186 ps
3 GHz     2.48 Ω           52 Ω          165 ps
5 GHz     3.15 Ω           48 Ω          154 ps
========= ================ ============= =================

Note that a line with this much loss in 160 ps of delay cannot stay at 50 ohm
and 160 ps below a few GHz. The resistance per segment equals the inductive
reactance near 800 MHz, which raises both the impedance and the delay there.

3 Insertion loss
================

Insertion loss is -20 log10(2 V(out)/V(src)), with V(src) the open-circuit
source voltage, between a 50 ohm source and a 50 ohm load with no pad
capacitance. For ``trace3`` the neighbours are terminated in 50 ohm at both
ends. The figures below come from ``bench/channel_loss.sp`` (bench model) and
are the same at every corner.

=============== ================ ===================
Frequency       trace1           trace3, victim
=============== ================ ===================
DC              0.92 dB          0.92 dB
400 MHz         2.19 dB          not printed
800 MHz         3.01 dB          3.04 dB
1.6 GHz         4.48 dB          not printed
5 GHz           9.4 dB           9.4 dB
=============== ================ ===================

The DC and 5 GHz rows are read from the deck's data file. The limit at
800 MHz is 2.8 to 3.2 dB. The loss curve is shown in
``doc/plots/channel_loss.png``.

4 Crosstalk
===========

Both neighbours are driven from 0 to 0.4 V and back through 40 ohm with
80 ps edges (20% to 80%), while the victim is held low by its own 40 ohm
driver. Every line end carries 200 fF, which stands for the pad cell. The
figure below comes from ``bench/channel_xtalk.sp`` (bench model).

============================== ============= ==========
Figure                         Value         Limit
============================== ============= ==========
xtalk_pct, victim far-end pad  7.64 %        5 to 10 %
peak on the rising neighbours  +30.5 mV      
peak on the falling neighbours -30.6 mV      
============================== ============= ==========

The far-end peak has the sign of the neighbours' edge, so the mutual
capacitance dominates. It comes 306 ps after the neighbours' source edge
(50% point), while the neighbours' own far-end edge is at its steepest. A
negative lobe of 3.9 mV follows at 1.4 ns, and the victim stays within 4 mV
of ground from 1 ns after its peak.
Neighbours switching against each other were not run,
because by symmetry they leave the victim nearly undisturbed.

5 Step and pulse response
=========================

A 400 mV step and a single 625 ps pulse are driven into ``trace1`` through
40 ohm with 80 ps edges, with 200 fF at both ends. The figures below are
taken at the far-end pad and come from ``bench/channel_step.sp`` (bench
model).

=============================== ============= ===================================
Figure                          Value         Definition
=============================== ============= ===================================
delay_ps                        205 ps        source 50% to far-end 50%
rise_ps                         219 ps        10% to 90%
rise_2080_ps                    142 ps        20% to 80%
overshoot_pct                   8.6 %         peak 434.3 mV over 400 mV
overshoot_after_ps              413 ps        far-end 50% to the peak
settle_1pct_ps                  1132 ps       far-end 50% to 404 mV
round_trip_ps                   378 ps        near-end launch to return
ring_period_ps                  756 ps        two round trips
pulse_peak_mv                   434 mV        625 ps pulse reaches full height
pulse_undershoot_mv             -29 mV        1.53 ns, after the pulse's fall
=============================== ============= ===================================

The far end shows one overshoot and then settles without a second peak. The
source reflection coefficient is -0.11 with a 40 ohm driver, and after two
more passes through the trace that reflection is smaller than the slow tail
of the skin effect, so it never turns the waveform around. The ringing
period is therefore given as two near-end round trips (756 ps, 1.2 UI), the
period that the reflection would repeat with. The waveforms are shown in
``doc/plots/channel_step.png``.

6 Test and plots
================

``tests/test_channel.sh`` runs the loss and crosstalk decks at tt in
``build/test_channel/`` and fails if loss_db_800mhz is outside 2.8 to 3.2 dB,
if xtalk_pct is outside 5 to 10%, or if either figure is missing or not a
number. ``tools/plots/plot_channel.py`` draws both plots from the data files
that the loss and step decks write into their run folders. All three decks
were run at tt, ss and ff with the same results.

7 Design changes
================

The model was brought to its limits in the steps below.

1. Skin branch fitted with L = 250 pH. The impedance was 70 ohm and the delay
   227 ps at 800 MHz, because the skin sections add up to 580 pH of internal
   inductance at low frequency. The outer inductance was cut to 170 pH, which
   brings the line to 52 ohm and 165 ps at 3 GHz.
2. First coupling with 5 fF and K = 0.10 gave 4.8% crosstalk, below the
   5% limit. Raising K alone to 0.2 reached only 5.5%, because K couples the
   outer inductance only. Mutual C was raised to 8 fF and K to 0.15, which
   gives 7.6%, with K contributing little (7.6% at K = 0.10 and 7.8% at 0.20).
3. The step deck first measured the peak time and the ringing period with
   WHEN on the far-end slope (a deriv() vector made in .control). ngspice
   rejects that measure ("out of interval"), and the data file shows no
   second far-end peak to find in any case. The peak time is now the time of
   the largest sample, and the ringing period is taken from the near-end
   round trip.
