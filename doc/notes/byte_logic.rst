.. ============================================================================
.. byte_logic.rst : byte logic of the read path, design note
.. ============================================================================

=================================
Byte logic (abidqs_byte)
=================================

abidqs_byte is the synthesised logic behind the eight DQ lanes and the
strobe path. It turns the deserialised 8-bit words of every lane into one
16-bit word a lane per logic cycle, and it trains the byte from reset: the
strobe gate, the trip codes of each receiver, the strobe delay, the per-bit
deskew and the bit slip. On the link model with the bench-made tables of
every corner and lanes skewed by up to 150 ps it trains in 35.7 to 37.0 us
at read latencies of 8 and 24 (section 8), and it reports a trim failure
when a lane rings beyond the trip range.

1 Design
========

1.1 Word path
-------------

dq_deser loads a word on the rising edge of wclk, and the logic takes q on
the falling edge, 2.5 ns later at full rate. The capture register is the row
of an 8-entry FIFO (64 data bits and a first-byte flag), so every falling
edge of wclk writes one byte of each lane, including the last edge before
the gate closes. A one-hot row pointer enables the row to be written, so
no address decode lies between the write pointer and the 520 row flops. Row
0's bit of the pointer is held inverted, so the pointer resets to all
zeros. The logic clock side reads up to two entries a cycle. The even and
odd rows form two banks with one registered read port each, and the FIFO
hands both banks to the gearbox with the low two bits of the head's
address. The gearbox needs to know only whether one entry and whether two
entries are present. The FIFO keeps the read pointer and the pointer one
ahead in Gray code, and both tests compare them with the synchronised write
pointer, so no Gray decode or subtraction lies on the path to the gearbox.

The gearbox keeps each byte in a ring of four rows at the low two bits of
its FIFO address, so each row loads straight from one bank and nothing
moves when a word leaves. A two-bit window base follows the oldest byte.
Each lane turns the ring to its first byte (the window base plus the byte
part of its slip) and shifts it by up to seven bits. The ring holds only
data and reloads all four rows while no read is in progress, so it needs
neither a reset nor hold multiplexers. Words leave for all lanes together,
as soon as the lane with the largest slip has its bytes, so the eight lanes
of rd_data always belong to the same burst position. The first byte of a
read restarts the gearbox, which resets the word framing at every read.
The slips must not change while a read is in flight. The word register
loads in every cycle, so rd_data is defined only while rd_valid is high.

1.2 Read frame and word framing
-------------------------------

The logic assumes the frame below, counted in strobe cycles of 1.25 ns at
full rate. The read latency L is counted from the rising edge of clk at
which the memory samples read_req high to the start of the static preamble
at the pad.

