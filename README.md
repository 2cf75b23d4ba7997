# abidqs

abidqs is the read-path receiver of a stacked-DRAM chiplet interface on a
SKY130 base die. It takes one byte of eight DQ lanes and a differential strobe
at 1.6 Gb/s per pin from the pads to a 16-bit word, with a 0.8 Gb/s half-speed
mode and an idle state. Each DQ receiver compares the pad with an RC-delayed
copy of itself through a continuous-time comparator whose rising and falling
trip points are trimmed by separate codes, so it rebuilds every transition and
holds through runs of equal bits without a reference voltage.

The tree holds one DQ path and the strobe path as transistor circuits, the
data receiver drawn by a klayout.db script and simulated from Magic's
extraction, the other blocks as schematics, the byte logic in SystemVerilog,
and a bit-by-bit link model in C++17 that closes the Verilated logic around
eight lanes. Every bench measures the blocks at its corner, writes the
model's tables from those runs, trains a byte on the model, and runs the
transistor lane with the codes that the logic found.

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

The table below is taken from the clean-clone CI run of commit 079b4ac on 8
cores (`.ci/run`, signoff run of signoff/abidqs.toml and signoff/dq_rx.toml).
Every figure equals that of the CI run of commit 1352571, where the lane and
strobe rows moved with dqs_delay's buffered multiplexers; the trim, deskew,
logic and dq_rx rows equal those of the run of commit c190e38.
Its lane benches simulate the extraction of the drawn dq_rx and the
schematics of the other blocks ("extracted dq_rx"). The rows marked "all
schematics" come from `signoff sim signoff/abidqs.toml lane --schematic`,
run once outside CI on commit 859c42b, whose circuits are those of this tree
but for dq_rx's hold node (dq_rx note, section 1.2).
The transistor lane carried 16 words of PRBS7 (256 burst bits plus the
preamble word) once at each corner, which proves no error rate. Model
figures are estimates from the link model with 10 ps rms jitter and 5 mV rms
noise.

| Figure | tt | ss | ff | Limit | Bench, view |
| --- | --- | --- | --- | --- | --- |
| Bit errors in the lane, bits compared | 0 of 261 | 0 of 261 | 0 of 262 | 0, at least 254 | lane, extracted dq_rx |
| Eye width at the sampler input (UI) | 0.765 | 0.707 | 0.755 | 0.55 at ss | lane, extracted dq_rx |
| Eye width at the sampler input (UI) | 0.841 | 0.816 | 0.833 | | lane, all schematics |
| Model against transistors, eye width (%) | 5.0 | 0.6 | 7.8 | 20 | lane, model and extracted dq_rx |
| Energy per bit, DQ plus one eighth of the strobe path (pJ/bit) | 2.36 | 2.27 | 2.54 | 7 at tt | lane, extracted dq_rx |
| Energy per bit (pJ/bit) | 2.31 | 2.24 | 2.49 | | lane, all schematics |
| Sampling offset of clk / clkb from the eye centre (ps) | -15.4 / -13.6 | -33.4 / -40.6 | -6.6 / -5.0 |  | lane, extracted dq_rx |
| Byte training from reset at a latency of 24 / 8 (us) | 36.46 / 36.48 | 35.38 / 35.40 | 37.06 / 37.08 | 40 | model |
| Codes of lane 0: trips / deskew / coarse, fine / bit slip | 22, 14 / 24 / 8, 5 / 3 | 16, 20 / 18 / 3, 3 / 3 | 25, 12 / 28 / 7, 0 / 2 |  | model |
| Timing margin at 1e-12, smallest of 8 lanes, latency 24 / 8 (UI, stretch) | 0.512 / 0.439 | 0.425 / 0.425 | 0.534 / 0.000 | 0.2 | model estimate |
| Bit errors at 200 mV, bits compared, eye (UI) |  | 0 of 261, 0.678 |  | 0 at ss | rx200, extracted dq_rx |
| Bit errors at 0.8 Gb/s in half-speed mode, bits compared, eye (UI) |  | 0 of 262, 0.885 |  | 0 at ss | half, extracted dq_rx |
| Half-speed sampling offset of clk / clkb from the eye centre (ps) |  | -81.7 / -89.6 |  |  | half, extracted dq_rx |
| First bit after idle exit (ns), errors in the first burst | 71.3, 0 of 37 | 71.4, 0 of 37 | 71.1, 0 of 38 | 100, 0 | idle, extracted dq_rx |
| Residual offset after trim, worst of 20 mismatch samples (mV), not met | 47.80 |  |  | 12 | trim, extracted dq_rx |
| Deskew range (ps) / largest step (ps) |  | 256.8 / 8.53 | 175.8 / 5.80 | 150 at ff / 10 at ss | deskew, schematic |
| Strobe delay span, full rate (ps) | 2006 | 2681 | 1614 | 1460 at ff | lane, schematic |
| Logic bench failures, trim failures reported, reset unknowns | 0, 2, 0 |  |  | 0, at least 1, 0 | logic |
| Bit errors in 20 bits after idle exit at held codes 25 / 20, at 105 C |  |  | 0 of 20 | 0 (own row) | rx_exit, extracted dq_rx |
| dq_rx delay, 400 mV step, code 32, rising / falling (ps) | 173 / 237 | 221 / 279 | 131 / 212 | 300 | rx_step, extracted |
| dq_rx delay, same deck (ps) | 108 / 149 | 141 / 178 | 81 / 131 | | rx_step, schematic |
| dq_rx DRC errors, LVS, area (um2), extracted instances | 0, match, 10,738, 190 | | | 0, match | dq_rx.toml, drawn |

