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
chooses every code from its own block measurements at the corner, as section 3
describes.

## Results

The table below is filled from the CI run.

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
