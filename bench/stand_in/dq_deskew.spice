* ============================================================================
* dq_deskew.spice : stand-in, fixed delay
* ============================================================================
.subckt dq_deskew in out d0 d1 d2 d3 d4 vdd vss
T1 in vss mid vss Z0=1k TD=100p
R1 mid vss 1k
B1 out_i vss V = v(vdd)*(v(mid)>0.5*v(vdd))
R2 out_i out 500
C2 out vss 40f
.ends dq_deskew
