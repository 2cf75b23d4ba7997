* ============================================================================
* dqs_rx.spice : stand-in, differential comparator
* ============================================================================
.subckt dqs_rx padp padn en ibias out outb vdd vss
Rb ibias vss 1meg
B1 o1 vss V = (v(en)>0.9 && v(padp)>v(padn)) ? v(vdd) : 0
R1 o1 out 1k
C1 out vss 60f
B2 o2 vss V = v(vdd) - v(o1)
R2 o2 outb 1k
C2 outb vss 60f
.ends dqs_rx
