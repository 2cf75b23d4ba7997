abidqs lane: strobe delay line alone, delay of each code in one transient
* ============================================================================
* lane_dqs_table.sp : dqs_delay code sweep for the lane's strobe table
* ============================================================================
* sweep.spice, written by bench/lane.py, holds the strobe bursts, the code
* sources that change in the static gaps, and one .meas pair for each code.
.include spice/dqs_gate.spice
.include spice/dqs_delay.spice
.include codes.spice
.include sweep.spice

V_DQS  vdd_dqs 0 {vdd}
V_HALF half    0 {vdd*half_mode}
V_GATE gate_en 0 {vdd}

* ----------------------------------------------------------------------------
* Strobe into dqs_gate, 100 ohm and 60 ps edges, as dqs_rx drives it
* ----------------------------------------------------------------------------
R_IN   in_src  in  100
R_INB  inb_src inb 100
X_GATE in inb gate_en gated gatedb vdd_dqs 0 dqs_gate
X_DLY  gated gatedb c0 c1 c2 c3 f0 f1 f2 f3 half clk clkb vdd_dqs 0 dqs_delay

* ----------------------------------------------------------------------------
* Clock loads
* ----------------------------------------------------------------------------
* Lumped: only differences between codes are taken from this deck, and the
* absolute delay comes from lane_strobe.sp with the real sampler, deserialiser
* and divider on clk.
Cw_clk  clk  0 150f   $ seven lanes' clocks, 1 mm of wire
Cw_clkb clkb 0 150f
C_CLK   clk  0 40f    $ this lane's sampler, deserialiser and divider clock pins, estimate
C_CLKB  clkb 0 30f    $ this lane's sampler and deserialiser clock pins, estimate

.option method=gear
.tran 2p {t_stop} 0 5p
.end
