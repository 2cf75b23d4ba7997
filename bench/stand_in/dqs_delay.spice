* ============================================================================
* dqs_delay.spice : stand-in, code-weighted RC delay
* ============================================================================
* The delay follows the parameters crs_code and fin_code, set by the bench,
* since a resistor can't follow a node voltage. 0.69 RC is the 50% delay.
.subckt dqs_delay in inb c0 c1 c2 f0 f1 f2 f3 half clk clkb vdd vss
R1 in m1 {(100 + crs_code*120 + fin_code*10)*14.49}
C1 m1 vss 100f
R2 inb m2 {(100 + crs_code*120 + fin_code*10)*14.49}
C2 m2 vss 100f
B1 o1 vss V = v(vdd)*(v(m1)>0.5*v(vdd))
B2 o2 vss V = v(vdd)*(v(m2)>0.5*v(vdd))
R3 o1 clk 300
R4 o2 clkb 300
C3 clk vss 40f
C4 clkb vss 40f
.ends dqs_delay
