# abidqs

abidqs is the read-path receiver of a stacked-DRAM chiplet interface on a
SKY130 base die. It takes one byte of eight DQ lanes and a differential strobe
at 1.6 Gb/s per pin from the pads to a 16-bit word, with a 0.8 Gb/s half-speed
mode and an idle state. Each DQ receiver compares the pad with an RC-delayed
copy of itself through a continuous-time comparator whose rising and falling
trip points are trimmed by separate codes, so it rebuilds every transition and
holds through runs of equal bits without a reference voltage.

The tree holds one DQ path and the strobe path as transistor schematics, the
data receiver also drawn by a klayout.db script, the byte logic in
SystemVerilog, and a bit-by-bit link model in C++17 that closes the Verilated
logic around eight lanes. Every bench measures the blocks at its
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

The table below is taken from the clean-clone CI run of commit ca1c4c5 on
8 cores (`.ci/run`, signoff run of signoff/abidqs.toml and
signoff/dq_rx.toml). The lane benches run the schematic of every block. The
transistor lane carried 16 words of PRBS7 (256 burst bits plus the preamble
word) once at each corner, which proves no error rate. Model figures are
estimates from the link model with 10 ps rms jitter and 5 mV rms noise.

| Figure | tt | ss | ff | Limit | Bench, view |
| --- | --- | --- | --- | --- | --- |
| Bit errors in the lane, bits compared | 0 of 262 | 0 of 262 | 0 of 262 | 0, at least 254 | lane, schematic |
| Eye width at the sampler input (UI) | 0.802 | 0.732 | 0.816 | 0.55 at ss (extracted receiver) | lane, schematic |
| Model against transistors, eye width (%) | 3.5 | 4.6 | 3.6 | 20 | lane, model and schematic |
| Energy per bit, DQ plus one eighth of the strobe path (pJ/bit) | 2.35 | 2.16 | 2.67 | 7 at tt | lane, schematic |
| Sampling offset of clk / clkb from the eye centre (ps) | -20.2 / -20.1 | -9.1 / -14.5 | -18.3 / -12.1 | | lane, schematic |
| Byte training from reset at a latency of 24 / 8 (us) | 35.97 / 35.99 | 35.61 / 35.63 | 35.85 / 35.87 | 40 | model |
| Codes of lane 0: trips / deskew / coarse, fine / bit slip | 19, 17 / 25 / 6, 7 / 2 | 20, 19 / 18 / 3, 3 / 2 | 22, 15 / 28 / 10, 2 / 2 | | model |
| Timing margin at 1e-12, smallest of 8 lanes (UI, stretch) | 0.436 | 0.394 | 0.528 | 0.2 | model estimate |
| Bit errors at 200 mV, bits compared | | 0 of 262 | | 0 at ss | rx200, schematic |
| Bit errors at 0.8 Gb/s in half-speed mode, bits compared | | 0 of 262 | | 0 at ss | half, schematic |
| First bit after idle exit (ns), errors in the first burst | 71.2, 0 of 38 | 71.4, 0 of 38 | 71.1, 0 of 38 | 100, 0 | idle, schematic |
| Residual offset after trim, worst of 20 mismatch samples (mV) | 9.92 | | | 12 | trim, schematic |
| Deskew range (ps) / largest step (ps) | | 256.8 / 8.53 | 175.8 / 5.80 | 150 at ff / 10 at ss | deskew, schematic |
| Strobe delay span, full rate (ps) | 2079 | 2785 | 1673 | 1460 at ff | lane, schematic |
| Logic bench failures, trim failures reported, reset unknowns | 0, 2, 0 | | | 0, at least 1, 0 | logic |
| dq_rx delay, 400 mV step, code 32, rising / falling (ps) | 375 / 597 | 459 / 520 | 278 / none in 4 ns | 300 | rx_step, extracted |
| dq_rx DRC errors, LVS, area (um2) | 0, match, 20,246 | | | 0, match | dq_rx.toml, drawn |

The drawn receiver is judged in signoff/dq_rx.toml only. On its schematic the
same deck gives 214 / 227, 260 / 264 and 167 / 253 ps (dq_rx note).
What is not met or not built is listed at the end and in signoff/pending.

## Commands

The project needs ngspice 45, g++ with C++17, GNU make, Python 3, Verilator,
Icarus Verilog, Magic, netgen, a Python with the klayout module named by
`$PYTHON_EXE`, the SKY130 kit under `$PDK_ROOT`, and the sign-off tool
`signoff`, which judges every figure. Only the last line `SIGNOFF PASS` of
`signoff run` is a sign-off. While rows are open the run ends in
`SIGNOFF OPEN`, and signoff/pending lists each open row with its reason.

