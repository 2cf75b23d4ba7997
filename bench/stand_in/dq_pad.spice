* ============================================================================
* dq_pad.spice : stand-in, lumped pad capacitance
* ============================================================================
.subckt dq_pad pad vdd vss
C1 pad vss 200f
.ends dq_pad
