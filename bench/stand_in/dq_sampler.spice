* ============================================================================
* dq_sampler.spice : stand-in, two edge flops
* ============================================================================
.subckt dq_sampler d clk clkb qe qo vdd vss
A_in [d clk clkb] [d_d clk_d clkb_d] adc_sa
A_e d_d clk_d NULL NULL qe_d qeb_d dff_sa
A_o d_d clkb_d NULL NULL qo_d qob_d dff_sa
A_out [qe_d qo_d] [qe qo] dac_sa
.model adc_sa adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dac_sa dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model dff_sa d_dff(clk_delay=80p set_delay=1p reset_delay=1p)
.ends dq_sampler
