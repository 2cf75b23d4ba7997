run_deck test deck: an RC step with one measure that must fail
* ============================================================================
* search.sp : RC step, one crossing found and one never reached
* ============================================================================
.param tau=1n
V_IN in 0 PWL(0 0 1p 1)
R_1 in out 1k
C_1 out 0 {tau / 1k}
.control
tran 5p 5n
meas tran t_half when v(out)=0.5 rise=1
meas tran t_never when v(out)=2 rise=1
let half_ps = t_half * 1e12
echo "half_ps = $&half_ps"
.endc
.end