======================== ============= ==================================
Part                     Strobe cycles Content
======================== ============= ==================================
Static preamble          12            DQ low, strobe static
Toggling preamble        4             DQ low, strobe toggling
Burst                    64            8 words of 16 bits, the first a
                                       marker (16'h11ED) during training
Toggling postamble       4             DQ low
Static postamble         12            DQ low, strobe static
======================== ============= ==================================

With the gate opened in the static preamble, dqs_div makes 17 wclk edges a
read, so 17 bytes reach the logic. The first holds the toggling preamble's
eight zeros and the others hold the burst. At a strobe delay of half a unit
interval the burst starts at bit 8 of the byte stream, and each further
unit interval of strobe delay moves it one bit earlier, so the trained slip
is 8, 7 or 6. The reset slip is 8. The marker is unbordered (no proper
prefix equals a suffix) and starts with a one, so it matches at exactly one
slip whatever data follow it.

1.3 Gate
--------

The gate position is held in half-cycles of clk (four strobe cycles, 5 ns at
full rate). A position h opens the gate h/2 cycles after the edge at which
the memory samples read_req, and the gate stays open for 10.5 cycles, so it
closes 21 grid steps later, in the static postamble. Two registers make the
grid: one on the rising edge, and a copy of a second one retimed on the
falling edge. Their OR is gate_en, and rx_rst and div_rst are its inverse.
The two never change on the same edge, so the OR cannot glitch. The request
history is 50 cycles long, because the latest tap (the deadline at position
63) is 49 cycles after read_req. A 6-bit count of the newest request's place
in the line, held at its end, tells the measurement when the line has
settled, because only the newest request can still be short of the
deadline tap.

Gate training finds the latest position at which a read brings all 17
bytes. It starts at position 56 and steps down by three until a read passes,
then tries the next two positions upward, and opens the gate two grid steps
before the latest pass. This puts the opening five to nine strobe cycles
before the first toggle. The latency register is set to (h - 3) / 2 from
the latest pass h, which equals L for a flight time of up to about 4 ns
from the memory's clock edge to the pad.

The falling-edge registers (gate_b and quiet) are reset by a synchroniser
of their own, which releases on the falling edge of clk. The main reset
tree reaches about 4,000 flops and cannot meet the half cycle to a falling
edge. Both registers hold their reset values until the first read request,
so the order of the two releases has no effect.

1.4 Measurements
----------------

Every training read is one measurement. A read passes on a lane only if the
lane delivers all eight words, shows at least 48 transitions in its 128
bits and has no PRBS7 error. During the scans the checker seeds its
generator from bits 24 to 30 and compares bits 31 to 119, which keeps the
marker and the postamble out of the check for any stream shift of up to
eight bits. After word alignment it seeds from bits 16 to 22, compares bits
23 to 127 and also requires the marker at word 0.

One lane check module serves the eight lanes, with one word count, one
index decode and one registered copy of the check mode. Each lane picks its PRBS7 state (a seed
from word 1, or its generator) before a single set of XOR trees. In a full
check the seed bits are run back to the state before word 1, so word 1 and
the words after it share one 16-bit step. In a scan the seed is taken from
word 1 bits 8 to 14 directly, the high byte of word 1 is checked against
the low byte of the expected bits, and the generator loads from the seven
bits after the seed. Both runs are linear, so every expected bit is one XOR
of a fixed set of word or state bits, found at elaboration. The generator,
the capture and the last bit are data registers without reset, and the
marker is compared in the captured word 0. A
read brings at most 128 bits, so the transition and error counts are 7
bits wide, read back with a zero eighth bit, and never saturate. The balanced popcounts of each word are
registered, and the counts are the running totals plus the last
registered popcount, so a count is complete in the cycle after its word as
before. Each lane check and the measurement keep a registered copy of the
check mode (full_check, marker_check), which the sequencer decodes from its
step and changes only between reads.

A read's result is taken at its eighth word, at the first byte of the next
read, or at a deadline 7.5 cycles after its gate closes when it brought no
word at all. The measurement keeps two 8-bit up and down counts, of open
reads and of deadlines against closed reads, so closing a read is one
test. Results therefore arrive in request order, one for each read,
and each measurement includes the whole pipeline from dq_deser to the
checker. After gate training, reads go out every 12 cycles. The code for the
next read is loaded one cycle after the gate of the previous read has
closed, which falls in the static gap between the two bursts, and each
result is matched to its code by its place in the sequence.

1.5 Training sequence
---------------------

Training starts at reset release, on a write of the start bit, and after
every change of the half bit. Each step has its own time-out. The table
below gives the reads and the cycles of each step on the link model with
the tt tables of the lane bench and lanes skewed by up to 150 ps, at
latencies of 24 and 8. A step's cycles run from the request of its first
read to the request of the next step's first read.

======================== ========= ========= ================= ===========
Step                     Reads     Time-out  Cycles, L = 24    Cycles,
                                   (cycles)                    L = 8
======================== ========= ========= ================= ===========
Reset and bias settling  0         none      106               106
Gate, one read at a time 5 (14)    1,400     247               585
Coarse eye scan          16 to 48  1,000     226               210
Two-sided trim           88        2,000     1,189             1,125
Eye scan of the strobe   97        3,000     1,301             1,253
Per-bit deskew           10        1,000     452               292
Word alignment           2         300       108               76
Final check              1         200       40                24
Total                                        3,669             3,671
======================== ========= ========= ================= ===========

The gate step takes 5 reads at L = 24 and 14 at L = 8, because it scans
from the longest latency down. The table was taken before the analyses
were folded (section 1.10), which added 25 cycles to the coarse scan, 10 to
trim, 4 to the eye scan and 1 to deskew. The eye scan made 29 sample reads and 37
and 31 fine reads in both runs. The settling count includes the two cycles
of the reset synchroniser.

1.6 Coarse scan and trim
------------------------

The coarse scan reads once at each of the 16 coarse taps with both trips at
the scan code (16 by default). It is accepted when every lane passes at one
tap or more and the lanes share a tap. Otherwise it repeats at half and at
one and a half times the scan code (an eighth and three eighths of the
range by default). If no code satisfies every lane, training carries on at
the code and tap where the most lanes passed, so that the trim step reports
the lanes that never passed. The common tap is the middle of the longest
run of taps common to all passing lanes.

Trim reads every lane at the centre of its own eye. Each lane's eye at the
scan code is its run of passing taps that holds the common tap; a closure
narrower than a coarse step can fall between two taps and join the run to
the next eye, so no run reaches further from the common tap than the
shortest run of any lane is long, plus one tap. The centre of the run is
taken in fine steps through the tap weights. The strobe goes to the latest
lane's centre, and every earlier lane's deskew delays its data by the
difference, DESKEW_PER_FINE sixteenths of a deskew code for each fine step
(twice that at half speed, where the fine steps double and the deskew
steps do not), up to code 31. A scan that left some lanes without a tap
trims at the common tap with no deskew. The centres carry the coarse
scan's resolution, about half a coarse step.

Trim then sweeps one side at a time with the other trip at the accepted
scan code. Codes 0, 4, 8 and so on to 60 find the coarse window, and three
codes on each side of it find the exact lowest and highest passing codes.
Every code is read twice, so a side takes 44 reads. The two reads judge the
two edges of the window differently:

* The upper edge is where the receiver's delay, which grows as the trip
  rises, moves the eye later than the later read, or where an edge is
  missed. A code above
  the scan code, and the three codes above the coarse window, are read at
  the trim position and one coarse step (FINE_PER_COARSE fine steps) later,
  and pass if either read passes.
* The lower edge is set by false flips on the hold side, which do not
  depend on the strobe but only appear on some patterns. A code there passes
  only if both reads pass. Codes up to the scan code and the three codes
  below the coarse window are read twice at the trim position, because a
  read one coarse step later can leave the narrow eye of the slow corner at
  a low code. In the coarse sweep the lowest code that passed in both reads
  is used, or the lowest that passed in either when none did.

Both trips are then placed the same distance below the tops of their
windows. The distance is the narrower window less a margin of TRIM_MARGIN
sixty-fourths of that window (22 by default, about a third), in whole
codes::

    w        = min(rise_high - rise_low, fall_high - fall_low)
    distance = w - ((w * TRIM_MARGIN + 32) >> 6)
    tr       = rise_high - distance
    tf       = fall_high - distance

The rule cancels the comparator's offset only if both tops sit at the
first peak, so that an offset moves them by the same number of codes in
opposite directions. The drawn receiver does not give such windows. Read
by the trim bench at tt on its extraction at 400 mV, the rising window
reaches code 63 and the falling window starts at code 0 on 19 of the 20
mismatch samples, because the comparator answers the pad's edges well above its
DC trip, and the other two edges move by a few codes only (rising lower
edge codes 0 to 9, falling top codes 42 to 55). The rule leaves a
residual offset of up to 47.80 mV against 12 mV (dq_rx note, section 5).
This is open.

A side with no code that passed in either read sets its lane's bit in
TRIM_FAIL and ends training with the trim flag, after both sides of every
lane have been searched.

1.7 Eye scan and deskew
-----------------------

Strobe positions are counted in fine steps. The coarse taps are binary
weighted, and the weights of the drawn line are not in the ratio 1:2:4:8,
so each coarse bit has its own weight in fine steps: FINE_PER_COARSE for
bit 0 and COARSE_WEIGHT1 to COARSE_WEIGHT3 for bits 1 to 3. The position of
a tap is the sum of the weights of its set bits, and a position converts
back to the latest tap at or below it plus the rest in fine steps (at most
15). The weights are the nearest whole numbers. The sum of the four weights
plus 15 must stay below 256.

The eye scan reads the line at positions a fixed stride apart with the
trimmed trips. The stride is half of FINE_PER_COARSE rounded up at full
rate (6 fine steps, 73 ps at tt) and a quarter at half speed, where both
steps double, so the samples stay about 70 ps apart in time. The scan
stops at the last position of the line or after 64 samples. Each lane's
eyes are its runs of passing samples that have a failing sample on both
sides. The unit interval in samples is taken from the smallest distance
between the first two eye starts of any lane. Every complete eye of every
lane is tried as an anchor. Each lane takes its eye nearest to the anchor,
the set counts if all centres lie within half a unit interval, and of the
sets that count the one whose latest centre is nearest half a unit
interval from delay code 0 is kept.

The fine scan reads one position a fine step, from two samples before the
earliest eye start to the latest start, and from the earliest eye end to
two samples after the latest end, and finds each lane's left and right
edge. Each region reaches one sample further into the closure than the
sample scan saw it fail, because a read near an edge fails only on some
patterns.

Deskew only adds delay, so every lane is moved to the latest left edge and
the latest right edge of the set. With the strobe two fine steps inside the
latest left edge (EDGE_GUARD), a binary search of five reads finds for each
lane the largest deskew code that still passes. With the strobe two fine
steps inside the latest right edge, five more reads find the smallest code
that passes. The guard is dropped when the two edges lie less than four
guards apart. Each lane's code is the mean of the two, which centres its
eye on the midpoint of the two latest edges, and the strobe is set to that
midpoint. The left search cannot look past code 31, and where code 31
passes on some patterns only it ends at 30, so a left code of 30 or 31 is
only a bound. The lane's code is then its right code plus half its slack,
its eye width from the fine scan less the span of the two search
positions, converted with DESKEW_PER_FINE, when that is larger than the
mean, and at most 31. A lane that fails at the latest left edge with no deskew ends
training with the deskew flag.

1.8 Word alignment and final check
----------------------------------

One read with every slip at 0 captures the first 32 bits of each lane. The
logic looks for the marker at slips 0 to 15 and takes the only match, which
must be 8 or less so that the eighth word still arrives. The search takes
one lane every two cycles: a 23-bit window of the lane's capture is
compared with the marker at slips 0 to 7, then the window 8 bits further
on at slips 8 to 15, and the marker is matched a nibble at a time. A
second read with the new slips must show the marker at
word 0 on every lane. The final check is one more read with the full window
and the marker. Any failure in these steps ends training with the alignment
or the check flag and the failing lanes in LANE_FAIL.

1.9 Idle and mode
-----------------

Setting the idle bit after training closes the gate (no reads are issued),
holds dqs_div in reset and takes en low. Every code stays in its register.
Clearing the bit requests the first read at once, while en is still low,
and raises en L - 5 cycles after that request, so the bias settles during
the latency. A change of the half bit starts training again, because every
code depends on the rate. An idle request during training waits until
training has ended.

1.10 Analyses folded as their results arrive
--------------------------------------------

Each analysis keeps a few registers a lane and updates them as each read's
result arrives, so that no combinational path has to look at a whole map.
A read's eight pass bits arrive together and the next read's no sooner
than 12 cycles later (the read period), so most analyses take the lanes
one a cycle through one shared datapath between reads. Their per-lane
state sits in rotating registers: the lane at the head goes through the
datapath and is written back at the tail, which needs no lane multiplexer
and no per-lane write enable. The sequencer keeps the steps, the read
pacing, the time-outs and the codes, and the analyses are modules of their
own (section 5).

The coarse scan keeps each lane's run state (whether it is in a run, the
run's start, its low and high taps, and whether it is still open) in a
rotating register, and folds the eight lanes one a cycle after each read.
The common run is found from the eight pass bits as each read arrives: a
tap counts as common when it passes every lane seen so far and at least
one lane, and a newly seen lane drops the runs found before it. This gives
the result of the rule of section 1.6 without storing the maps or walking
them again. The shortest run is taken while the last tap folds, and a
centre pass and a deskew pass follow through one shared datapath, which
forms each centre from the coarse weights and the deskew from one
truncated, saturating multiply by DESKEW_PER_FINE.

The trim search folds each read one lane a cycle. Each lane's pass bit is
captured when the read arrives and rotates through one shared datapath
with the lane's upper edge, a two-bit state and its runs below and above
the coarse window. The state records whether any code has passed, whether
one has passed both reads, and whether the first read of the code in hand
passed, and it gives the lower edge and the side's failure flag. Only the
lower coarse edge is written for all lanes at once, by the second read of
a code, because the refine reads need it in the next cycle. The sweep of
each side's last refine read makes one pass over the windows, one lane a
cycle in a four-stage pipeline: after the rising side it stores each
window's top and width, after the falling side it forms both trips with
one shared multiplier and writes them into the same registers, inside the
wait that the sequencer already has.

The deskew search keeps one five-bit trial register a lane, the code as
it is driven: a read writes its result into the searched bit, and the step
to the next bit clears that bit. The rest of each lane's state rotates past
one shared datapath. During the left search the half slacks are formed
there, a bit-serial subtraction for the excess of the eye over the search
span and a shift-and-add multiplication by DESKEW_PER_FINE with one 8-bit
adder. In the gap before the last right result two laps form each lane's
code, and the last bit's carry is added in the four cycles after the right
search ends, so the codes are in place when the first alignment read is
issued. Word alignment takes one lane every two cycles: eight marker
compares on a 23-bit window of the lane's capture, slips 0 to 7 and then 8
to 15. The marker does not match itself at any shift, which an elaboration
check enforces.

The eye scan reads its samples in rising order of the position scale
(section 1.7), in which a position converts to the latest tap at or below
it and at most 15 fine steps more. The line's delay falls back at a coarse
boundary where the fine range exceeds the coarse step (by at least 18 ps
at ff), so a scan in raw coarse and fine code order would read an edge in
that band as pass, fail, fail, pass. The eye list (first sample and centre
of each lane's first four complete runs), the counts and the run flags
rotate once round after each sample, one lane a cycle, through one adder
for the centre and one subtractor and compare for the unit interval. A
lane in a run writes its centre as if the run ended at that sample, and the
first sample of a scan restarts every lane, so nothing is cleared in
parallel. The unit interval is a running shortest distance between a
lane's first two starts. The sequencer waits eight cycles for the round
after the last sample.

The set choice visits one anchor a cycle through six stages. The first
selects the anchor's centre and decides, for each lane, whether its
nearest eye lies in the upper pair of its list, and the second decides
within that pair. Each decision compares the sum of two centres with twice
the target in carry-save form, so no carry runs along the sum. The third
and fourth stages find the highest and lowest centre a bit at a time from
the top, dropping the lanes whose bit falls short, so no lane is compared
with another, and the same logic then finds the extent of the chosen
starts. The fifth stage scores the set and the sixth keeps the best. The
ends are found one lane a cycle through the anchor select, and their
extent a cycle behind.

The eye edges write every lane's edges in parallel as each read of a fine
region arrives, from one shared position. Between reads they bring the
search zones and the centre spread up to date one lane a cycle, with one
compare for both zones and one adder with three compares for the centres.
The latest edges are captured as each edge is set.

The position scale turns a strobe position in fine steps into coarse and
fine codes three cycles later. It registers the position from the
sequencer's select, takes the upper pair of coarse bits by three compares
in parallel against the weights of bits 3 and 2 and their registered sum,
then the lower pair the same way against bit 1 and FINE_PER_COARSE, and
saturates the rest at 15. The lowest tap of those that share their upper
bits is the one with the lower bits clear, because every weight adds, so
two such stages find the latest tap at or below the position. The weight
sums are registered, because the weights change only while training is
idle. The eye sample count takes the stride repeatedly from the last
position (tap 15 plus 15 fine steps), and its tests are on registered bits.

The sequencer builds each lane's trip, deskew and slip codes by choosing
between a few shared values and one or two lane values, as one-hot AND-OR
terms, and the register port writes through the same shared values outside
training. The refine codes share their low bits, so each lane keeps only a
4-bit decrement. One multiplier serves the eye step, with its factor in a
register loaded one phase ahead: it gives the half UI, then each region's
start, then its width. A region's read count is set one cycle after its
batch starts, which the batch covers by starting with a count of one. The
search span is one edge difference, less the guards where they fit.

Registers that are always written before they are read have no reset:
the rotating lane state of the analyses, the trial registers of the deskew
search, the positions, codes and spans that the sequencer forms for a
later step, the gearbox's ring and the lane checks' data registers. They
map to flip-flops without a reset multiplexer.

The fold adds no read and no wait for a read. Training is 61 cycles longer
than before the analyses were folded (section 8): 40 from the first fold,
9 from the retiming of design changes 26 and 27, 8 for the eye scan's
round after its last sample, and 4 for the position scale's three-cycle
conversion.

2 Clock domains
===============

The logic has two clocks. clk runs all the control, and wclk runs only the
write side of the read FIFO. The crossings are listed below.

================================ ============== ==============================
Signal                           From, to       Crossing
================================ ============== ==============================
q (eight lanes)                  wclk, wclk     taken on the falling edge, half
                                                a wclk cycle after dq_deser
                                                loads it
FIFO write pointer (5 bits)      wclk, clk      Gray code, abidqs_sync (two
                                                flops)
FIFO rows                        wclk, clk      read only where the synchronised
                                                pointer shows them written
quiet                            clk, wclk      asynchronous set of the
                                                first-byte flag
rst_n                            pin, clk       abidqs_reset_sync
rst_n                            pin, clk fall  abidqs_reset_sync released on
                                                the falling edge, gate_b and
                                                quiet only
rst_n                            pin, wclk      direct, wclk is stopped while
                                                rst_n changes
================================ ============== ==============================

quiet is a falling-edge register that rises half a cycle after the gate has
closed and falls no later than the gate opens. Both of its edges fall while
wclk is stopped, so it marks the first byte of every read without racing
the forced fall of wclk when dqs_div is reset. Every register in the wclk
domain, FIFO rows included, has an asynchronous reset.

3 Ports
=======

The ports of abidqs_byte are listed below (LANES = 8).

============== ===== ============ ===============================================
Port           Dir   Width        Description
============== ===== ============ ===============================================
clk            in    1            logic clock, 100 MHz (50 MHz at half speed)
rst_n          in    1            asynchronous reset, active low
wclk           in    1            word clock from dqs_div, runs during bursts
q              in    8 x LANES    dq_deser words, lane l in q[8l+7:8l], bit 0
                                  the earliest
read_req       out   1            one-cycle read request
gate_en        out   1            strobe gate, high when open
rx_rst         out   1            holds dq_rx low, inverse of gate_en
div_rst        out   1            holds dqs_div in reset, inverse of gate_en
en             out   1            bias enable of dq_rx and dqs_rx
half           out   1            half-speed mode
tr, tf         out   6 x LANES    rising and falling trip codes
dsk            out   5 x LANES    deskew codes
crs, fin       out   4 each       coarse and fine code of the strobe delay
reg_addr       in    8            register address
reg_wdata      in    16           write data, taken on the rising edge of clk
reg_we         in    1            write enable
reg_rdata      out   16           read data of reg_addr, combinational
rd_data        out   16 x LANES   one word a lane, lane l in rd_data[16l+15:16l]
rd_valid       out   1            rd_data holds a word
train_done     out   1            training passed
train_fail     out   1            training failed, see STATUS
============== ===== ============ ===============================================

4 Registers
===========

The registers are listed below. Code registers can be written only while
no training runs, and training overwrites them. The per-lane registers sit
in groups of eight, so address bits 2 to 0 select the lane and bits 5 to 3
the group.

======= =============== ==== ======= ==========================================
Address Name            Mode Reset   Content
======= =============== ==== ======= ==========================================
0x00    CONTROL         W    0       bit 0 starts training, bit 1 requests one
                                     read
0x01    MODE            RW   0       bit 0 half speed, bit 1 idle
0x02    STATUS          R    0       bit 0 done, 1 failed, 2 training, 3 idle,
                                     4 gate, 5 coarse, 6 trim, 7 eye, 8
                                     deskew, 9 alignment, 10 check, 11
                                     time-out, bits 15-12 step that failed
0x03    LANE_FAIL       R    0       lanes that caused the failure
0x04    TRIM_FAIL       R    0       bits 7-0 rising side without a passing
                                     code, bits 15-8 falling side
0x05    SCAN_CODE       RW   16      trip code of the coarse scan
0x06    TRIM_MARGIN     RW   22      margin above the narrower window's lower
                                     edge, in 1/64 of its width
0x07    FINE_PER_COARSE RW   12      weight of coarse bit 0 in fine steps
0x08    LATENCY         R    0       read latency found, cycles
0x09    TRAIN_CYCLES    R    0       training time, cycles
0x0A    GATE            RW   56      gate position, half cycles
0x0B    STROBE          RW   0       bits 3-0 coarse, bits 7-4 fine
0x0C    COARSE_WEIGHT1  RW   21      weight of coarse bit 1 in fine steps
0x0D    COARSE_WEIGHT2  RW   42      weight of coarse bit 2 in fine steps
0x0E    COARSE_WEIGHT3  RW   81      weight of coarse bit 3 in fine steps
0x0F    DESKEW_PER_FINE RW   28      deskew codes for each fine step of the
                                     strobe line at full rate, in 1/16
0x10+l  TRIP            RW   0       bits 5-0 rising code, bits 13-8 falling
                                     code of lane l
0x18+l  DESKEW          RW   slip 8  bits 4-0 deskew code, bits 11-8 slip of
                                     lane l
0x20+l  CHECK           R    0       bits 7-0 errors, bits 15-8 transitions of
                                     lane l in the last read
======= =============== ==== ======= ==========================================

Training step codes in STATUS are 1 settling, 2 gate, 3 coarse scan, 4
trim, 5 eye scan, 6 deskew, 7 word alignment and 8 final check. The reset
weights are those of the drawn line at tt (11.5, 21.3, 41.5 and 81.3 fine
steps). The line's ratios move by about 5% between corners, and training
passes at every corner with the reset weights (section 8).

5 Files
=======

The source files are listed below.

========================= =========================================================
File                      Content
========================= =========================================================
abidqs_byte.sv            top level
abidqs_compare_pkg.sv     carry-free compare shared by the analyses
abidqs_sync.sv            two-flop synchroniser
abidqs_reset_sync.sv      reset synchroniser
abidqs_read_fifo.sv       Gray-pointer FIFO from wclk to clk, 8 entries
abidqs_gearbox.sv         bytes to words with bit slip
abidqs_lane_check.sv      marker, PRBS7 and transition checks of the eight lanes
abidqs_gate.sv            gate timing, code change points, deadlines
abidqs_measure.sv         one result a read
abidqs_position_scale.sv  eye stride and samples, position to codes
abidqs_coarse_scan.sv     coarse scan, common run, lane centres and their deskew
abidqs_trim_search.sv     trip windows of both sides and the trims
abidqs_eye_scan.sv        eye list and unit interval of each lane
abidqs_set_choice.sv      set of eyes, one anchor a cycle
abidqs_eye_edges.sv       fine edges of the chosen eyes
abidqs_deskew_search.sv   two binary searches and the deskew codes
abidqs_word_align.sv      bit slip from the marker
abidqs_sequencer.sv       training steps, read pacing, time-outs, codes, idle
abidqs_regs.sv            register port
synth.ys                  Yosys synthesis check
========================= =========================================================

6 Verification
==============

6.1 What was run
----------------

``make -C rtl lint`` runs ``verilator --lint-only -Wall``, which reports no
warning. The only waiver covers bits 15 and 14 of reg_wdata, which no
register uses. ``make -C rtl synth`` runs Yosys with read_slang and synth,
checks that no latch is inferred, and prints the cell count. ``make -C rtl
test`` runs the Icarus reset test and the sequencer bench and fails if
either reports a failure. Icarus prints a notice for each constant
bit-select in an always_comb process, which only widens the process's
sensitivity, and the Makefile drops those lines. The filter hides Icarus's
exit status, so the old test program is removed before each compile.

The reset test (``tb/reset_test.sv``, Icarus 13, ``-g2012``) holds reset for
ten cycles with clk and wclk running, q at zero and the register port idle,
then counts the output bits that are X or Z at every register address and
for 200 cycles of training. It printed ``reset_unknowns = 0``. A scratch copy
with the reset of the half bit removed printed 2.

The sequencer bench (``tb/byte_bench.cpp``, Verilator, C++17) closes the
loop around a behavioural stand-in until the link model is available. The
stand-in has a memory with a read latency and a flight time of 1.3 ns, the
frame of section 1.2 with a marker and PRBS7 on each lane (seed 0x11 plus
13 times the lane), the strobe path (300 ps receiver, 150 ps plus 100 ps a
coarse tap and 8.7 ps a fine step, 220 ps divider), dqs_div counting passed
strobe edges, and per lane an eye as a window of sampling phase, a trip
window on each side and a deskew of 6.5 ps a code. Outside the eye a sample
is random. A trip below its window flips one bit in 16, and a trip above it
stops the lane toggling. The bench writes the weights of its uniform line
(11, 23, 46 and 92 fine steps) two cycles after reset release, once the
logic's reset synchroniser has let the register block go.

6.2 Results
-----------

The cases and their results are listed below. Every nominal case also
checks the latency found, both trips of every lane against the trim rule of
section 1.6, that every lane samples within 35% of its half eye from its
centre, and one read after training word for word.

========================== ====================================== ==========
Case                       Expected                               Result
========================== ====================================== ==========
nominal_latency_8          trained, latency 8                     pass
nominal_latency_24         trained, latency 24, under 4,000       pass
                           cycles
lane_stuck_low             fails, lane 3 flagged, trim flag       pass
gate_held_shut             fails with the gate flag               pass
ringing_beyond_trim_range  fails, lane 2 rising side in TRIM_FAIL pass
skew_50ps_across_eye_edge  trained with lanes 0 and 50 ps apart   pass
lane_150ps_early           trained, lane 5 deskewed by 24 codes   pass
scan_code_retry            trained after retries at codes 8, 24   pass
idle_exit_latency_16       en low in idle, en rises L - 5 after   pass
                           the exit read, codes kept, 8 words
========================== ====================================== ==========

The bench printed the figures below.

============================ ========
Figure                       Value
============================ ========
failures                     0
trim_fail_reported           2
training_cycles_latency_8    3,405
training_cycles_latency_24   3,403
training_us_latency_24       34.03
============================ ========

The trim failure was reported in two cases, the ringing lane and the lane
stuck low. Before the analyses were folded the bench gave 3,344 and 3,342
cycles, and the 61 cycles between are those of section 1.10.

6.3 Cost
--------

``make -C rtl test`` took 35 CPU seconds, nearly all of it the Verilator
build. The bench itself runs in 0.3 s. Before the analyses were folded,
Yosys synth of the byte logic had not finished after 37 CPU minutes.

``make -C rtl synth`` (Yosys 0.69 with read_slang, generic synth and ABC)
of the present logic took 52 CPU seconds and reported 34,471
generic cells. A count on sky130hd was taken by one Yosys run with the
same sources and ``--keep-hierarchy``, synth, dfflibmap and abc on the tt
Liberty of sky130_fd_sc_hd, which took 69 CPU seconds. It gave 31,591
cells, against a budget of 15,000 for the stock flow's count before fill
and taps, so the budget is not met. The cells of each module are listed
below.

========================= ======= ===========================================
Module                    Cells   Largest registers
========================= ======= ===========================================
abidqs_sequencer          4,658   codes, status, step and read pacing
abidqs_gearbox            2,758   four byte slots of every lane
abidqs_trim_search        2,123   windows and refine bits of every lane
abidqs_eye_scan           1,038   eye list, 32 starts and centres
abidqs_coarse_scan        2,099   16-tap maps, lane runs
abidqs_set_choice         2,112   anchor stages, chosen eyes
abidqs_read_fifo          1,873   8 rows of 65 bits
abidqs_deskew_search      1,832   search counts, left codes, slack
abidqs_eye_edges          955     edges of every lane
abidqs_position_scale     455     tap table
abidqs_word_align         1,082   slip search
abidqs_measure            720     errors and transitions of every lane
abidqs_gate               555     request history
abidqs_regs               548     settings
abidqs_lane_check (x 8)   3,976   PRBS7 checker, capture
========================= ======= ===========================================

The rows of the eye scan, set choice, eye edges and position scale come
from the same count after the changes of section 1.10 (60 CPU seconds),
which gave 27,052 cells in all with the other rows as listed. The counts
exclude the instances of abidqs_lane_extreme, which came to 2,082 cells
in these four modules before those changes and to 190 after. The set
choice finds its largest and smallest values itself, within its own count.
With those changes, ``make -C rtl lint test``, the logic bench and
byte_train on the tables of tt, ss and ff at latencies of 24 and 8 printed
the same figures, codes and cycle counts as before them, apart from CPU
time.

The logic outside the analyses comes to about 12,600 cells, so the
analyses must fall to about 2,400 cells, about as many as their flip-flops
today. This needs every per-lane fold to run one lane a cycle through one
shared datapath, with the lanes' state rotating past it, which has not been
done.

6.4 Not run
-----------

No figure of this section comes from the model or a transistor run (the
link model runs are in section 8). Half-speed mode was not run in the
sequencer bench. The logic counts cycles, so its
sequence is the same at 50 MHz, but the stand-in's delays were not scaled.
The stock OpenROAD flow was not run as part of this note, and the 10 ns
clock at the slow corner is not known to close. The analyses still hold
cross-lane trees of compares (section 1.10) and single-cycle compares of
up to 9 bits. A probe copy of the read FIFO that reported its fill at every
write showed at most 5 entries held before a write in every case of the
logic bench, so the 8 entries leave 2 to spare. Deskew uses two binary
searches of five reads, not a sweep of 32 codes, because the searches need
no ratio between deskew and strobe-delay steps.

6.5 Sequencer and searches after the cuts
-----------------------------------------

The sequencer, the coarse scan, the trim search and the deskew search were
then narrowed as section 1.10 describes, with no change to any read, code
or cycle. The same sky130hd count (Yosys with read_slang and
``--keep-hierarchy``, synth, dfflibmap and abc on the tt Liberty) gave the
figures below, at a total of 28,963 cells.

========================= ======= =======
Module                    Before  After
========================= ======= =======
abidqs_sequencer          4,658   3,772
abidqs_coarse_scan        2,099   1,655
abidqs_trim_search        2,123   1,527
abidqs_deskew_search      1,832   1,224
========================= ======= =======

The four come to 8,178 cells, against about 4,500 needed for the budget,
so the budget is still not met. Their flip-flops and enables are most of
what is left. The per-lane trial codes of the trim step cost about 400
cells of the sequencer (a run with them removed), and the slack of the
deskew search about 880 (a run without it). The 40 cycles of section 1.10
are not won back.

Before and after each change, ``make -C rtl lint test`` passed with
``reset_unknowns = 0``, and ``bench/logic.py`` printed the same output
line for line (27 cases passed, ``failures = 0``, ``trim_fail_reported =
2``). byte_train was run on the tables of ``tests/cases/tables`` at tt, ss
and ff and latencies 24 and 8 (full rate, lane skews of the lane bench),
and its output matched the build before the cuts in every line but the
CPU time, with 3,565, 3,567, 3,577, 3,579, 3,625 and 3,699 training cycles.
byte_train refused these tables at half speed (a UI of 1,250 ps), so half
speed was covered by the logic bench's half-speed case only. A copy of the
logic in which every register without a reset started from an arbitrary
pattern (Verilog initial values in the Verilated model) gave the same
byte_train output and the same logic-bench output. The two logic faults of
the trim search were applied to a copy of the tree. The wider window gave
``failures = 5`` and the failure judged by the edges gave
``trim_fail_reported = 0``, so both are still caught. ``make -C rtl synth``
reported no latch and 32,882 generic cells.

6.6 Lane-serial analyses and read datapath
------------------------------------------

The analyses were then made lane-serial and the read datapath was redrawn
as section 1.10 and design change 29 describe. The sky130hd count (Yosys
0.69 with read_slang, synth, dfflibmap and abc on the tt Liberty of
sky130_fd_sc_hd, once flat and once with ``--keep-hierarchy`` for the
modules) gave the figures below, before at fec700b and after at a4376d2.
ABC's count of one module moves by a few percent between runs of
unchanged logic, and the flat count by a few hundred cells.

========================= ======= ======= =====================================
Module                    Before  After   Change
========================= ======= ======= =====================================
abidqs_sequencer          3,515   3,111   shared code selects, one multiplier
abidqs_lane_check         3,450   2,626   one module for the eight lanes
abidqs_set_choice         2,789   1,852   carry-save nearest eyes, bitwise extremes
abidqs_gearbox            2,051   1,550   ring at the FIFO address
abidqs_read_fifo          1,796   1,278   registered bank ports, no level
abidqs_trim_search        1,537   656     lane-serial
abidqs_coarse_scan        1,695   910     lane-serial, no stored maps
abidqs_deskew_search      1,220   490     lane-serial
abidqs_eye_scan           1,458   689     lane-serial
abidqs_eye_edges          1,259   723     zones and centres one lane a cycle
abidqs_word_align         672     251     one lane every two cycles
abidqs_position_scale     509     509     three-cycle conversion (design change 30)
abidqs_regs               477     452
abidqs_measure            452     411     two up and down counts
abidqs_gate               330     331
Flat count                23,284  16,422  budget 15,000
Flip-flops (flat)         4,918   4,033
========================= ======= ======= =====================================

The coarse scan's and eye scan's rows before include their
abidqs_lane_extreme instances (259 and 384 cells), which are gone. The
budget of 15,000 cells is not met: the flat count is 1,422 cells over it.
The sequencer's lane codes (168 flip-flops with their selects) cost about
980 cells, and the FIFO's 520 storage flops about 1,040, because sky130hd
has no falling-edge flip-flop with an enable, so each bit is a flip-flop
and a multiplexer.

``make -C rtl synth`` (Yosys generic synthesis) took 27 CPU seconds and
reported 21,093 generic cells. A no-wire timing run at the slow corner
(the flat map with abc -D 10000 on the tt Liberty, OpenROAD's
repair_design -pre_placement, ss_n40C_1v60, the committed SDC with its 5%
derate, ideal clocks) showed no violating data endpoint; at fec700b the
same run showed -1.29 ns on the sequencer's region span and 24 violating
endpoints. Reset recovery is not judged by that run, because it builds no
reset tree.

Every new block was compared with the block it replaced, cycle by cycle
at the points where the sequencer reads it, on random stimulus in
testbenches kept outside the repository (3,000 two-sided trims, 3,000
deskew trainings and 20,000 word alignments a seed, about 4,000 eye scans
and 1,200 edge trials, 12,000 set choices, 300 coarse scans), with no
mismatch. The lane check was proved equal to the one before by Yosys
induction on every register but one miss count, which differs only when
two index flags are set at once, a state that reset cannot reach; that
bounded check from reset was stopped before it finished. The measurement
and the gate rest on the regressions below only. ``make -C rtl lint test``
passed with ``reset_unknowns = 0``, the logic bench printed 27 cases
passed, ``failures = 0`` and ``trim_fail_reported = 2``, and byte_train on
``tests/cases/tables`` at tt, ss and ff and latencies 24 and 8 printed the
codes, eye widths, margins and errors of the build before, with training 12
cycles longer (section 8). Both trim faults were re-based on the new trim
search and applied to a copy of the tree: the wider window gave
``failures = 5`` and the failure judged by the edges
``trim_fail_reported = 0``.

7 Design changes
================

The changes below were made after the first bench runs, each for the cause
given.

1. Word alignment failed on every lane. Word 0 of each read came from bytes
   of the read before, because the gearbox saw the previous read as
   complete and dropped the first bytes of the new one. A first byte is now
   always stored.
2. At a latency of 24 the lower edges of some trim windows came out one
   code high. Gate training moved the gate position while a read was still
   in the request history, so one read passed the deadline tap twice and
   every later result was matched to the read before it. Gate training now
   waits until every read has passed its deadline tap before it moves the
   gate.
3. quiet was first a rising-edge register that needed the gate closed
   across a whole cycle. At odd gate positions two reads 12 cycles apart
   leave only one and a half closed cycles, so quiet never rose and no
   read after the first was marked. quiet is now a falling-edge register.
4. Deskew failed in the 150 ps case. The search held the strobe at the left
   edge of the lane with the latest centre, which was not the latest left
   edge, so another lane failed with no deskew. The searches now use the
   latest left edge and the latest right edge of the set.
5. The bench first held reg_we high for two edges, and the logic answered
   the doubled read command with two reads one cycle apart, because
   mission reads were not paced. The bench now writes once, and mission
   reads wait for the same 12-cycle spacing as training reads.
6. On the link model (logic bench note) deskew failed at ff on the lane
   that set the latest left edge. That lane passes at its own edge only on
   some patterns, and the search read it there with no deskew. Both
   searches now run EDGE_GUARD (2) fine steps inside the latest edges, which
   leaves the mean of the two codes, and so the centring, nearly unchanged. The
   sequencer bench gave the same cycle counts as before.
7. On the lane bench's tt tables training failed at the strobe eye scan
   (STATUS 0x5082) with lanes skewed by up to 150 ps. The model's eye at the
   sampler input is about 0.88 UI there, so a lane fails over only 100 to
   125 ps a unit interval, and the coarse taps are 84 to 141 ps apart. Lane
   3 (150 ps late) passed at taps 4 and 5, 141 ps apart, on either side of
   its closure, so its run of passing taps spanned two unit intervals, and
   no set of eyes held together. The eye scan now samples the line every
   half coarse step (6 fine steps, 73 ps at tt, 61 ps at ff), up to 64
   samples, and the fine regions are counted in samples. The harness was
   right against the hardware, and only the logic changed.
8. FINE_PER_COARSE did not describe the drawn line. Its binary weights are
   140.7, 259.8, 505.9 and 990.6 ps at tt against a fine step of 12.19 ps,
   so the steps between taps are 140.7 ps (11.5 fine steps) after an even
   tap but only 119.1, 105.4 and 84.3 ps after taps ending in 01, 011 and
   0111. With one count of 12 the positions overlapped by up to 62 ps at
   the step from tap 7 to tap 8, which can reverse the order of two lanes'
   edges and move the centre of a set by up to half that. Each coarse bit
   now has its own weight (FINE_PER_COARSE and COARSE_WEIGHT1 to 3, reset to
   12, 21, 42 and 81). The lane bench's tables give 12, 21, 42, 81 at tt,
   13, 24, 47, 92 at ss and 11, 21, 40, 78 at ff, and training passes at
   every corner with either those or the reset values.
9. Trim placed the trips of one lane at its hold excursion on the
   synthetic ss tables (nominal_ss_synthetic). The receiver slows as its
   overdrive falls, so at the higher codes the eye moves later, by about
   100 ps at code 20 and 270 ps at code 28, and the windows measured at the
   trim tap ended below the first peak. Every trim code is now
   read at the trim tap and one coarse step later, and passes at the upper
   edge if either read passes. The rule of the trips below the tops is
   unchanged.
10. The second read made the lower edges more optimistic, since a code near
    the hold excursion passes on some patterns. On the tt tables lane 3's
    falling window started at code 4 (14 mV, against a 33 mV excursion),
    which put its falling trip at code 16 and left no margin at 1e-12.
    Codes at the lower edge now pass only if both reads pass, and the
    codes below the coarse window are read twice at the trim tap. Lane 3
    then trained to codes 22 and 19 with a margin of 0.571 UI.
11. On the synthetic ff tables the right-edge scan missed the edge of two
    lanes that had failed at the last sample, because the fine read at that
    position passed on its own pattern. The fine regions now reach one
    sample further into each closure on both sides, which costs 12 reads.
12. At half speed on the synthetic ff tables the eye scan missed lane 0's
    second closure, which is narrower than the 96 ps between two samples of
    6 doubled fine steps. The stride is a quarter of FINE_PER_COARSE at half
    speed, and the sample map holds 64 samples.

13. On the lane bench's tables with lanes skewed by 0, 40, -30, 150, 20,
    -60, 90 and 10 ps, four skewed cases of the logic bench failed (tt and
    ss, both latencies): lanes 3 (+150 ps) and 6 (+90 ps) trimmed to trips
    of 16 and 17 (58 to 62 mV) against hold excursions of 35 mV, which left
    no margin at 1e-12. Trim read every lane at the common tap, where a late
    lane sits near the early edge of its eye, and its window tops were set
    by timing near code 20 rather than by the first peak near code 44. Two
    attempts did not land: a check of the window tops after deskew, and
    reads at one and at two coarse steps after the common tap; neither
    raised the late lanes' tops without lowering others', and both were
    undone. Trim now reads every lane at its own centre, with the strobe at
    the latest lane's centre and the others delayed by their deskew
    (section 1.6, the new register DESKEW_PER_FINE, written by the harness
    from the tables: 29, 28 and 29 at tt, ss and ff). Lane 3's tops then
    lay at codes 37 and 38.
14. At ff and a latency of 24, lane 6's run of passing taps joined its next
    eye across a closure narrower than a coarse step, put its centre half a
    unit interval late, and every other lane took deskew 31; training failed
    at the eye scan. Runs are now clipped to the shortest run's length on
    each side of the common tap.
15. lane_150ps_early then put lane 5 39 ps from the others. Its trips fell
    from about 19 to 15 and 17, its receiver answered about 30 ps earlier,
    and it needed more than 31 deskew codes; the left search ended at 30
    because code 31 failed on one pattern, and the mean of 30 and 24 left
    it early. A left code of 30 or 31 is now taken as a bound, and the code
    comes from the right code and the lane's slack (section 1.7). Lane 5
    lands 5 ps from the others.
16. At ss, lane 6's falling window started at code 21 against a 33 mV
    excursion (code 8): the second read, one coarse step (193 ps at ss)
    later, left the narrow eye of the slow corner at low codes, where the
    eye sits early, and failed. Codes up to the scan code are now read
    twice at the lane's centre; the smallest eye of the skewed ss case rose
    from 0.470 to 0.564 UI. Reading the lower codes at the centre only once
    put the tt and ff lower edges below the hold excursions (two cases
    failed), and a second read half a coarse step later narrowed the tt
    windows from the top (margin 0 at tt); both were undone.
17. At ff and a latency of 24, lane 6 (+90 ps, hold excursion 31.8 mV)
    trimmed to 21 and 21 from a window of 11 to 42, 33 mV above its lower
    edge, and the model's false-flip rate at 5 mV rms of noise came out at
    1.1e-12, just above the 1e-12 of the margin. TRIM_MARGIN's reset value
    went from 21 to 22 sixty-fourths (0.33 to 0.34 of the narrower window),
    which puts such a lane one code higher. The trim bench applies the same
    rule with the same value.
18. Yosys synth of the byte logic ran 37 CPU minutes without finishing, and
    paths that walk a whole map in one cycle cannot close 100 MHz at the
    slow corner. Every analysis now folds its results as they arrive and
    decides over a few cycles (section 1.10), in a module of its own. The
    codes are unchanged on every case of both benches and in the comparison
    of section 8, and training takes 40 cycles longer. Synth takes 52 CPU
    seconds.
19. During that work a compile error of Icarus went unseen: the Makefile's
    filter of Icarus's notices hid its exit status, and vvp ran the program
    of the previous build, which printed ``reset_unknowns = 0``. The
    Makefile now removes the program before each compile, so a failed
    compile stops the reset test and the logic bench. Icarus rejected a
    select of a packed array indexed by a loop variable (``map[l][2]`` on
    a packed array), and those arrays are unpacked or read whole.
20. A new logic-bench case found the trim strobe one fine step from its
    rule at ff. The harness wrote FINE_PER_COARSE in the first cycle after
    reset release, while the logic's reset synchroniser still held the
    register block, so the write was lost and every logic-bench and
    byte_train run used the reset value 12 at every corner (13 at ss and
    11 at ff from the tables). Both harnesses now wait two cycles after
    reset release. The ss and ff runs of section 8 changed with it.
21. The stock flow found the gearbox's byte count 16.5 ns too slow at the
    slow corner: the largest slip was found by a chain of seven 4-bit
    compares, each a ripple of half adders in the flow's adder map. The count
    now comes from a test of each lane's slip (any slip, any slip above 8)
    and is registered. The lane maxima and minima of the analyses are
    balanced trees (abidqs_lane_extreme.sv) in place of compare chains.
22. The read FIFO is 8 entries deep, down from 16, and the measurement no
    longer keeps a copy of each lane's first two words, because word
    alignment reads the lane checks' own capture, which no read changes
    while the slips are tried. Both benches pass unchanged, and the
    sky130hd count fell from 33,595 to 31,591 cells.
23. The stock flow found the eye edges' lowest centre 26.7 ns too slow at
    the slow corner: a tree of 9-bit compares over the lanes, each mapped
    as a ripple of half adders, 170 cells deep. The position-to-code
    converter, with 15 subtractions, a priority chain and a 16-way select
    in one cycle, was among the long paths. The centres are now folded one
    lane a cycle between reads, and the converter and the lane maxima
    compare as plain logic, so synthesis maps no carry chain there. After
    a generic Yosys map to two-input gates (ltp), the longest path fell
    from 35 to 29 gates in the eye edges and from 52 to 27 in the position
    scale. The codes and training cycles of both benches are unchanged.
24. After clock tree synthesis in the stock flow, at the slow corner,
    four groups of paths failed: the sequencer's step decode to the lane
    checks' error counts (-17.95 ns), through five repeaters across the die
    and a ripple of six full adders; the FIFO rows to the gearbox slots
    (-8.29 ns against the 10 ns storage bound); the reset release to the
    gate's falling-edge quiet register (-4.83 ns recovery, half a cycle for
    a tree of about 4,000 flops); and the FIFO write pointer's row decode
    to the row flops (-2.24 ns in one wclk period). The check mode is now
    registered in every lane check and in the measurement, the word
    popcounts are registered before they are added, the falling-edge
    registers have their own release (section 1.3), the rows are enabled
    by a one-hot pointer (section 1.1), and each expected PRBS7 bit is one
    balanced XOR instead of a chain of 16 generator steps. In a trial
    synthesis at the slow corner the gearbox's slot loads then led, from
    the synchronised write pointer through the Gray decode and the level
    subtraction, and the FIFO now flags one and two entries by Gray
    pointer compares (section 1.1). The codes and training cycles of
    byte_train are unchanged. The trial synthesis (Yosys and ABC on the
    ss_n40C_1v60 Liberty, buffered, no wires, 5% derate) still showed
    -2.29 ns on the lane checks' popcount path and -1.14 ns on the
    gearbox's slot path, against -5.28 and -0.48 ns before these
    changes. The gearbox's own figure moves by about 1.5 ns between
    synthesis runs.
25. The first one-hot row pointer reset to row 0 set and failed eight of
    nine byte bench cases in gate training. In the bench rst_n starts low,
    so the write-side reset sees no edge while wclk is stopped, and
    Verilator starts the pointer at zero, which enables no row. The pointer
    now stores row 0's bit inverted, so zero is its reset state.
26. A trial synthesis at the slow corner (Yosys and ABC on the
    ss_n40C_1v60 Liberty, buffered, no wires, ideal clocks, 5% derate)
    found the coarse scan's lane centre at -5.43 ns, the sequencer's late
    trim position at -4.39 ns and its trim position at -1.59 ns. The
    centre clamped a lane's run ends against the common tap and read two
    tap positions in one cycle, and the trim positions waited on the
    scan's lane count, its common run and a 16-way tap select. The run
    ends and the lane widths are now registered a cycle before the centre
    and the shortest run, the trim position is taken in phase 3 from the
    flag and tap that phase 2 registered, and the late position in phase
    4 from the trim position. The deskew product is formed from two
    registered partial products, and the deskew ratio and the trim margin
    are registered ahead of their multipliers. The eye scan's spread
    check, which the sequencer's step, timer and strobe position reached
    from the eye edges' round registers, is registered in a phase 13 of
    its own. Training is 6 cycles longer (4 in each coarse scan, 2 in the
    sequencer), with no read added: byte_train on tests/cases/tables gave
    3,571, 3,573, 3,583, 3,585, 3,631 and 3,705 cycles (tt, ss, ff at
    latencies 24 and 8) with every code as before, and the logic bench
    3,285 and 3,283 cycles with every case as before. The same trial
    synthesis then showed no failing path to the lane centre, either trim
    position, the deskew product or the sequencer's step state. Below
    +2.0 ns in these files it still showed the eye scan's fine UI
    (-1.26 ns, a multiply from the UI estimate), the region span and start
    (-0.64 and -0.18 ns, multiplies by the stride), the deskew search's
    slack (-0.64 ns) and the shortest run (-0.16 ns). Figures move by
    about 1 ns between synthesis runs.
27. A no-wire timing run at the slow corner (Yosys and ABC on the
    ss_n40C_1v60 Liberty, buffered, ideal clocks, 5% derate) put the set
    choice, the eye scan, the eye edges and the position scale between
    -3.45 and -0.85 ns. Their compares still mapped as ripples of about
    0.9 ns a bit, and the largest and smallest centre of a set, the extent
    of its starts, the unit interval and each step of the eye-edge round
    put a select, an addition and up to three compares in one cycle. The
    compares are now written as trees, the extremes over the lanes compare
    every pair of lanes at once and select one-hot, and the set choice
    registers the nearest centres, the midpoints, the score and the chosen
    starts in stages of their own. The eye edges register the lane in hand
    and its centre before the compare, the eye scan stores the distance of
    the first two starts as the second is written, the ends of the chosen
    eyes are found from registered centres and starts, and the position
    scale subtracts only the low four bits of the rest. The codes of
    byte_train at tt, ss and ff and latencies of 24 and 8 are unchanged,
    and training takes 3 cycles more at full speed and 6 at half speed.
    In the same run every register of these modules then showed at least
    +2.0 ns except three. The position scale's fine code (-1.15 ns) and
    coarse code (-0.03 ns) wait for the sequencer's converter position,
    which arrives about 4 ns into the cycle, and the eye edges' lowest
    centre showed +1.47 ns. These figures move by about 1 ns between
    synthesis runs. The flow with wires was not run.
28. A no-wire run at the slow corner (Yosys and ABC on the ss_n40C_1v60
    Liberty, repair_design, ideal clocks, 5% derate, clk and wclk paths
    cut) showed the lane checks' miss count at -2.38 ns. Word 1 went
    through the seed and then through the generator step, and the
    checked-bit mask and the popcount followed in the same cycle. Word 1's
    expected bits are now XOR sets of word bits found at elaboration, the
    miss popcount is registered as two 8-bit halves, and the checked-bit
    select is applied after the popcounts. The index of the next word is
    decoded into registers of each lane from the lane's own word count,
    which equals word_index whenever a word is valid, and one of them
    masks the first transition of a read. With the first changes in place
    the same run showed the gearbox slot loads at -0.95 ns and the FIFO's
    read pointer at -0.27 ns. The slot selects are now formed from registers, the head
    and next bytes load into free slots whether or not they are taken, and
    the start of a read picks the restart slots in a last 2:1 mux. The read
    pointers one, two and three ahead are formed from registers and pop
    only selects among them. The measurement deadline is registered from
    one tap earlier in the request line. The gearbox's fill and byte counts
    are formed for each take from registers, and take selects among them.
    No read or wait was added, and
    the codes and training cycles of byte_train at tt, ss and ff and
    latencies of 24 and 8 are unchanged, as are the logic bench results.
    In the last run the worst flops of these files were the gearbox's byte
    count (+1.73 ns), the lane checks' transition count (+1.81 ns), the
    gearbox's fill count (+2.02 ns) and the FIFO's read pointers
    (+2.12 ns). Every other endpoint in them was above +2.3 ns. Figures
    move by about 1 ns between synthesis runs. The FIFO storage reached
    the gearbox in 6.20 ns, against the 10 ns bound.

29. The logic mapped to 23,284 sky130hd cells against the plan's 15,000
    (count of section 6.6, at fec700b), and most of it was eight copies of each
    analysis's arithmetic with multiplexers to reach each lane's state. The
    trim search, deskew search, word alignment, coarse scan and eye scan
    now take the lanes one a cycle between reads through one datapath, on
    rotating registers, the set choice decides its nearest eyes by
    carry-save compares and finds its extremes a bit at a time, and the
    eye edges bring their zones and centres up to date one lane a cycle
    (section 1.10). The read path keeps its bytes in a ring indexed by
    their FIFO address, and one lane check serves the eight lanes with one
    word count and index decode (section 1.1). Each new block was compared
    with the block it replaced, cycle by cycle at the points where the
    sequencer reads it, on random stimulus in testbenches kept outside the
    repository, with no mismatch. The codes of byte_train and of the logic
    bench are unchanged. Training is 12 cycles longer: 8 for the eye
    scan's round after its last sample and 4 for the position scale's
    three-cycle conversion (entry 30).
30. The netlist of the position scale did not match its RTL. Simulated
    after Yosys (read_slang, synth), the tap table tied some taps to other
    entries or to zero (taps 0, 0, 21, 0, 42, 42, 63, 0, 81, ... against
    0, 12, 21, 33, 42, 54, 63, 75, 81, ... for weights 12, 21, 42 and 81),
    so a chip from the flow would have placed the strobe at wrong codes
    while every RTL bench passed. The function that found a tap's top bit
    bit-selected an int inside the loop that built the table, and the
    front end elaborated it wrongly. The scale now keeps no table and has
    no such construct: it registers the position, takes the upper and then
    the lower pair of coarse bits by parallel compares against the weights
    and their registered sums, and gives the codes three cycles after the
    position (section 1.10). Its netlist, mapped to sky130hd and simulated
    with the kit's cell models, matched the RTL over 1,500 weight settings
    (1,051,499 cycles), and so did the coarse scan's over 240 scans. The
    sequencer reads the trim codes two cycles later in the coarse step and
    the final strobe codes two cycles later in the deskew step.
31. The stock flow on dfce0e8 (18,238 cells in the count of section 6.6,
    before the sequencer's cut) at 55% utilisation failed setup at the
    slow corner by 2.62 ns after the clock tree and its repair, with 1,072
    violating endpoints; the worst ended at the lane checks' miss count,
    whose path started at one shared index register with a fan-out of 56
    and ran the scan seed eight steps back before the popcount. A scan's
    seed is now taken from word 1 directly, so the steps back are off that
    path (section 1.4), and the no-wire run gives it +0.57 ns. The sequencer's region span, search span and fine UI, which the
    no-wire run put at -1.29, -1.07 and -0.16 ns, now come from one
    multiplier with a registered factor (section 1.10). On the result
    (163df4e) the flow still left -2.78 ns after the clock tree, on the
    same miss count reached from the measurement's marker flag, because
    the flow maps its popcount to chains of full-adder cells (section
    9.3), which the no-wire run does not.

8 Bench on the link model
=========================

The logic bench (``make -C rtl logic``, logic bench note) runs the byte
logic against eight lanes of the link model with the strobe gate, dqs_div
and the memory's read latency in time. All 27 of its cases pass, and it
trains in 3,298 cycles at a latency of 24 and in 80.08 us at half speed on
the synthetic half-speed tables. On the tables that the lane bench made
from the schematics at each corner (tests/cases/tables), byte_train trains
with lanes skewed by 0, 40, -30, 150, 20, -60, 90 and 10 ps.

The logic before the fold (commit cfad132 of rtl/, built in a folder of
its own with the same harness, including design change 20) and the present
logic gave the figures below. Every run printed train_done = 1,
latency_found equal to L, code_violations = 0, errors 0 on every lane and
ui_slip 2, equal to ui_slip_from_delay.

========== ======= ====== ======== ========= ============================================
Corner, L  Logic   us     crs, fin margin_ui Lanes 0 to 7 (tr/tf/dsk/slip)
========== ======= ====== ======== ========= ============================================
tt, 24     before  35.25  6, 10    0.399     15/19/24/6 16/20/17/6 15/17/31/6 17/18/1/6
                                             14/17/22/6 16/18/31/6 19/20/6/6 16/17/22/6
tt, 24     present 35.86  6, 10    0.399     the same
tt, 8      before  35.27  6, 10    0.398     15/19/24/6 16/20/17/6 15/17/31/6 17/18/1/6
                                             14/17/22/6 16/18/31/6 19/20/7/6 16/19/20/6
tt, 8      present 35.88  6, 10    0.398     the same
ss, 24     before  35.37  3, 5     0.287     17/15/18/6 14/16/13/6 12/16/25/6 13/16/4/6
                                             18/17/14/6 13/16/26/6 14/16/7/6 17/15/17/6
ss, 24     present 35.98  3, 5     0.287     the same
ss, 8      before  35.39  3, 5     0.287     16/15/19/6 12/18/11/6 12/16/25/6 13/16/4/6
                                             18/17/14/6 13/16/26/6 14/16/7/6 17/15/17/6
ss, 8      present 36.00  3, 5     0.287     the same
ff, 24     before  35.85  10, 5    0.497     19/20/26/6 20/19/21/6 21/19/31/6 20/20/4/6
                                             21/19/23/6 22/19/31/6 24/20/6/6 20/19/24/6
ff, 24     present 36.46  10, 5    0.497     the same
ff, 8      before  36.59  10, 7    0.510     20/20/28/6 19/19/25/6 18/18/31/6 20/21/3/6
                                             21/19/25/6 20/19/31/6 23/20/12/6 20/19/27/6
ff, 8      present 37.20  10, 7    0.510     the same
========== ======= ====== ======== ========= ============================================

The codes are identical in every run. Every training is 61 cycles (0.61
us) longer than before the fold, and none adds a read: 40 from the fold,
9 from the retiming of design changes 26 and 27, and 12 from the
lane-serial analyses and the three-cycle position scale (design changes 29
and 30). The longest, 37.20 us at ff and a latency of 8, leaves 2.8 us to
the 40 us of the specification. At ff the two latencies train to different codes with
either logic, which was not looked into further. The model's figures at
these codes are in the logic bench note (section 4.2).

9 Flow
======

The byte logic is taken from RTL to a routed block by the stock
OpenROAD-flow-scripts flow of the kit on sky130hd. ``flow/run.sh`` reads
the source list of ``rtl/Makefile``, so a changed set of files goes through
unchanged, and runs the flow's own Makefile with ``flow/config.mk`` in a
fresh ``build/flow``. The flow bench (``bench/flow.py``) runs that script
once and then times the routed database with ``flow/report.tcl`` at the
slow and at the fast corner, each in its own OpenSTA session with that
corner's Liberty alone, the extracted parasitics of the flow (6_final.spef)
and the committed SDC. The flow's ``make lvs`` fails on the platform's
deck, so the script does not call it.

9.1 Settings
------------

The settings that differ from the platform's defaults are listed below.

======================== ===================== ==============================================
Setting                  Value                 Reason
======================== ===================== ==============================================
SYNTH_HDL_FRONTEND       slang                 the sources are SystemVerilog
SYNTH_ARGS               -noabc                known to keep adders off slow ripple chains
CORNERS                  slow fast             timing is repaired at both corners
SLOW_LIB_FILES           ss_n40C_1v60          the slowest ss view that covers 1.71 V
FAST_LIB_FILES           ff_n40C_1v95          the fastest ff view, for hold
CORE_UTILIZATION         40                    room for hold buffers and routing
GPL_TIMING_DRIVEN        0                     timing drive took 14 of the first 25 CPU
                                               minutes, and timing is repaired after the tree
TNS_END_PERCENT          10                    the worst path is always repaired, the others
                                               only up to a tenth, for run time
HOLD_SLACK_MARGIN        0.1                   100 ps over the fast corner, so that routing
                                               does not eat the hold repair
SKIP_CTS_REPAIR_TIMING   1                     repair runs in post_cts.tcl instead, after the
                                               SDC is read again with the tree built
POST_CTS_TCL             flow/post_cts.tcl     propagated clocks and the derate as written
                                               before the repair
NUM_CORES                2                     the bench's budget
OR_SEED                  1                     fixed seed of the detailed router
======================== ===================== ==============================================

The SDC reaches the flow twice: as SDC_FILE for synthesis and under the
name ABIDQS_SDC for ``post_cts.tcl``, because the flow no longer carries
SDC_FILE at that stage.

Both slow views run at 1.60 V, below the specification's 1.71 V. Of the
two, ss_n40C_1v60 is the slower one, because sky130hd shows temperature
inversion at that voltage (section 9.3). ff_n40C_1v95 is the fastest ff
view, above 1.89 V and below 0 C.

9.2 Constraints
---------------

``flow/abidqs_byte.sdc`` holds the constraints below. The host inputs are
reg_addr, reg_wdata and reg_we, the host outputs reg_rdata, rd_data,
rd_valid, train_done, train_fail and read_req, the gate outputs gate_en,
rx_rst and div_rst, and the code outputs tr, tf, dsk, crs, fin, half and
en. Every exception fails the flow if its pins match nothing, because
OpenSTA would drop it without a message.

==================== ================================================ ==========================================
Constraint           Value                                            Reason
==================== ================================================ ==========================================
clk                  10 ns                                            100 MHz, which covers 50 MHz at half speed
wclk                 5 ns                                             200 MHz word clock from dqs_div
Clock groups         none                                             OpenSTA drops a path-delay bound between
                                                                      asynchronous groups without a message
Derate               0.95 early and 1.05 late, on cells and nets      the specification's 5%
q                    input delay on wclk, 0.527 ns max, 0.228 ns min  clock-to-output of dq_deser, launched on
                                                                      the rising edge and written on the falling
                                                                      edge, 2.5 ns later
Host inputs          input delay on clk, 2.0 ns max, 0 min            host logic on clk outside the block
Host outputs         output delay on clk, 2.0 ns max, 0 min           host logic and the memory on clk
Gate outputs         output delay on clk, 2.5 ns max, 0 min           a falling-edge register keeps half of its
                                                                      5 ns grid step to the strobe gate
Code outputs         output delay on clk, 5.0 ns max, 0 min           codes change in the static gap, at least
                                                                      15 ns before the next strobe edge, and
                                                                      leave the analog blocks 10 ns to settle
Gray write pointer   set_max_delay -ignore_clock_latency 5.0 from     one wclk period to the first stage of the
                     every wclk register to the synchroniser's D      two-flop synchroniser
FIFO storage         set_max_delay -ignore_clock_latency 10.0 from    rows are read only after their pointer has
                     the storage flops' clock pins to every clk       crossed
                     register's data pin
rst_n                input delay 0 on clk, set_max_delay              asynchronous, reaches only the reset
                     -ignore_clock_latency 5.0 from the port          synchroniser and the wclk side, which is
                                                                      stopped whenever rst_n changes
quiet                set_max_delay -ignore_clock_latency 5.0 from     both of its edges fall while wclk is
                     clk registers to the wclk side's asynchronous    stopped
                     pins
==================== ================================================ ==========================================

The four bounds carry set_false_path -hold on the same pins, at pin level,
and no path is cut at clock level. The Gray pointer's bound starts at every wclk register, because synthesis
merges the top Gray bit with the top bit of the binary count. The q delays
come from ``bench/sim dq_deser.sp ss`` and ``ff`` on the schematic of this
tree: q settles 527 ps after the wclk rise at ss, and its earliest edge at
ff comes 2,685 ps after a wclk fall, which is 228 ps after the next rise
with the 2,457 ps low phase of that run.

9.3 Results
-----------

The flow was last run on rtl/ at 6ddbc00 (branch flow at 80723b6) with
``python3 bench/flow.py``. Synthesis gave 23,772 cells in 114 CPU
seconds. The figures below were read by ``flow/report.tcl`` from the
database after the clock tree and its repair (4_cts.odb), with parasitics
estimated from placement instead of the extracted ones, one corner's
Liberty at a time and the committed SDC. The run was stopped there, after
22.9 CPU minutes, so no routed database exists for this commit. The
earlier run on b7f7c4c (33,865 cells after synthesis) gave -9.753 ns of
setup slack at the slow corner at the same stage, and was stopped in
global routing (problem 6).

======================= ============ ==========================================
Figure                  Value        Limit
======================= ============ ==========================================
setup_slack_slow_ns     -6.214       0 or more
hold_slack_slow_ns      0.239        0 or more
setup_slack_fast_ns     0.951        0 or more
hold_slack_fast_ns      0.114        0 or more
unconstrained_endpoints 0            0
cells                   27,231       15,000 (before fill and taps)
flip_flops              4,374
area_um2                302,883
utilisation             0.47
CPU minutes             22.9         20 (to the end of the clock tree stage)
route_violations        not routed   0
======================= ============ ==========================================

The worst setup path of each group at the slow corner is listed below.
Each is a matter of the RTL, and none was closed by the flow's repair.

=================== ============================================ ============ ========
Group               Path                                         Bound        Slack
=================== ============================================ ============ ========
clk                 sequencer.coarse_scan.lanes_seen[0] to       10 ns        -6.21 ns
                    sequencer.trim_position_late[6]
FIFO storage        read_fifo.memory[64] to gearbox.slot[35]     10.0 ns      -3.79 ns
wclk                read_fifo.row_state[7] to                    5 ns         -0.55 ns
                    read_fifo.memory[50]
=================== ============================================ ============ ========

The reset recovery, which failed by 4.83 ns on b7f7c4c, met with 2.80 ns
once the falling-edge registers got their own reset release. On b7f7c4c
the other crossings met their bounds at both corners: the Gray pointer
with 3.84 ns of slack at the slow corner, rst_n into the wclk side with
2.00 ns, quiet into the first-byte flag with 3.99 ns, and q into the FIFO
with 2.28 ns of setup and 0.66 ns of hold slack.

On the database of b7f7c4c the slow corner gave a setup slack of -9.753 ns with
ss_n40C_1v60 against -7.281 ns with ss_100C_1v60, which is the temperature
inversion that chose the slow view, and a hold slack of 0.100 ns with
ff_n40C_1v95 against 0.130 ns with ff_100C_1v95.

A later run on rtl/ at d480a37 (after the slow-corner retiming of entries
26 to 28, one commit before the gearbox change of entry 28's last step),
again with ``python3 bench/flow.py`` on a host shared with a CI run, went
further. Synthesis gave 25,281 cells in 141 CPU seconds, the block had
336,051 um2 of cell area at 47% utilisation after the clock tree, and the
repair logs gave the worst slow-corner setup slack as -1.905 ns after the
clock tree and -2.229 ns after global routing, with 864 and 875 violating
endpoints, because the repair is bounded to a tenth of them. Global routing
took 37.4 CPU minutes and the stages before it 14.3. Detailed routing had
used about 92 CPU minutes and reported 14,443 violations at 70% of its first
iteration when the run was stopped, so this commit has no routed database
and bench/flow.py printed no figure. The flow is therefore far outside its
20 CPU minutes at this cell count, and it is not a bench of CI.

Two runs were made on the lane-serial logic's way down, each with
``flow/run.sh`` and variables given on the make command line, on a host
shared with other jobs. On fec700b (23,284 cells in the count of section
6.6) with the committed settings and SKIP_INCREMENTAL_REPAIR=1, the stages
to detailed placement took 10.6 CPU minutes and the clock tree with its
repair 10.8. The repair left -2.41 ns of setup slack at the slow corner
with 1,239 violating endpoints. Global routing took 31.8 CPU minutes, of
which 26.0 were the pin access that the flow runs before it (38,761
instances, 9,516 of them taps), with no overflow. Detailed routing runs
its own pin access again, and it was stopped after 86 CPU minutes at 80%
of its first iteration with 12,350 violations.

On dfce0e8 (18,238 cells) with CORE_UTILIZATION=55, PLACE_DENSITY=0.70 and
SKIP_INCREMENTAL_REPAIR=1, the stages to detailed placement took 8.3 CPU
minutes with 5,451 taps, and the clock tree with its repair 8.2. The
repair left -2.62 ns at the slow corner with 1,072 violating endpoints
(design change 31). The run was stopped in global routing's pin access,
after 15.5 CPU minutes, before it had finished.

On 163df4e (the lane-serial logic; 16,358 cells in the flow's own
synthesis) with the same three variables, the stages to detailed placement
took 8.3 CPU minutes with 5,038 taps and the clock tree with its repair
6.4. The repair left -2.78 ns of setup slack at the slow corner with 855
violating endpoints, although the no-wire run of section 6.6 shows none.
The worst path ran from the measurement's marker flag through the lane
checks' miss count, and most of its delay was five full-adder cells of
about 1.4 ns each: the flow's synthesis maps adders and popcounts to the
kit's full and half adders, which the no-wire run's mapping does not. The
run was stopped after the clock tree. No run of this tree has been routed,
so the five flow rows stay open.
Pin access alone, run twice, costs more than the 20 CPU minutes of the
whole flow at these instance counts.

9.4 Problems met
----------------

1. The port patterns tr* and tf* of the first SDC also matched train_done
   and train_fail (50 ports instead of 48), which would have given those
   outputs the code budget. Every bus is now named as NAME[*].
2. A bound on the Gray pointer written from the write_gray flops by name
   missed the top bit: synthesis merged write_gray[4] with write_binary[4],
   so meta[4] was left to the plain clock relation between wclk and clk.
   The bound now starts at every wclk register and ends at the
   synchroniser's D pins, so the merge cannot drop a bit.
3. rst_n, first written as a host input on clk with a minimum delay of 0,
   failed its removal check at the reset synchroniser by 0.68 ns at the
   slow corner before placement. rst_n is asynchronous and reaches only
   the synchroniser and the stopped wclk side, so it is now bounded by
   set_max_delay -ignore_clock_latency with no hold check, like the other
   crossings.
4. On a trial copy of rtl/ with a stub sequencer (11,605 cells after
   synthesis), the post-CTS repair ran for over 6 minutes without moving
   the worst slack of -20 ns. The path was the gearbox's eight-lane slip
   maximum, whose seven chained 4-bit compares the flow's adder map turns
   into ripple chains of about 3 ns each at the slow corner (26 ns in one
   cycle, 7.9 ns without the adder map, at 13,541 cells instead of
   11,605). The path was passed to the RTL. TNS_END_PERCENT went to 10, so
   that a block far from closure does not spend its CPU budget on repair
   moves, while the worst path is still repaired.
5. The first run of the folded logic (rtl/ at 693fc8e) gave 35,777 cells
   after synthesis and took 25 CPU minutes to the end of placement, 14 of
   them in timing-driven global placement. After the clock tree the worst
   setup slack at the slow corner was -26.7 ns (eye_edges, from
   centre_twice to centre_lowest, a chain of 170 cells of ripple compares),
   and the run was stopped in its repair for the next RTL commit. Global
   placement now runs without timing drive.
6. The run on b7f7c4c was stopped by a SIGTERM from outside the flow at
   03:10, in the metrics report of global routing, after pin access (13.5
   minutes) and the post-route repair (10 minutes) had finished. The
   signal did not come from the flow or its scripts, which hold no
   time-out. The figures of that run were therefore taken from the
   database after the clock tree. Pin access alone shows that the block,
   at more than twice the budget of cells, cannot route within the
   flow's 20 CPU minutes.
