# abidqs

abidqs is the read-path receiver of a stacked-DRAM chiplet interface on a
SKY130 base die. It takes one byte of eight DQ lanes and a differential strobe
at 1.6 Gb/s per pin from the pads to a 16-bit word, with a 0.8 Gb/s half-speed
mode and an idle state. Each DQ receiver compares the pad with an RC-delayed
copy of itself through a continuous-time comparator whose rising and falling
trip points are trimmed by separate codes, so it rebuilds every transition and
holds through runs of equal bits without a reference voltage.

This tree holds the first lane: one DQ path and the strobe path, every block a
transistor circuit at schematic level, carrying PRBS7 through the pads and a
coupled interposer channel in ngspice.

## Block diagram

```
 memory driver      interposer trace (32 RLGC segments)        base die
 40 ohm, 80 ps
 PRBS7 victim  ----== trace3: victim between ==---- dq_pad -- dq_rx ---- dq_deskew --+
 PRBS7 two     ----== two switching         ==---- dq_pad    RC delay    32 steps    |
 neighbours          neighbours                               + trimmed              d
                                                              comparator             |
 DQS_t / DQS_c ----== trace1 x 2 ===========---- dq_pad x 2                     dq_sampler
                                                  |                              qe | qo
                                               dqs_rx -- dqs_gate -- dqs_delay --+  |
                                                             ^       8 coarse x  |  dq_deser -- q0..q7
                                                          gate_en    16 fine     |   1:8        (8 bits
                                                                                 +-- dqs_div -- wclk  at 200 MHz)
```

The byte logic (1:2 gearbox to 16 bits, training sequencer, PRBS7 checkers,
registers) and the link model are not built yet. Until they are, the lane bench
chooses every code from its own block measurements at the corner, as the lane
bench section below describes.

## Results

The table below is taken from the clean-clone CI run of this tree on an
8-core machine (`.ci/run`, about 66 minutes, of which signoff's spec check took
3,854 s, over the 30-minute aim). Every figure is from the schematic view; the lane ran 16 words of
PRBS7 (256 burst bits) once at each corner, which proves no error rate.

| Figure | tt | ss | ff | Limit | Bench |
| --- | --- | --- | --- | --- | --- |
| Bit errors in the lane, bits compared | 0 of 263 | 0 of 263 | 0 of 263 | 0, at least 254 | lane (see below) |
| Words delivered per burst (16-bit burst x 16 and the preamble word) | 33 | 33 | 33 | 33 | lane |
| Eye width at the sampler data input (UI) | 0.763 | 0.663 | 0.780 | 0.55 at ss | lane |
| Energy per bit, DQ plus one eighth of the strobe path (pJ/bit) | 1.86 | 1.78 | 2.10 | 7 at tt | lane |
| Trip codes chosen, rising / falling | 21 / 26 | 18 / 24 | 24 / 27 | | lane |
| Smallest first peak of the difference, rising / falling (mV) | 166 / 171 | 172 / 179 | 154 / 158 | | lane |
| Largest excursion while holding, toward rising / falling trip (mV) | 6.9 / 33.1 | 6.7 / 31.5 | 9.1 / 30.7 | | lane |
| Strobe path span from the driver, coarse and fine (ps) | 1314 | 1729 | 1033 | 1000 at ff | lane |
| Deskew range over 32 codes (ps) | 208 | 257 | 175.0 | 150 at ff | deskew, lane |
| Largest deskew step (ps, stretch) | not run | 8.56 | 5.78 | 10 at ss | deskew |
| Bit slip chosen / strobe coarse, fine / deskew code | 1 / 2, 3 / 0 | 1 / 0, 14 / 6 | 1 / 3, 14 / 4 | | lane |

The CI run itself printed 128 errors at every corner, because the bench
turned the bit slip into an alignment with the wrong sign (doc/notes/lane.rst,
problem 5). The error counts above come from word_check on the waveforms of
that same run at the corrected alignment, with no search; the bench now
computes that alignment itself, and the next CI run prints it. The deskew
figures at tt come from the lane bench's own deskew table; the signoff rows
use the deskew bench at ff and ss.

In signoff, lane_prbs_typical, lane_bits_typical, lane_prbs, lane_bits,
eye_width (on the schematic), energy and deskew_range are expected met with
these figures; every other row of the specification stands in
signoff/pending with its reason.

## Commands

The project needs ngspice 45, g++ with C++17, GNU make, Python 3 and the
SKY130 kit under `$PDK_ROOT`, and the sign-off tool `signoff`, which judges
every figure. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off.
While rows are open the run ends in `SIGNOFF OPEN`, and signoff/pending lists
each open row with its reason and, where measured, its figure.

| Command | What it does |
| --- | --- |
| `make lane` | runs the lane bench at tt (`CORNER=ss` or `ff` for the others) |
| `make test` | builds everything, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending (this is what CI runs) |
| `make check` | the unit tests alone |
| `bench/sim DECK CORNER` | runs one block deck by hand at one corner |

## Lane bench

`make lane` runs the signoff bench `lane` (bench/lane.py) at one corner. It
measures the blocks at that corner, chooses the codes from them, and runs the
whole transistor lane. The codes are the bench's own: until the byte logic and
the link model exist, nothing trains the lane.

1. The trip tables of dq_rx: all 64 codes of each side, from a DC sweep with
   the delayed node held by the bench.
2. The difference signal on a training frame of 128 bits (victim seed 0x5A,
   neighbours 0x13 and 0x6C): the smallest first peak of each side and the
   largest excursion toward each trip while the line holds.
3. The trip codes: the passing window of each side runs from the lowest code
   above the hold excursion to the highest code below the first peak, and
   the code is placed a third of the window above its lower edge.
4. The DQ path to the sampler input with those codes, and its eye centre.
5. The deskew table (32 codes) and the strobe path from the memory driver to
   clk at the eight coarse taps and at the top fine code.
6. The strobe code, the deskew code and the bit slip: the smallest slip whose
   eye centre the strobe path reaches, then the closest codes.
7. The lane: a read frame with a static preamble of 12 strobe cycles, a
   toggling preamble of 4, 16 words of PRBS7 (256 bits) on seeds the code
   choice never saw (0x7F, 0x29, 0x44), a toggling postamble of 4 and a static
   postamble of 12, after which the drivers are released. The gate opens 6
   strobe cycles before the first toggle and closes 6 after the last. The
   bits are compared at the one alignment that step 6 fixed, the eye is
   measured at the sampler input, and energy is taken from the two supplies
   over the burst (the strobe supply weighted by one eighth).

The measurement programs in tools/ (PRBS7 frame, word check, eye width,
energy, difference window) are C++17 with their own tests (`make check`).
doc/notes/ holds a note for each block and for the lane bench, with the
problems met on the way.

## Tree

| Folder | Contents |
| --- | --- |
| spice/ | one subcircuit a block, and the lane top dq_lane.spice |
| channel/ | the interposer trace model |
| bench/ | ngspice decks and the lane bench script |
| tools/ | C++17 stimulus and measurement programs with their tests |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | channel test and the test inputs of the tools |
