* ============================================================================
* dqs_delay.spice : stand-in, code-weighted transmission-line delay
* ============================================================================
* The delay follows the parameters coarse and fine, set by the bench, since a
* line's delay can't follow a node voltage.
.subckt dqs_delay in inb c0 c1 c2 f0 f1 f2 f3 half clk clkb vdd vss
T1 in vss m1 vss Z0=1k TD={100p + coarse*120p + fine*10p}
R1 m1 vss 1k
T2 inb vss m2 vss Z0=1k TD={100p + coarse*120p + fine*10p}
R2 m2 vss 1k
B1 o1 vss V = v(vdd)*(v(m1)>0.5*v(vdd))
B2 o2 vss V = v(vdd)*(v(m2)>0.5*v(vdd))
R3 o1 clk 300
R4 o2 clkb 300
C3 clk vss 40f
C4 clkb vss 40f
.ends dqs_delay