The drawn row and the schematic row of dq_rx come from `signoff run
signoff/dq_rx.toml` and `signoff sim signoff/dq_rx.toml rx_step
--schematic` on this tree. The idle exit at held codes (rx_exit) runs ff
devices at 1.89 V and 105 C. `make exit` ran that exit and a hold at every
trip code at all twelve crossings of 1.71 and 1.89 V, 0 and 105 C and tt,
ss and ff devices, on the extraction, with no bit error and out below
1.3 mV while rst was high (dq_rx note, section 1.4). `make crossed` ran each
block's own deck at the four crossings of the ranges (ss devices cold, ff
devices hot at 1.71 V, and tt with the kit's resistors and capacitors high
or low), dq_rx on its extraction, and the lane bench at ss_cold and ff_hot
on the circuits of commit 1352571: 0 errors in 261 and 262 bits, eyes of
0.742 and 0.759 UI, and every lane row met (doc/notes/crossed.rst). The layout is in
doc/plots/dq_rx_layout.png, and the dq_rx note gives its floorplan and what
extraction changed. What is not met or not built is listed at the end and
in signoff/pending.

Two figures moved against the run of commit 859c42b. The logic benches'
harness used to lose its first register write, so every earlier training
ran with the reset weight of coarse bit 0 (12 fine steps) instead of the
corner's table (13 at ss, 11 at ff). With the weight now written, lane 0's
codes at ss and ff changed and the ss lane samples 36 to 41 ps early of its
eye's centre (5 ps late to 0 before), with the same 0.707 UI eye and no
error; rx200 samples 34 to 45 ps early. At ff and a read latency of 8 the
model's timing margin of the trained byte is 0 UI (0.542 at a latency of
24), a stretch figure that signoff judges at latency 24 only. Neither cause
has been traced yet.

