channel_step : step and single-bit pulse through one trace
* ============================================================================
* channel_step.sp : far-end step and 625 ps pulse, 40 ohm driver
* ============================================================================
.include channel/trace.spice

* ----------------------------------------------------------------------------
* Memory drivers
* ----------------------------------------------------------------------------
* 80 ps from 20% to 80% is a 133 ps full ramp.  The pulse is 625 ps wide
* between its 50% points.
V_STEP  src_step  0 pwl(0 0 0.2n 0 0.3333n 0.4)
V_PULSE src_pulse 0 pwl(0 0 0.2n 0 0.3333n 0.4 0.825n 0.4 0.9583n 0)
R_DRV_STEP  src_step  near_step  40
R_DRV_PULSE src_pulse near_pulse 40

* ----------------------------------------------------------------------------
* Traces with pad and ESD capacitance at both ends
* ----------------------------------------------------------------------------
C_NEAR_STEP  near_step  0 200f
X_LINE_STEP  near_step  far_step  0 trace1
C_FAR_STEP   far_step   0 200f
C_NEAR_PULSE near_pulse 0 200f
X_LINE_PULSE near_pulse far_pulse 0 trace1
C_FAR_PULSE  far_pulse  0 200f

.tran 1p 8n

.control
run

* step
meas tran t_10 when v(far_step)=0.04 rise=1
meas tran t_90 when v(far_step)=0.36 rise=1
meas tran t_20 when v(far_step)=0.08 rise=1
meas tran t_80 when v(far_step)=0.32 rise=1
meas tran t_50 when v(far_step)=0.2 rise=1
meas tran step_peak max v(far_step) from=0.2n to=8n
let step_peak_at = vecmax(time*(v(far_step) ge vecmax(v(far_step))))
let rise_ps = (t_90 - t_10)*1e12
let rise_2080_ps = (t_80 - t_20)*1e12
let delay_ps = (t_50 - 0.2667e-9)*1e12
let overshoot_pct = 100*(step_peak - 0.4)/0.4
echo "rise_ps = $&rise_ps"
echo "rise_2080_ps = $&rise_2080_ps"
echo "delay_ps = $&delay_ps"
echo "overshoot_pct = $&overshoot_pct"

* ringing
* The far end shows one overshoot and no second peak, because the trace
* damps the -0.11 source reflection below the skin-effect tail.  The period
* is taken as two near-end round trips, from the launch to the return of the
* far-end reflection (midway from the 0.25 V plateau to 0.4 V).
meas tran t_launch when v(near_step)=0.125 rise=1
meas tran t_return when v(near_step)=0.325 rise=1
meas tran t_settle when v(far_step)=0.404 fall=1
let round_trip_ps = (t_return - t_launch)*1e12
let ring_period_ps = 2*round_trip_ps
let overshoot_after_ps = (step_peak_at - t_50)*1e12
let settle_1pct_ps = (t_settle - t_50)*1e12
echo "overshoot_after_ps = $&overshoot_after_ps"
echo "settle_1pct_ps = $&settle_1pct_ps"
echo "round_trip_ps = $&round_trip_ps"
echo "ring_period_ps = $&ring_period_ps"

* pulse
meas tran pulse_peak max v(far_pulse) from=0.2n to=8n
meas tran pulse_min  min v(far_pulse) from=1n to=8n
let pulse_peak_mv = pulse_peak*1e3
let pulse_undershoot_mv = pulse_min*1e3
echo "pulse_peak_mv = $&pulse_peak_mv"
echo "pulse_undershoot_mv = $&pulse_undershoot_mv"

set wr_singlescale
set wr_vecnames
wrdata channel_step.dat v(far_step) v(far_pulse) v(near_step) v(near_pulse)
.endc
.end
