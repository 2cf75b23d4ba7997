=====================================================================
abidqs measurement and stimulus programs
=====================================================================

1 Design
========

The stimulus of the memory driver and the lane measurements (bit
comparison, eye width, energy) are C++17 programs in tools/. They are built
by ``make -C tools`` with g++ ``-std=c++17 -O2 -Wall -Wextra`` into
build/bin/. The programs share three small library files: wave.cpp reads
ngspice waveform files and finds threshold crossings, prbs.cpp generates
PRBS7, and options.cpp parses options and numbers. diff_window.cpp, which
the lane bench uses for the difference signal's peaks, is built with them
but is neither described nor tested in this note.

Every program takes long options (``--name value``), prints its results as
``name = number`` lines on stdout and nothing else there, and exits with
status 1 and a message on stderr when an input is wrong. Times on the
command line are in seconds when the option ends in ``-s`` and in
picoseconds when it ends in ``-ps``.

2 Programs
==========

The six programs are listed below with their options (defaults in
parentheses) and their results.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Program
     - Inputs
     - Results
   * - prbs_frame
     - ``--ui-ps`` (625), ``--edge-ps`` (80, 20% to 80%), ``--swing`` (0.4),
       ``--static-pre`` (12), ``--static-post`` (12), ``--toggle-pre`` (4),
       ``--toggle-post`` (4), ``--words`` (16), ``--seed`` (0x7f),
       ``--seed-a`` (0x35), ``--seed-b`` (0x4b), ``--marker`` (hex, none),
       ``--pattern`` (prbs or stress, prbs), ``--start-ps`` (0),
       ``--out-dir``
     - ``bits``, ``burst_start_s``, ``first_toggle_s``, ``frame_end_s``,
       and the files of section 4
   * - word_check
     - ``--wave``, ``--clock`` (wclk), ``--bits`` (q0,...,q7, q0 earliest),
       ``--vth`` (0.9), ``--bits-file``, ``--sample-delay-ps`` (2500),
       ``--first-word``, ``--expect-words`` (none)
     - ``errors``, ``bits`` (compared), ``words`` (wclk rising edges in
       the file)
   * - eye_width
     - ``--wave``, ``--signal``, ``--ui-ps`` (625), ``--vth`` (0.9),
       ``--from-s``, ``--to-s``
     - ``eye_width_ui``, ``eye_width_ps``, ``crossings``,
       ``eye_centre_ps``
   * - energy
     - ``--wave``, ``--supply NAME:VOLTS:SHARE`` (repeated), ``--from-s``,
       ``--to-s``, ``--bits``
     - ``energy_pj_per_bit``, ``power_mw``, ``power_<index>_mw``
   * - sample_distance
     - ``--wave``, ``--signal``, ``--vth`` (0.9), ``--clock`` (names with
       commas), ``--from-s``, ``--to-s``
     - ``to_last_crossing_ps``, ``to_next_crossing_ps``, and for each clock
       ``to_last_crossing_<index>_ps``, ``to_next_crossing_<index>_ps``,
       ``edges_<index>``
   * - burst_read
     - ``--wave``, ``--signal``, ``--vth`` (0.9), ``--ui-ps``, ``--first-s``,
       ``--bits``, ``--offsets-ps`` (with commas), ``--seed-from``,
       ``--check-from``, ``--check-to``, ``--min-transitions``
     - for each offset ``errors_<index>``, ``transitions_<index>``,
       ``pass_<index>``

3 Waveform files
================

The measurement programs read files that ngspice writes with
``set wr_singlescale``, ``set wr_vecnames`` and
``wrdata FILE v(a) v(b) i(vdd)``. The first line holds the column names,
one of which must be ``time``, and every further line holds one row of
numbers. Columns are found by name, without regard to case, so the order of
the vectors on the wrdata line does not matter.

A file is refused when it is missing, when a named column is absent, when a
field is not a finite number, when a row has fewer or more fields than the
header, when the first line holds numbers instead of names, when fewer than
two rows remain, when time steps back, or when the last row has no line end.
Two rows at the same time are read, because ngspice repeats a time point at
breakpoints. The last rule catches a file cut inside its final number,
which would otherwise still parse as a full row.

Values between rows are interpolated linearly. A rising crossing lies
between a row below the threshold and the next row at or above it, and a
falling crossing the other way round, so a value exactly at the threshold is
never counted twice.

4 Stimulus frame
================

prbs_frame writes one read frame of the memory driver. One strobe cycle is
two unit intervals. Every edge is a linear ramp of edge-ps / 0.6 (133.3 ps
for 80 ps from 20% to 80%) that starts at the edge's nominal time, so its
50% point is half a ramp (66.7 ps) later. The frame is shown below, with
strobe edges counted from 0 at the first toggling cycle.

