* ============================================================================
* dq_rx.spice : stand-in, RC difference and hysteretic comparator
* ============================================================================
.subckt dq_rx pad out en rst half tr0 tr1 tr2 tr3 tr4 tr5 tf0 tf1 tf2 tf3 tf4 tf5 ibias vdd vss
R1 pad dly 2k
C1 dly vss 100f
Rb ibias vss 1meg
B_vtr vtr vss V = 2.5m*((v(tr0)>0.9)+2*(v(tr1)>0.9)+4*(v(tr2)>0.9)+8*(v(tr3)>0.9)+16*(v(tr4)>0.9)+32*(v(tr5)>0.9))
B_vtf vtf vss V = 2.5m*((v(tf0)>0.9)+2*(v(tf1)>0.9)+4*(v(tf2)>0.9)+8*(v(tf3)>0.9)+16*(v(tf4)>0.9)+32*(v(tf5)>0.9))
B_st st vss V = (v(rst)>0.9 || v(en)<0.9) ? 0 : ((v(st_f)>0.5) ? ((v(pad)-v(dly) < -v(vtf)) ? 0 : 1) : ((v(pad)-v(dly) > v(vtr)) ? 1 : 0))
R_st st st_f 1k
C_st st_f vss 20f
B_out out_i vss V = v(vdd)*(v(st_f)>0.5)
R_out out_i out 1k
C_out out vss 50f
.ends dq_rx
