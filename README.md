# abidqs

abidqs is the read-path receiver of a stacked-DRAM chiplet interface on a
SKY130 base die. It takes one byte of eight DQ lanes and a differential strobe
at 1.6 Gb/s per pin from the pads to a 16-bit word, with a 0.8 Gb/s half-speed
mode and an idle state. Each DQ receiver compares the pad with an RC-delayed
copy of itself through a continuous-time comparator whose rising and falling
trip points are trimmed by separate codes, so it rebuilds every transition and
holds through runs of equal bits without a reference voltage.

The tree holds one DQ path and the strobe path as transistor schematics, the
byte logic in SystemVerilog, and a bit-by-bit link model in C++17 that closes
the Verilated logic around eight lanes. Every bench measures the blocks at its
corner, writes the model's tables from those runs, trains a byte on the model,
and runs the transistor lane with the codes that the logic found.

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
                                                            ^        16 coarse x |  dq_deser -- q0..q7 --+
                                                         gate_en     16 fine     |   1:8                 |
                                                            |                    +-- dqs_div -- wclk ----+
                                                            |                                            v
                                                            +--- codes, gate, en, half ---- abidqs_byte (rtl/)
                                                                                             1:2 gearbox, FIFO,
                                                                                             training, PRBS7,
                                                                                             registers
```

## Results

The table below is taken from signoff runs of this tree on the schematic
view (see "Runs" below for the run and its CPU time). The transistor lane
carried 16 words of PRBS7 (256 burst bits plus the preamble word) once at
each corner, which proves no error rate. Model figures are estimates from
the link model with 10 ps rms jitter and 5 mV rms noise.

| Figure | tt | ss | ff | Limit | Bench, view |
| --- | --- | --- | --- | --- | --- |
| Bit errors in the lane, bits compared | 0 of 262 | 0 of 262 | 0 of 263 | 0, at least 254 | lane, schematic |
| Eye width at the sampler input (UI) | 0.768 | 0.578 | 0.829 | 0.55 at ss (extracted receiver) | lane, schematic |
| Model against transistors, eye width (%) | 4.2 | 13.1 | 2.2 | 20 | lane, model and schematic |
| Energy per bit, DQ plus one eighth of the strobe path (pJ/bit) | 1.77 | 1.64 | 1.96 | 7 at tt | lane, schematic |
| Sampling offset of clk / clkb from the eye centre (ps) | -0.4 / -0.1 | -22.8 / -28.2 | +2.4 / +5.8 | | lane, schematic |
| Byte training from reset at a latency of 24 (us) | 33.8 | 34.2 | 35.1 | 40 | model (lane run) |
| Codes of lane 0: trips / deskew / coarse, fine / bit slip | 18, 20 / 19 / 6, 10 / 2 | 20, 23 / 6 / 3, 4 / 2 | 19, 19 / 25 / 4, 3 / 1 | | model |
| Timing margin at 1e-12, smallest lane (UI, stretch) | 0 | 0 | 0.53 | 0.2 | model estimate |
| Bit errors at 200 mV, bits compared | | 0 of 262 | | 0 at ss | rx200, schematic |
| First bit after idle exit (ns), errors in the first burst | 71.3, 0 of 38 | | | 100, 0 | idle, schematic |
| Residual offset after trim, worst of 17 mismatch samples (mV) | 5.8 | | | 12 | trim, schematic |
| Deskew range (ps) / largest step (ps) | 207.7 / | 256.8 / 8.5 | 175.8 / | 150 at ff / 10 at ss | deskew, schematic |
| Strobe delay span, full rate / half speed (ps) | 2077 / 4042 | 2786 / 5468 | 1671 / 3298 | 1460 / 2800 at ff | dqs_delay deck |
| Logic bench failures, trim failures reported, reset unknowns | 4, 2, 0 | | | 0, at least 1, 0 | logic |

The lane, rx200 and idle figures come from `signoff sim` runs of the final
tree, one bench and corner at a time. What is not met or not built is listed
below and in signoff/pending.

## Commands

The project needs ngspice 45, g++ with C++17, GNU make, Python 3, Verilator,
Icarus Verilog and the SKY130 kit under `$PDK_ROOT`, and the sign-off tool
`signoff`, which judges every figure. Only the last line `SIGNOFF PASS` of
`signoff run` is a sign-off. While rows are open the run ends in
`SIGNOFF OPEN`, and signoff/pending lists each open row with its reason.

| Command | What it does |
| --- | --- |
| `make lane` | runs the lane bench at tt (`CORNER=ss` or `ff` for the others) |
| `make test` | builds everything, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending (this is what CI runs) |
| `make check` | the unit tests alone: measurement programs, link model, byte logic lint, sequencer and reset tests, trim rule, channel |
| `make crossed` | each block's own deck at the crossings of the ranges, outside CI |
| `bench/sim DECK CORNER` | runs one block deck by hand at one corner |

## Benches

Every bench prints its own CPU seconds (`cpu_s`). The table gives the CPU
minutes of each bench at each corner it runs, from the runs named above.

| Bench | What it runs | Corners | CPU minutes |
| --- | --- | --- | --- |
| lane | block measurements, tables, training on the model, transistor lane (801 instances, 203 ns) | tt, ss, ff | 16.4, 16.9, 17.9 |
| model | block measurements, tables, training at latencies 8 and 24 | tt, ss, ff | about 4.5 each |
| rx200 | the lane at 200 mV, trained on 200 mV tables | ss | 14.5 |
| half | the lane at 0.8 Gb/s in half-speed mode, trained in that mode | ss | not finished yet |
| idle | idle, exit and a two-word burst | tt, ss, ff | 9.5 at tt |
| trim | trip tables and the difference signal of one mismatch sample, trim rule | tt, 20 samples | about 0.8 each |
| deskew | dq_deskew over its 32 codes | ff, ss | about 0.5 each |
| logic | Icarus reset test and the logic bench on the model | none | under 1 |

## Tree

| Folder | Contents |
| --- | --- |
| spice/ | one subcircuit a block, and the lane top dq_lane.spice |
| channel/ | the interposer trace model |
| bench/ | ngspice decks, the lane script (lane.py) with its five modes, the trim and logic benches |
| rtl/ | the byte logic abidqs_byte |
| tb/ | the Icarus reset test, the sequencer bench, and the harness that closes the logic around the model (byte_train, logic_bench) |
| model/ | the link model with its tests |
| tools/ | C++17 stimulus and measurement programs with their tests |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | test inputs (tests/cases), fault patches (tests/faults), the trim rule and channel tests |

## Not met

- The drawn dq_rx, its extraction and signoff/dq_rx.toml are not built, so
  eye_width is met on the schematic only.
- The stock OpenROAD flow of the byte logic is not built, and Yosys takes over
  20 CPU minutes on the present sequencer.
- A lane 150 ps late trims with trips near its hold excursion on the
  bench-made tt and ss tables, so the logic bench fails 4 of its cases and the
  model's timing margin (a stretch row) is 0 at tt and ss.
- Budgets of the plan missed by blocks: the sampler window is 62.2 ps at ss
  (60), the fine range of dqs_delay is 1.14 coarse steps at ss (1.2), and its
  duty-cycle error is 31.2 ps at ss at half speed (25). Each block note
  records the attempts.