| Command | What it does |
| --- | --- |
| `make lane` | runs the lane bench at tt (`CORNER=ss` or `ff` for the others) |
| `make test` | builds everything, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending (this is what CI runs) |
| `make check` | the unit tests alone: measurement programs, link model, byte logic lint, sequencer and reset tests, trim rule, channel |
| `make layout` | draws dq_rx into build/layout/dq_rx.gds |
| `make crossed` | each block's own deck at the crossings of the ranges, outside CI |
| `bench/sim DECK CORNER` | runs one block deck by hand at one corner |

## Benches

Every bench prints its own CPU seconds (`cpu_s`). The table gives the CPU
minutes of each bench at each corner it runs, from the same CI run.

| Bench | What it runs | Corners | CPU minutes |
| --- | --- | --- | --- |
| lane | block measurements, tables, training on the model, transistor lane (807 instances, 203 ns) | tt, ss, ff | 19.0, 21.9, 22.0 |
| model | block measurements, tables, training at latencies 24 and 8 | tt, ss, ff | 5.2, 5.9, 6.1 |
| rx200 | the lane at 200 mV, trained on 200 mV tables | ss | 17.6 |
| half | the lane at 0.8 Gb/s in half-speed mode (400 ns), trained in that mode | ss | 34.9 |
| idle | idle, exit and a two-word burst | tt, ss, ff | 10.7, 11.0, 11.2 |
| trim | trip tables and the difference signal of one mismatch sample, trim rule | tt, 20 samples | 21.5 in all |
| deskew | dq_deskew over its 32 codes | ff, ss | 1.1, 1.0 |
| logic | Icarus reset test and the logic bench on the model | none | 0.1 |
| rx_step | dq_rx alone, extracted, after DRC, LVS and extraction (dq_rx.toml) | tt, ss, ff | 0.5, 0.4, not printed (the run stops at its failed measure) |
| faults | four patched copies of abidqs.toml's benches (the deskew bench at ff and ss, the model bench at tt, ss and ff, the logic bench twice) and one of the layout | | about 19 (estimate from the benches they run; the fault runs print no sum) |
| Sum | | | 190.0 of the benches, about 210 with the faults, over the plan's 200 |

The sum is over the plan's 200 CPU minutes. With the former receiver the
same benches summed 166.9 minutes; the present dq_rx, faster and with more
devices, adds about 2 minutes to every lane run and 2 to the trim bench. The
CPU minutes also move with the host: in the CI run of commit ca1c4c5 the
unchanged deskew deck took 1.4 and 1.5 minutes and the benches summed 203.8.

The clean-clone CI run of commit d9ce639 took 2,915 s (49 minutes) on 8 cores: 2,102 s
for the abidqs benches (set by the half bench), 659 s for their faults
and about a minute for dq_rx.toml. It ended `SIGNOFF OPEN` for both
configurations, with every failing item in signoff/pending. Its figures
equal those of the run of commit ca1c4c5, from which the table above was
taken.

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
| layout/ | the klayout.db script that draws dq_rx |
| signoff/ | the signoff configurations (abidqs.toml for the lane and the byte, dq_rx.toml for the drawn receiver), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | test inputs (tests/cases), fault patches (tests/faults), the trim rule and channel tests |

## Not met

- dq_rx is drawn (DRC and LVS clean, doc/plots/dq_rx_layout.png), but its
  extraction misses rx_delay: 459 and 520 ps at ss against 300, and no
  falling answer within 4 ns at ff, at the trip DACs' middle code. The lane
  benches therefore still run the receiver's schematic, and eye_width is met
  on the schematic only.
- The stock OpenROAD flow of the byte logic is not built, and Yosys takes over
  20 CPU minutes on the present sequencer.
- The benches and faults sum to about 210 CPU minutes, over the plan's 200
  (section Benches).
- At half speed the lane samples about 220 to 234 ps late of the eye's
  centre (0 errors, eye 0.91 UI at ss).
- dq_rx's untrimmed offset sigma is 12.4 mV at tt against the plan's 12 mV
  (the residual after trim, the specification's row, is 9.92 mV worst of 20).
- At the crossings of the ranges (doc/notes/crossed.rst) dqs_delay's
  duty-cycle error reaches 29.4 ps and its fine range 1.09 coarse steps; the
  present dq_rx was not run at the crossings.
- Budgets of the plan missed by blocks: the sampler window is 62.2 ps at ss
  (60), the fine range of dqs_delay is 1.14 coarse steps at ss (1.2), and its
  duty-cycle error is 31.2 ps at ss at half speed (25). Each block note
  records the attempts.
