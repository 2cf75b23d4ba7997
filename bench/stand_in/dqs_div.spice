* ============================================================================
* dqs_div.spice : stand-in, divide by four
* ============================================================================
* wclk rises at clk edges 5, 9, 13 after reset: a Johnson counter whose
* first rise is masked until edge 4.
.subckt dqs_div clk rst wclk vdd vss
A_in [clk rst] [c r] adc_dv
A_a  bb c NULL r a ab dff_dv
A_b  a  c NULL r b bb dff_dv
A_one one one_gen
A_s1 one c NULL r s1 s1b dff_dv
A_s2 s1  c NULL r s2 s2b dff_dv
A_s3 s2  c NULL r s3 s3b dff_dv
A_s4 s3  c NULL r s4 s4b dff_dv
A_w  [a s4] w and_dv
A_out [w] [wclk] dac_dv
.model adc_dv adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dac_dv dac_bridge(out_low=0 out_high=1.8 t_rise=60p t_fall=60p)
.model dff_dv d_dff(clk_delay=100p set_delay=1p reset_delay=1p)
.model and_dv d_and(rise_delay=20p fall_delay=20p)
.model one_gen d_pullup
.ends dqs_div
