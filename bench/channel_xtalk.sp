channel_xtalk : far-end crosstalk on a quiet victim
* ============================================================================
* channel_xtalk.sp : victim far-end crosstalk, both neighbours switching
* ============================================================================
.include channel/trace.spice

* ----------------------------------------------------------------------------
* Memory drivers
* ----------------------------------------------------------------------------
* 80 ps from 20% to 80% is a 133 ps full ramp.  Both neighbours rise at
* 0.2 ns and fall at 3.2 ns, and the victim is held low.
V_VICTIM src_v 0 dc 0
V_AGGR_A src_a 0 pwl(0 0 0.2n 0 0.3333n 0.4 3.2n 0.4 3.3333n 0)
V_AGGR_B src_b 0 pwl(0 0 0.2n 0 0.3333n 0.4 3.2n 0.4 3.3333n 0)
R_DRV_V src_v near_v 40
R_DRV_A src_a near_a 40
R_DRV_B src_b near_b 40

* ----------------------------------------------------------------------------
* Trace with pad and ESD capacitance at every end
* ----------------------------------------------------------------------------
* Plain C stands for the pad cell here.
C_NEAR_V near_v 0 200f
C_NEAR_A near_a 0 200f
C_NEAR_B near_b 0 200f
X_TRIO   near_v near_a near_b far_v far_a far_b 0 trace3
C_FAR_V  far_v  0 200f
C_FAR_A  far_a  0 200f
C_FAR_B  far_b  0 200f

.tran 1p 6n

.control
run
meas tran victim_max max v(far_v) from=0 to=6n
meas tran victim_min min v(far_v) from=0 to=6n
let peak = victim_max
if abs(victim_min) > victim_max
  let peak = abs(victim_min)
end
let xtalk = 100*peak/0.4
echo "xtalk_pct = $&xtalk"

set wr_singlescale
set wr_vecnames
wrdata channel_xtalk.dat v(far_v) v(far_a) v(near_v)
.endc
.end
