abidqs lane: PRBS7 through pads and channel, one DQ and the strobe path
* The codes, the frame times and the stimulus sources come from codes.spice and
* frame.spice, which bench/lane.py writes into the run folder.
.include spice/dq_lane.spice
.include channel/trace.spice
.include codes.spice
.include frame.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
V_DQ    vdd_dq  0 {vdd}
V_DQS   vdd_dqs 0 {vdd}
I_BDQ   ibias_dq  0 20u
I_BDQS  ibias_dqs 0 20u

* ----------------------------------------------------------------------------
* Memory drivers, 40 ohm, released after the static postamble
* ----------------------------------------------------------------------------
X_SV src_v frame_dq
X_SA src_a frame_nbr_a
X_SB src_b frame_nbr_b
X_ST src_t frame_dqs_t
X_SC src_c frame_dqs_c
X_REL rel frame_release
R_SV  src_v drv_v 40
R_SA  src_a drv_a 40
R_SB  src_b drv_b 40
R_ST  src_t drv_t 40
R_SC  src_c drv_c 40
S_V   drv_v near_v 0 rel sw_release
S_A   drv_a near_a 0 rel sw_release
S_B   drv_b near_b 0 rel sw_release
S_T   drv_t near_t 0 rel sw_release
S_C   drv_c near_c 0 rel sw_release
.model sw_release sw vt=-0.5 vh=0.01 ron=0.01 roff=1e9
C_NV  near_v 0 200f
C_NA  near_a 0 200f
C_NB  near_b 0 200f
C_NT  near_t 0 200f
C_NC  near_c 0 200f

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
X_DQ   near_v near_a near_b far_v far_a far_b 0 trace3
X_DQST near_t far_t 0 trace1
X_DQSC near_c far_c 0 trace1
X_PADA far_a vdd_dq 0 dq_pad
X_PADB far_b vdd_dq 0 dq_pad

* ----------------------------------------------------------------------------
* Byte-logic outputs: codes, modes, gate and divider reset
* ----------------------------------------------------------------------------
V_EN   en_src 0 PWL(0 {vdd*en_start} {t_en} {vdd*en_start} {t_en+100p} {vdd})
R_EN   en_src en   200
V_HALF half 0 {vdd*half_mode}
V_TR0 tr0 0 {vdd*(floor(tr_code/1)-2*floor(tr_code/2))}
V_TR1 tr1 0 {vdd*(floor(tr_code/2)-2*floor(tr_code/4))}
V_TR2 tr2 0 {vdd*(floor(tr_code/4)-2*floor(tr_code/8))}
V_TR3 tr3 0 {vdd*(floor(tr_code/8)-2*floor(tr_code/16))}
V_TR4 tr4 0 {vdd*(floor(tr_code/16)-2*floor(tr_code/32))}
V_TR5 tr5 0 {vdd*(floor(tr_code/32)-2*floor(tr_code/64))}
V_TF0 tf0 0 {vdd*(floor(tf_code/1)-2*floor(tf_code/2))}
V_TF1 tf1 0 {vdd*(floor(tf_code/2)-2*floor(tf_code/4))}
V_TF2 tf2 0 {vdd*(floor(tf_code/4)-2*floor(tf_code/8))}
V_TF3 tf3 0 {vdd*(floor(tf_code/8)-2*floor(tf_code/16))}
V_TF4 tf4 0 {vdd*(floor(tf_code/16)-2*floor(tf_code/32))}
V_TF5 tf5 0 {vdd*(floor(tf_code/32)-2*floor(tf_code/64))}
V_D0  d0  0 {vdd*(floor(dsk_code/1)-2*floor(dsk_code/2))}
V_D1  d1  0 {vdd*(floor(dsk_code/2)-2*floor(dsk_code/4))}
V_D2  d2  0 {vdd*(floor(dsk_code/4)-2*floor(dsk_code/8))}
V_D3  d3  0 {vdd*(floor(dsk_code/8)-2*floor(dsk_code/16))}
V_D4  d4  0 {vdd*(floor(dsk_code/16)-2*floor(dsk_code/32))}
V_C0  c0  0 {vdd*(floor(crs_code/1)-2*floor(crs_code/2))}
V_C1  c1  0 {vdd*(floor(crs_code/2)-2*floor(crs_code/4))}
V_C2  c2  0 {vdd*(floor(crs_code/4)-2*floor(crs_code/8))}
V_C3  c3  0 {vdd*(floor(crs_code/8)-2*floor(crs_code/16))}
V_F0  f0  0 {vdd*(floor(fin_code/1)-2*floor(fin_code/2))}
V_F1  f1  0 {vdd*(floor(fin_code/2)-2*floor(fin_code/4))}
V_F2  f2  0 {vdd*(floor(fin_code/4)-2*floor(fin_code/8))}
V_F3  f3  0 {vdd*(floor(fin_code/8)-2*floor(fin_code/16))}
V_GATE gate_src 0 PWL(0 0 {t_open} 0 {t_open+100p} {vdd} {t_close} {vdd} {t_close+100p} 0)
R_GATE gate_src gate_en 200
V_RST  rst_src  0 PWL(0 {vdd} {t_open} {vdd} {t_open+100p} 0 {t_close} 0 {t_close+100p} {vdd})
R_RST  rst_src  rst 200
R_DRST rst_src  div_rst 200

* ----------------------------------------------------------------------------
* Lane and the other seven lanes' clock loads
* ----------------------------------------------------------------------------
X_LANE far_v far_t far_c ibias_dq ibias_dqs en rst half
+ tr0 tr1 tr2 tr3 tr4 tr5 tf0 tf1 tf2 tf3 tf4 tf5 d0 d1 d2 d3 d4
+ gate_en div_rst c0 c1 c2 c3 f0 f1 f2 f3
+ q0 q1 q2 q3 q4 q5 q6 q7 wclk clk clkb vdd_dq vdd_dqs 0 dq_lane
Cw_clk  clk  0 150f   $ seven lanes' sampler and deserialiser clocks, 1 mm of wire
Cw_clkb clkb 0 150f
Cw_wclk wclk 0 100f   $ seven deserialisers and the byte logic
Cw_q0 q0 0 5f
Cw_q1 q1 0 5f
Cw_q2 q2 0 5f
Cw_q3 q3 0 5f
Cw_q4 q4 0 5f
Cw_q5 q5 0 5f
Cw_q6 q6 0 5f
Cw_q7 q7 0 5f

* Strobe edges that take the burst's first bit, for the idle exit
.meas tran t_first_clk  when v(clk)={vdd/2}  rise={first_clk_rise}
.meas tran t_first_clkb when v(clkb)={vdd/2} rise={first_clkb_rise}

.option method=gear
.tran 2p {t_stop} 0 5p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata lane.txt wclk q0 q1 q2 q3 q4 q5 q6 q7 x_lane.sd clk clkb far_v far_t i(v_dq) i(v_dqs) gate_en
quit
.endc
.end