.. list-table::
   :header-rows: 1
   :widths: 22 28 18 32

   * - Part
     - Length
     - DQ
     - DQS_t (DQS_c is its complement)
   * - Idle
     - start-ps
     - low
     - low
   * - Static preamble
     - static-pre cycles
     - low
     - low
   * - Toggling preamble
     - toggle-pre cycles (edges 0 to 7)
     - low
     - rises at edge 0, then toggles
   * - Burst
     - 8 cycles a word
     - bit k from edge 8 + k
     - toggles
   * - Toggling postamble
     - toggle-post cycles
     - low
     - toggles, ends low
   * - Static postamble
     - static-post cycles
     - low
     - low

The burst starts at edge 2 x toggle-pre, which is edge 8 with the default
preamble. The neighbours nbr_a and nbr_b carry PRBS7 from their own seeds
over the burst's unit intervals and are low elsewhere. All levels are 0 V
and the swing. The driver holds the static levels from time 0, and
release.pwl rises from 0 to 1 at the end of the static postamble, where the
bench opens the driver's switch.

PRBS7 is generated by a Fibonacci register with x^7 + x^6 + 1. At each step
the feedback bit (register bit 6 xor bit 5) is the output bit and is also
shifted in as the new bit 0. The seed is the register's starting state
(1 to 0x7f), and the sequence repeats every 127 bits. Seed 0x7f starts
0000001 0000011. A marker, when given, replaces the first 16 burst bits,
its most significant bit first, and the PRBS7 sequence goes on from bit 16.

With ``--pattern stress`` the victim and both neighbours carry the stress
block below in place of PRBS7, and the block repeats when the burst is
longer than 256 bits. The seeds are then not used, and a marker is refused.

.. list-table::
   :header-rows: 1
   :widths: 12 44 20 24

   * - Burst bits
     - Victim
     - Neighbours
     - Stress
   * - 0 to 63
     - 15 zeros, a one, 15 zeros, 15 ones, a zero, 15 ones, 2 zeros
     - low
     - isolated bits after long runs
   * - 64 to 127
     - 32 ones, 32 zeros
     - both 0101, in phase
     - crosstalk on a held victim
   * - 128 to 223
     - 1010 for 16 bits, 15 zeros, a one, a zero, 15 ones, then the first
       48 bits of PRBS7 seed 0x7f
     - both the complement of the victim
     - neighbours against every victim edge
   * - 224 to 255
     - 1010
     - low
     - shortest runs

The files that prbs_frame writes into the output folder are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - dq.pwl, nbr_a.pwl, nbr_b.pwl, dqs_t.pwl, dqs_c.pwl, release.pwl
     - ``time value`` pairs, one a line, times in seconds, levels in volts
   * - frame.spice
     - one subcircuit a signal (frame_dq, frame_nbr_a, frame_nbr_b,
       frame_dqs_t, frame_dqs_c, frame_release), each a PWL voltage source
       from its only port ``out`` to ground
   * - bits.txt
     - the victim's burst bits, one 0 or 1 a line, first bit first

ngspice 45 cannot read a PWL source from a file (section 7), so a deck
includes frame.spice and places the sources as subcircuits, for example
``Xdq_drv dq_drv frame_dq`` followed by the driver's 40 ohm resistor.

5 Measurements
==============

word_check compares at one alignment, which the caller chooses and which is
never searched. The rising crossings of the word clock at vth are numbered
from 0. The word loaded at crossing first-word + n must hold burst bits 8n
to 8n + 7, q0 holding bit 8n. Each output is read at the crossing plus the
sample delay and compared with vth. Words are compared until the sent bits
or the file run out, and a word whose sample instant lies past the end of
the file is not compared. The program fails when fewer than 8 bits are
compared, or fewer words than expect-words when that is given, and it
prints its results in both cases.

eye_width takes every crossing of the signal at vth, in either direction,
between from-s and to-s, folds its time modulo the unit interval with
from-s as phase 0, and reports the largest circular gap between the folded
phases as the eye width. The eye centre is the middle of that gap, modulo
the unit interval. Of two equal gaps the one at the earlier phase is
reported. At least 8 crossings are needed.

sample_distance times each rising edge of each clock between from-s and
to-s against the data signal's crossings at vth in either direction, taken
over the whole file. For every edge it finds the last crossing at or before
the edge and the next one after it, and it reports the smallest of each
distance over the edges of each clock and over all clocks. Unlike the eye
width, nothing is folded, so a long run keeps its edges far from any
crossing. The program fails when a clock has fewer than 4 edges in the
window, or when no edge of a clock has a crossing on each side.

