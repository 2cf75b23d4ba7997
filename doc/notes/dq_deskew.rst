==========
dq_deskew
==========

Per-bit deskew cell of the DQ path. It adds 0 to 176 ps of delay in 31 steps at
the fast corner, with a largest step of 8.5 ps at the slow corner.

1 Design
========

The cell is a chain of six inverters, so out follows in. Two nodes of the
chain, tap1 and tap2, carry switched loads. They are three inversions apart and
therefore of opposite polarity, so a rising and a falling edge at the input each
see one loaded rising node and one loaded falling node. Each loaded node is
driven by an inverter that sees a sharp edge, and two plain inverters restore
the slow loaded edge before the next tap or the output.

A unit load cell is an NMOS gate capacitor (W = 0.42, L = 0.15) behind a
transmission gate of minimum size. Code bit k switches 2^k unit cells on each
tap, built as m = 2^k copies of the unit devices so that every bit is made of
the same cell. The complement of each code bit is made inside the cell by a
minimum inverter. A closed switch adds the gate capacitance only above the
NMOS threshold, and a higher threshold and lower supply at ss leave less of
the swing loaded. The range therefore grows less from ff to ss than the delay
of a plain inverter does. The ratio of ss to ff range is 1.46, against the
2.07 that a 10 ps step at 150 ps range allows.

Because the weights are copies of one cell, the delay follows the number of
closed cells closely and plain binary coding meets the step target.
Thermometer coding of the upper bits is not needed.

2 Ports
=======

The ports are listed below in the order of the subcircuit.

======== ========= ==========================================================
Port     Direction Description
======== ========= ==========================================================
in       input     CMOS data from dq_rx out
out      output    delayed data to dq_sampler d, same polarity as in
d0 - d4  input     static code, d0 is the least significant bit, high adds delay
vdd      supply    1.8 V
vss      supply    ground
======== ========= ==========================================================

3 Performance
=============

The figures below come from the testbench bench/dq_deskew.sp on the schematic
with junction areas and estimated wire loads. The input is driven by a kit
inverter (W = 1 and 2) from a source with 60 ps edges, and the output is loaded
by a dq_sampler instance with its strobe parked. Delay is measured 50% to 50%
from in to out and is the mean of the rising and falling edges. Skew is the
largest difference between the rising and falling delay over all codes.
Energy is taken at code 31 over one PRBS7 period at 1.6 Gb/s and counts the
cell's own supply.

==================== ======= ======= ======= ======== ========
Figure               tt      ss      ff      Limit    Corner
==================== ======= ======= ======= ======== ========
range_ps             207.7   256.8   175.8   >= 150   ff
step_ps              6.86    8.53    5.80    <= 10    ss
monotonic            1       1       1       1        all
min_delay_ps         279.4   369.7   220.4
skew_ps              2.4     3.2     4.2
energy_pj_bit        0.169   0.156   0.185   <= 0.6   tt
==================== ======= ======= ======= ======== ========

Every code is monotonic for the rising edge, the falling edge and their mean.
The mean step is 6.70 ps at tt, 8.28 ps at ss and 5.67 ps at ff. The step
between codes 15 and 16 is the smallest at every corner (5.05 ps at tt, 5.59 ps
at ss and 4.27 ps at ff), and the largest lies just above code 8 or code 16. Mismatch and the
drawn layout have not been run.

4 Design changes
================

The first cut was changed as follows.

1. The first chain had drivers of W = 0.5 and load capacitors of L = 0.5 and
   gave 534 ps of range at tt, with 300 ps at code 0. The drivers of the taps
   were raised to W = 1.4 and the load capacitors cut to minimum length.

2. With NMOS switches on two adjacent nodes of a four-inverter chain the rising
   and falling delays differed by 36 ps at code 31 at ss. An NMOS switch
   charges its cell only to a threshold below vdd, so a falling tap is loaded
   only over the lower half of its swing. The slow tail that this leaves holds
   the PMOS of the next inverter near its threshold. The taps were moved three
   inversions apart, each behind a sharp edge, which brought the difference
   to 16 ps.

3. With NMOS switches the first edge after a long run of one level came 20 ps
   late at tt in a PRBS7 run. Subthreshold current through the open switch lets
   the cell node creep up towards vdd, so the cell holds more charge after idle
   than between bits. Transmission gates now pass the full level, the cell has
   no memory, and the spread of delay over a PRBS7 period at code 31 and tt
   fell to about 3 ps. The ss to ff range ratio rose from 1.14 to 1.46, which still
   meets the step.

4. A switch between the capacitor and ground, with the capacitor gate on the
   tap, was tried and dropped. The open switch leaves the capacitor in series
   with its own junctions, and the load at code 0 gave 414 ps of delay at ss
   for a range ratio of 1.44.

5. Unit devices drawn as one device with nf = 2^k and W = 0.42 a finger failed
   the model's parameter check, because the kit model picks its size bin from
   the total width. Each bit is now m = 2^k copies of the unit device.