With dqs_delay's buffered multiplexers (commit 1352571) the half-speed lane
samples 82 and 90 ps early of its eye's centre (22 and 28 ps before), with
the same 0.885 UI eye and no error, and the model agrees with the
transistors on that eye within 0.6%. The line's delay at code 0 rose by
about 460 ps at tt and 670 ps at ss. The cause of the larger offset has not
been traced.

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
| `make check` | the unit tests alone: measurement programs, link model, byte logic lint, sequencer and reset tests, trim rule, channel, and the measurements of the idle exit decks |
| `make layout` | draws dq_rx into build/layout/dq_rx.gds |
| `make crossed` | each block's own deck at the four crossings of the ranges (dq_rx extracted), and the lane at ss_cold and ff_hot, outside CI |
| `make exit` | the idle exit of the DQ path and dq_rx's hold at every trip code, at the twelve crossings of supply, temperature and devices, on the extraction, outside CI |
| `make stress CORNER=ss` | the lane bench on the stress frame (long runs, isolated bits, neighbours in phase during a hold, neighbours against every edge, 1010), outside CI |
| `make flow` | the stock OpenROAD flow of the byte logic on sky130hd (flow/run.sh) with its routed figures, outside CI for now |
| `make -C rtl synth` | Yosys generic synthesis of the byte logic |
| `bench/sim DECK CORNER` | runs one block deck by hand at one corner, on the schematics |
| `signoff sim signoff/dq_rx.toml rx_step --corner tt` | runs one bench at one corner, on the extraction (`--schematic` for the schematic) |

## Benches

Every bench prints its own CPU seconds (`cpu_s`). The table gives the CPU
minutes of each bench at each corner it runs, from the clean-clone CI run of
commit 079b4ac, in which signoff ran the benches side by side on the 8
cores and nothing else ran on the host.

| Bench | What it runs | Corners | CPU minutes |
| --- | --- | --- | --- |
| lane | block measurements, tables, training on the model, transistor lane (925 instances with the extracted dq_rx, 203 ns) | tt, ss, ff | 13.2, 14.2, 15.4 |
| model | block measurements, tables, training at latencies 24 and 8 | tt, ss, ff | 3.1, 3.6, 4.0 |
| rx200 | the lane at 200 mV, trained on 200 mV tables | ss | 12.3 |
| half | the lane at 0.8 Gb/s in half-speed mode (400 ns), trained in that mode | ss | 26.0 |
| idle | idle, exit and a two-word burst | tt, ss, ff | 7.7, 8.5, 9.3 |
| trim | the trip table and 6 to 15 reads of the training burst (trace, pads, extracted dq_rx, dq_deskew) near the window edges that the trim rule needs, for each of 20 mismatch samples | tt | 99.0 in all (3.1 to 7.0 a sample) |
| deskew | dq_deskew over its 32 codes | ff, ss | 0.8, 0.9 |
| rx_exit | idle exit of the DQ path at held codes (pad, trace, extracted dq_rx, dq_deskew, dq_sampler, 84 ns) | ff at 105 C | 0.3 |
| logic | Icarus reset test and the logic bench on the model | none | 0.1 |
| flow | stock OpenROAD flow of the byte logic (`make flow`) | none | not in CI |
| rx_step | dq_rx alone, extracted, after DRC, LVS and extraction (dq_rx.toml) | tt, ss, ff | 0.2, 0.2, 0.2 |
| faults | four patched copies of abidqs.toml's benches and one of the layout | | not summed (434 s wall) |
| Sum of the benches | | | 219.1 |

The benches sum to 219.1 CPU minutes, against the plan's 200 for benches
and faults (plan section 9), so the CPU budget is not met. The trim bench
alone takes 99.0 against the plan's 10: each of its reads is a transient
of the training burst through the extracted receiver, 25 to 35 CPU
seconds by the host's load, and a sample needs 6 to 15 of them (dq_rx
note, section 5). The other benches sum to 120.1 (117.9 without rx_step in the CI run of
commit 1352571 and 110.5 in that of c190e38): the lane now holds 28 more
instances in dqs_delay, and the host adds its own spread. On a two-core
machine the benches alone would take about 110 minutes, near CI's limit of
120. CPU seconds depend on the
host and its load: in the three CI runs of commits ec3c2ff, 4a716d4 and
c190e38 the decks other than trim, none of them changed, summed 100.7,
118.1 and 110.5 CPU minutes, and the lane, half and idle decks took 2.4 to
3.2 times these figures in the CI run of commit 4c62108.