burst_read reads one training burst as the byte logic's checker does. For
each offset it samples the signal at first-s plus the offset plus k unit
intervals for bits 0 to bits - 1, with linear interpolation, and reads a
bit as 1 above vth. A PRBS7 generator (x^7 + x^6 + 1) is loaded with the
seven bits from seed-from and runs on its own, and every bit from
check-from to check-to that differs from it is an error, so one wrong bit
is one error and a whole-bit shift of the stream is none. A read passes
with no error and at least min-transitions changes between neighbouring
bits. A sample outside the waveform is refused.

energy integrates each supply current by the trapezoid rule between from-s
and to-s, with the ends interpolated. ngspice reports the current of a
source that delivers power as negative, so the delivered power of a supply
is -V x I. Each supply's own mean power is printed as power_<index>_mw,
indexed from 0 in the order given. The weighted power is the sum of each
supply's power times its share, and the energy per bit is the weighted
energy divided by bits. The window must lie inside the file, and bits must
be positive.

6 Tests
=======

``make -C tools test`` builds the programs and the test runner, which runs
the programs as subprocesses on inputs it writes into build/tools/scratch/
and on the small files in tests/cases/tools/. It prints one line a check
and ends with ``N passed, N failed``, and it exits non-zero when any check
fails. One group runs ngspice (taken from PATH) on the generated
frame.spice. The run takes about 6 s. The checks are summarised below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Program
     - Known answers and refusals
   * - PRBS7
     - first bits of seeds 0x7f and 0x01, period 127, 64 ones a period,
       b[n] = b[n-6] xor b[n-7], seeds 0 and 128 refused
   * - prbs_frame
     - frame times, marker then PRBS7 in bits.txt, DQS_t rising first at
       the first toggling cycle and ending low, DQS_c complementary,
       80 ps from 20% to 80%, bit k at edge 8 + k, DQ edges on strobe
       edges, neighbour sequences, release, ngspice reading frame.spice
       with DQ and DQS_t crossings in phase, eight refused settings; the
       stress block read back from the PWL files part by part, its repeat
       after 256 bits, an unknown pattern and a marker on it refused
   * - word_check
     - 0 errors on a clean stream, exactly 1 for one flipped bit, twice the
       words' distance for two swapped words, many for an alignment one
       word early or late, for reversed bit order and for sampling before
       the load, a truncated run short of expect-words, six refused inputs
   * - eye_width
     - 525 ps (0.84 UI) for crossings jittered by +/-50 ps, largest gap
       first, last and across the wrap, a 1250 ps unit interval, five
       refused inputs
   * - energy
     - constant currents with a strobe share of 0.125, a ramp with the
       window between rows, the sign of an absorbing source, an ngspice
       file, seven refused inputs
   * - sample_distance
     - two clocks at known distances (300 and 325 ps, 350 and 275 ps), the
       worst taken in both orders of the clocks, a clock whose falling edges
       sit 25 ps before a crossing, crossings every other UI giving 950 and
       975 ps, eight refused inputs
   * - burst_read
     - a burst read 300 ps into each bit (0 errors, its 64 transitions), one
       wrong checked bit giving 1 error, a wrong seed bit giving more than
       20, wrong bits outside the check ignored, a whole-bit shift passing,
       two late edges failing the early read and passing one 200 ps later
       with the offsets in both orders, a static line failing on
       transitions, five refused inputs
   * - All readers
     - garbled field, short row, single row, time stepping back, missing
       header, missing file, file cut inside a number; a repeated time and
       a subnormal value are read

7 Problems met
==============

1. ngspice 45 rejected ``V1 n 0 PWL file=dq.pwl``. It reported an
   undefined parameter without quotes and a parameter of the wrong type
   with quotes, and the compatibility modes lt, ltpsa, ps and hs did not
   change this, because the built-in PWL source has no file parameter.
   prbs_frame therefore also writes frame.spice, with each signal's points
   on continuation lines of a PWL source inside a subcircuit, and keeps the
   pair files for plots and other programs. The test runs ngspice on
   frame.spice.
2. A waveform file cut inside its last number still gave a row of the full
   width, so the reader accepted it. The reader now refuses a last row that
   has no line end, since ngspice ends every row with one.
3. The first lane files held a value of 1.8e-308, which strtod reads with
   ERANGE for underflow, and two rows at the same time at an XSPICE
   breakpoint. The reader refused both. It now refuses only an overflow and
   a time that steps back, and tests read both cases.
4. The first difference-window run reported an empty window where the burst
   starts with a one, since the line then never holds low before the first
   edge. That interval is now skipped when it is empty.
