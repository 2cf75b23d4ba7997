* ============================================================================
* dq_deser.spice : stand-in, shift registers and word load
* ============================================================================
.subckt dq_deser qe qo clk clkb wclk q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
A_in [qe qo clk clkb wclk] [e o c cb w] adc_ds
* even bits shift on clkb, odd bits on clk
A_e0 e cb NULL NULL e0 e0b dff_ds
A_e1 e0 cb NULL NULL e1 e1b dff_ds
A_e2 e1 cb NULL NULL e2 e2b dff_ds
A_e3 e2 cb NULL NULL e3 e3b dff_ds
A_o0 o c NULL NULL o0 o0b dff_ds
A_o1 o0 c NULL NULL o1 o1b dff_ds
A_o2 o1 c NULL NULL o2 o2b dff_ds
A_o3 o2 c NULL NULL o3 o3b dff_ds
A_wd w wd buf_ds
A_w0 e3 wd NULL NULL w0 w0b dff_ds
A_w1 o3 wd NULL NULL w1 w1b dff_ds
A_w2 e2 wd NULL NULL w2 w2b dff_ds
A_w3 o2 wd NULL NULL w3 w3b dff_ds
A_w4 e1 wd NULL NULL w4 w4b dff_ds
A_w5 o1 wd NULL NULL w5 w5b dff_ds
A_w6 e0 wd NULL NULL w6 w6b dff_ds
A_w7 o0 wd NULL NULL w7 w7b dff_ds
A_out [w0 w1 w2 w3 w4 w5 w6 w7] [q0 q1 q2 q3 q4 q5 q6 q7] dac_ds
.model adc_ds adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dac_ds dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model dff_ds d_dff(clk_delay=50p set_delay=1p reset_delay=1p)
.model buf_ds d_buffer(rise_delay=300p fall_delay=300p)
.ends dq_deser
