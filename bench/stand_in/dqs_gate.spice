* ============================================================================
* dqs_gate.spice : stand-in, latch and and-gate
* ============================================================================
.subckt dqs_gate in inb gate_en out outb vdd vss
A_in [in gate_en] [i g] adc_dg
A_inv i ib inv_dg
A_lat g ib NULL NULL gl glb dlatch_dg
A_and [i gl] a and_dg
A_nand [i gl] ab nand_dg
A_out [a ab] [out outb] dac_dg
.model adc_dg adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dac_dg dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model inv_dg d_inverter(rise_delay=1p fall_delay=1p)
.model dlatch_dg d_dlatch(data_delay=10p enable_delay=10p)
.model and_dg d_and(rise_delay=20p fall_delay=20p)
.model nand_dg d_nand(rise_delay=20p fall_delay=20p)
.ends dqs_gate
