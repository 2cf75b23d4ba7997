abidqs trim: training read through pad, channel and dq_rx
* ============================================================================
* trim_rx.sp : one training read for the trim bench
* ============================================================================
* Codes, frame times and stimulus sources come from codes.spice and the
* frame.spice that bench/trim.py writes into the run folder.
.include spice/dq_pad.spice
.include spice/dq_rx.spice
.include spice/dq_deskew.spice
.include spice/dq_sampler.spice
.include channel/trace.spice
.include codes.spice
.include frame.spice

V_DQ    vdd_dq 0 {vdd}
I_BDQ   ibias  0 20u

* ----------------------------------------------------------------------------
* Memory drivers, 40 ohm
* ----------------------------------------------------------------------------
X_SV src_v frame_dq
X_SA src_a frame_nbr_a
X_SB src_b frame_nbr_b
R_SV  src_v near_v 40
R_SA  src_a near_a 40
R_SB  src_b near_b 40
C_NV  near_v 0 200f
C_NA  near_a 0 200f
C_NB  near_b 0 200f
X_DQ  near_v near_a near_b far_v far_a far_b 0 trace3
X_PADV far_v vdd_dq 0 dq_pad
X_PADA far_a vdd_dq 0 dq_pad
X_PADB far_b vdd_dq 0 dq_pad

* ----------------------------------------------------------------------------
* Receiver, deskew and the sampler's data input as load
* ----------------------------------------------------------------------------
* rst holds the state low through the operating point, because pad and dly
* are equal there and both states are stable.
V_EN   en   0 {vdd}
V_HALF half 0 {vdd*half_mode}
V_RST  rst_src 0 PWL(0 {vdd} {t_open} {vdd} {t_open+100p} 0)
R_RST  rst_src rst 200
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
* The sampler's strobe is held with clk low, which keeps its input load and
* leaves out the strobe edges that would double the run time.
V_CLK  clk  0 0
V_CLKB clkb 0 {vdd}
X_RX  far_v rx_out en rst half tr0 tr1 tr2 tr3 tr4 tr5 tf0 tf1 tf2 tf3 tf4 tf5 ibias vdd_dq 0 dq_rx
X_DSK rx_out sd d0 d1 d2 d3 d4 vdd_dq 0 dq_deskew
X_SMP sd clk clkb qe qo vdd_dq 0 dq_sampler
C_QE  qe 0 10f  $ dq_deser input
C_QO  qo 0 10f

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* KLU factors the 2,100 equations of the trace and the extracted receiver in
* a third less time than the default solver.  Its first peaks come out 0.1
* to 0.15 mV higher, within the relative tolerance.
* A read takes the eye to within 2 ps with a 10 ps largest step (codes 45
* and 46 of the falling side against 5 ps), in 0.57 of the time.
.option method=gear klu
.tran 2p {t_stop} 0 10p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(far_v) v(x_rx.dly) v(sd)
run
wrdata rx.txt v(far_v) v(x_rx.dly) v(sd)
quit
.endc
.end
