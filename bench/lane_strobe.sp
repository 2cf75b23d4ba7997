abidqs lane: strobe path delay from the memory driver to clk, one code
* Codes, frame times and stimulus sources come from codes.spice and the
* frame.spice that bench/lane.py writes into the run folder.
.include spice/dq_pad.spice
.include spice/dqs_rx.spice
.include spice/dqs_gate.spice
.include spice/dqs_delay.spice
.include spice/dqs_div.spice
.include channel/trace.spice
.include codes.spice
.include frame.spice

V_DQS   vdd_dqs 0 {vdd}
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

V_EN   en   0 {vdd}
V_HALF half 0 {vdd*half_mode}
V_GATE gate_src 0 PWL(0 0 {t_open} 0 {t_open+100p} {vdd})
R_GATE gate_src gate_en 200
V_RST  rst_src 0 PWL(0 {vdd} {t_open} {vdd} {t_open+100p} 0)
R_RST  rst_src div_rst 200
V_C0  c0  0 {vdd*(floor(crs_code/1)-2*floor(crs_code/2))}
V_C1  c1  0 {vdd*(floor(crs_code/2)-2*floor(crs_code/4))}
V_C2  c2  0 {vdd*(floor(crs_code/4)-2*floor(crs_code/8))}
V_F0  f0  0 {vdd*(floor(fin_code/1)-2*floor(fin_code/2))}
V_F1  f1  0 {vdd*(floor(fin_code/2)-2*floor(fin_code/4))}
V_F2  f2  0 {vdd*(floor(fin_code/4)-2*floor(fin_code/8))}
V_F3  f3  0 {vdd*(floor(fin_code/8)-2*floor(fin_code/16))}

X_SRX  far_t far_c en ibias srx_out srx_outb vdd_dqs 0 dqs_rx
X_GATE srx_out srx_outb gate_en gated gatedb vdd_dqs 0 dqs_gate
X_DLY  gated gatedb c0 c1 c2 f0 f1 f2 f3 half clk clkb vdd_dqs 0 dqs_delay
X_DIV  clk div_rst wclk vdd_dqs 0 dqs_div
* This lane's sampler and deserialiser are lumped here to keep the table short
C_CLK   clk  0 190f          $ eight lanes' sampler and deserialiser clocks, 1 mm of wire
C_CLKB  clkb 0 190f
C_WCLK  wclk 0 110f          $ eight deserialisers and the byte logic

.meas tran t_drv when v(src_t)={swing/2} rise=4
.meas tran t_clk when v(clk)={vdd/2} rise=4
.meas tran t_clkb when v(clkb)={vdd/2} fall=4
.meas tran strobe_delay_ps param='(t_clk-t_drv)*1e12'
.meas tran strobe_skew_ps param='(t_clkb-t_clk)*1e12'

.option method=gear
.tran 2p {t_stop} 0 5p
.end