The run took 2,381 s (40 minutes) on 8 cores: 1,849 s for the abidqs
benches, 434 s for their faults and under a minute for dq_rx.toml. It
ended `SIGNOFF OPEN` for signoff/abidqs.toml, 19 of 25 rows met, with
offset_trimmed and the five flow rows open (all in signoff/pending), the
lock compared and four of four faults caught, and `SIGNOFF PASS` for
signoff/dq_rx.toml.

## Tree

| Folder | Contents |
| --- | --- |
| spice/ | one subcircuit a block, and the lane top dq_lane.spice |
| channel/ | the interposer trace model |
| bench/ | ngspice decks, the lane script (lane.py) with its six modes (stress outside CI), the trim, logic and flow benches, and the configurations of the sweeps outside CI (stress.toml, exit.toml) |
| rtl/ | the byte logic abidqs_byte |
| tb/ | the Icarus reset test, the sequencer bench, and the harness that closes the logic around the model (byte_train, logic_bench) |
| model/ | the link model with its tests |
| tools/ | C++17 stimulus and measurement programs with their tests |
| layout/ | the klayout.db script that draws dq_rx |
| flow/ | config.mk, the SDC and run.sh for the stock OpenROAD flow of the byte logic |
| signoff/ | the signoff configurations (abidqs.toml for the lane and the byte, dq_rx.toml for the drawn receiver), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | test inputs (tests/cases), fault patches (tests/faults), the trim rule, channel and idle exit tests |

## Not met

- The byte logic does not close the stock flow yet. Its analyses now run
  one lane a cycle between reads (Yosys generic synthesis in 27 CPU
  seconds), and it maps to 16,422 sky130hd cells (23,284 before) against
  the plan's 15,000, with no violating path at the slow corner in a
  no-wire run. In the flow it still misses setup at the slow corner by
  2.8 ns after the clock tree (the flow maps the lane checks' popcounts to
  chains of full adders), and its pin access alone,
  run in global and again in detailed routing, took 26 CPU minutes a time
  on the larger block, so no run has been routed. The flow bench stays out
  of CI (`make flow`), and its five rows stay in signoff/pending (byte
  logic note, section 9).
- Training takes 61 cycles (0.61 us) longer than before the analyses were
  folded, with the same codes and no read added (review R19).
- The residual offset after trim is up to 47.80 mV on 20 mismatch samples
  at tt, against 12 mV. Read on the receiver, the trim windows do not
  follow the offset, because the comparator answers the pad's edges far
  above its DC trip. Four mends were tried
  and none was kept (dq_rx note, section 5).
- The CPU budget is not met: the benches of the CI run of commit 079b4ac
  summed 219.1 CPU minutes, 99.0 of them in the trim bench, against the
  plan's 200 with the faults (section Benches).
- Budgets of the plan missed by blocks: the sampler window is 62.2 ps at ss
  and 62.3 ps at ss_cold (60). At ss_cold dq_rx's code 63 trips at 165.6 /
  161.8 mV (about 210), because the tails lose headroom at the pad's common
  mode, and its largest trip step is 5.16 mV at tt with the resistors high
  (5). dq_rx's untrimmed offset on its extraction has a sigma of 11.98 mV
  on 20 samples at tt (12) and a mean of -7.1 mV. The lane holds 925
  instances (900), since dqs_delay's multiplexers were buffered to meet its
  fine range and duty-cycle budgets. Each block note and the crossed-corners
  note record the figures.
- dq_rx's input pair is not interleaved, because each device sits in a well
  tied to its own source (dq_rx note, section 7).
