* ============================================================================
* dq_lane.spice : one DQ path and the strobe path
* ============================================================================
* Included by the benches; not a signoff cell, so the blocks stay leaves.

.subckt dq_lane dq dqs_t dqs_c ibias_dq ibias_dqs en rst half
+ tr0 tr1 tr2 tr3 tr4 tr5 tf0 tf1 tf2 tf3 tf4 tf5 d0 d1 d2 d3 d4
+ gate_en div_rst c0 c1 c2 c3 f0 f1 f2 f3
+ q0 q1 q2 q3 q4 q5 q6 q7 wclk clk clkb vdd_dq vdd_dqs vss

* ----------------------------------------------------------------------------
* Pads
* ----------------------------------------------------------------------------
XPAD_DQ   dq    vdd_dq  vss dq_pad
XPAD_DQST dqs_t vdd_dqs vss dq_pad
XPAD_DQSC dqs_c vdd_dqs vss dq_pad

* ----------------------------------------------------------------------------
* Data path
* ----------------------------------------------------------------------------
XRX  dq rx_out en rst half tr0 tr1 tr2 tr3 tr4 tr5 tf0 tf1 tf2 tf3 tf4 tf5
+    ibias_dq vdd_dq vss dq_rx
XDSK rx_out sd d0 d1 d2 d3 d4 vdd_dq vss dq_deskew
XSMP sd clk clkb qe qo vdd_dq vss dq_sampler
XDES qe qo clk clkb wclk q0 q1 q2 q3 q4 q5 q6 q7 vdd_dq vss dq_deser

* dq_rx is drawn, and its extraction holds only its own wires, so the wires
* that leave it are estimated here.
Cw_rx_out rx_out vss 8f  ; wire est. 50 um to dq_deskew
Cw_tr0    tr0    vss 20f ; wire est. 150 um from the byte logic
Cw_tr1    tr1    vss 20f ; wire est. 150 um
Cw_tr2    tr2    vss 20f ; wire est. 150 um
Cw_tr3    tr3    vss 20f ; wire est. 150 um
Cw_tr4    tr4    vss 20f ; wire est. 150 um
Cw_tr5    tr5    vss 20f ; wire est. 150 um
Cw_tf0    tf0    vss 20f ; wire est. 150 um
Cw_tf1    tf1    vss 20f ; wire est. 150 um
Cw_tf2    tf2    vss 20f ; wire est. 150 um
Cw_tf3    tf3    vss 20f ; wire est. 150 um
Cw_tf4    tf4    vss 20f ; wire est. 150 um
Cw_tf5    tf5    vss 20f ; wire est. 150 um

* ----------------------------------------------------------------------------
* Strobe path
* ----------------------------------------------------------------------------
XSRX  dqs_t dqs_c en ibias_dqs srx_out srx_outb vdd_dqs vss dqs_rx
XGATE srx_out srx_outb gate_en gated gatedb vdd_dqs vss dqs_gate
XDLY  gated gatedb c0 c1 c2 c3 f0 f1 f2 f3 half clk clkb vdd_dqs vss dqs_delay
XDIV  clk div_rst wclk vdd_dqs vss dqs_div

* Each block but dq_rx carries the wire load of its own outputs.
.ends dq_lane
