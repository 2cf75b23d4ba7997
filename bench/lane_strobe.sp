abidqs lane: strobe path from the memory driver to clk and clkb, lane loads
* ============================================================================
* lane_strobe.sp : strobe path delay at one code, loaded as in the lane
* ============================================================================
* Codes, frame times and stimulus sources come from codes.spice and the
* frame.spice that bench/lane.py writes into the run folder.
.include spice/dq_pad.spice
.include spice/dqs_rx.spice
.include spice/dqs_gate.spice
.include spice/dqs_delay.spice
.include spice/dqs_div.spice
.include spice/dq_sampler.spice
.include spice/dq_deser.spice
.include channel/trace.spice
.include codes.spice
.include frame.spice

* ----------------------------------------------------------------------------
* Supplies and memory driver
* ----------------------------------------------------------------------------
V_DQS   vdd_dqs 0 {vdd}
V_DQ    vdd_dq  0 {vdd}
I_BDQS  ibias   0 20u
X_ST src_t frame_dqs_t
X_SC src_c frame_dqs_c
R_ST  src_t near_t 40
R_SC  src_c near_c 40
C_NT  near_t 0 200f
C_NC  near_c 0 200f
X_DQST near_t far_t 0 trace1
X_DQSC near_c far_c 0 trace1
X_PADT far_t vdd_dqs 0 dq_pad
X_PADC far_c vdd_dqs 0 dq_pad

* ----------------------------------------------------------------------------
* Byte-logic outputs
* ----------------------------------------------------------------------------
V_EN   en   0 {vdd}
V_HALF half 0 {vdd*half_mode}
V_GATE gate_src 0 PWL(0 0 {t_open} 0 {t_open+100p} {vdd})
R_GATE gate_src gate_en 200
V_RST  rst_src 0 PWL(0 {vdd} {t_open} {vdd} {t_open+100p} 0)
R_RST  rst_src div_rst 200
V_C0  c0  0 {vdd*(floor(crs_code/1)-2*floor(crs_code/2))}
V_C1  c1  0 {vdd*(floor(crs_code/2)-2*floor(crs_code/4))}
V_C2  c2  0 {vdd*(floor(crs_code/4)-2*floor(crs_code/8))}
V_C3  c3  0 {vdd*(floor(crs_code/8)-2*floor(crs_code/16))}
V_F0  f0  0 {vdd*(floor(fin_code/1)-2*floor(fin_code/2))}
V_F1  f1  0 {vdd*(floor(fin_code/2)-2*floor(fin_code/4))}
V_F2  f2  0 {vdd*(floor(fin_code/4)-2*floor(fin_code/8))}
V_F3  f3  0 {vdd*(floor(fin_code/8)-2*floor(fin_code/16))}

* ----------------------------------------------------------------------------
* Strobe path with the lane's own clock loads
* ----------------------------------------------------------------------------
* The sampler and the deserialiser see a quiet data input, so only their
* clock pins load the strobe, as they do in the lane.
X_SRX  far_t far_c en ibias srx_out srx_outb vdd_dqs 0 dqs_rx
X_GATE srx_out srx_outb gate_en gated gatedb vdd_dqs 0 dqs_gate
X_DLY  gated gatedb c0 c1 c2 c3 f0 f1 f2 f3 half clk clkb vdd_dqs 0 dqs_delay
X_DIV  clk div_rst wclk vdd_dqs 0 dqs_div
X_SMP  0 clk clkb qe qo vdd_dq 0 dq_sampler
X_DES  qe qo clk clkb wclk q0 q1 q2 q3 q4 q5 q6 q7 vdd_dq 0 dq_deser
Cw_clk  clk  0 150f   $ seven lanes' sampler and deserialiser clocks, 1 mm of wire
Cw_clkb clkb 0 150f
Cw_wclk wclk 0 100f   $ seven deserialisers and the byte logic

* ----------------------------------------------------------------------------
* Delay, mean over the burst's strobe cycles
* ----------------------------------------------------------------------------
* clk samples the even bits after each DQS_t rise and clkb the odd bits after
* each DQS_t fall. Edges 5 to 8 are past the toggling preamble, and they
* differ by less than 0.3 ps, so four cycles give the mean.
.meas tran dr5  trig v(src_t) val={swing/2} rise=5  targ v(clk)  val={vdd/2} rise=5
.meas tran dr6  trig v(src_t) val={swing/2} rise=6  targ v(clk)  val={vdd/2} rise=6
.meas tran dr7  trig v(src_t) val={swing/2} rise=7  targ v(clk)  val={vdd/2} rise=7
.meas tran dr8  trig v(src_t) val={swing/2} rise=8  targ v(clk)  val={vdd/2} rise=8
.meas tran df5  trig v(src_t) val={swing/2} fall=5  targ v(clkb) val={vdd/2} rise=5
.meas tran df6  trig v(src_t) val={swing/2} fall=6  targ v(clkb) val={vdd/2} rise=6
.meas tran df7  trig v(src_t) val={swing/2} fall=7  targ v(clkb) val={vdd/2} rise=7
.meas tran df8  trig v(src_t) val={swing/2} fall=8  targ v(clkb) val={vdd/2} rise=8
.meas tran strobe_delay_ps   param='(dr5+dr6+dr7+dr8)/4*1e12'
.meas tran strobe_delay_b_ps param='(df5+df6+df7+df8)/4*1e12'
.meas tran strobe_spread_ps  param='(max(max(dr5,dr6),max(dr7,dr8))-min(min(dr5,dr6),min(dr7,dr8)))*1e12'

.option method=gear
.tran 2p {t_stop} 0 5p
.end
