dqs_rx and dqs_gate: strobe frame through receiver and gate
* ============================================================================
* dqs_rx.sp : strobe receiver and gate, delay, duty and runts
* ============================================================================

.include spice/dqs_rx.spice
.include spice/dqs_gate.spice

.param swing  = 0.4
.param period = 1.25n
.param edge   = 133p
.param high   = {period/2 - edge}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd_rx   vdd_rx   0 {vdd}
Vdd_gate vdd_gate 0 {vdd}
Ibias    ibias    0 20u

* ----------------------------------------------------------------------------
* Strobe pair
* ----------------------------------------------------------------------------
* Each pad sums a release step and two 16-cycle bursts. Both pads sit at half
* the swing until 4 ns (released pair), then padp low and padn high.
* Edges are 80 ps from 20 to 80 %, so the linear ramp is 133 ps.
Vp_rel   p1  0  pwl(0 {swing/2} 3.9n {swing/2} 4n 0)
Vp_one   p2  p1 pulse(0 {swing} 19n {edge} {edge} {high} {period} 16)
Vp_two   sp  p2 pulse(0 {swing} 60n {edge} {edge} {high} {period} 16)
Vn_rel   n1  0  pwl(0 {swing/2} 3.9n {swing/2} 4n {swing})
Vn_one   n2  n1 pulse(0 {-swing} 19n {edge} {edge} {high} {period} 16)
Vn_two   sn  n2 pulse(0 {-swing} 60n {edge} {edge} {high} {period} 16)
Rsrc_p   sp  padp 40
Rsrc_n   sn  padn 40
Cpad_p   padp 0 200f
Cpad_n   padn 0 200f

* ----------------------------------------------------------------------------
* Control inputs
* ----------------------------------------------------------------------------
* en rises at 1 ns, so the first toggle sees 18 ns of bias settling.
* gate_en opens 7.3 ns before the first toggle of burst one and closes
* 6.3 ns into its static postamble. In burst two it rises and falls
* 0.4 ns into cycles 5 and 13, while the strobe is high, so eight whole
* pulses (cycles 6 to 13) must pass.
Ven    en_s   0 pwl(0 0 1n 0 1.05n {vdd})
Ren    en_s   en 200
Vgate  gate_s 0 pwl(0 0 11.7n 0 11.75n {vdd} 45.3n {vdd} 45.35n 0
+                   65.4n 0 65.45n {vdd} 75.4n {vdd} 75.45n 0)
Rgate  gate_s gate_en 200

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xrx   padp padn en ibias strobe strobeb vdd_rx 0 dqs_rx
Xgate strobe strobeb gate_en out outb vdd_gate 0 dqs_gate

* dqs_delay input, one inverter gate a side. The route's wire load is
* inside dqs_gate (Cw_out, Cw_outb).
Cload_out  out  0 20f
Cload_outb outb 0 20f

.options method=gear maxstep=5p

.control
set sfx = ""
foreach swing_value 0.4 0.2
  if $swing_value = 0.2
    set sfx = "_200mv"
  end
  alterparam swing=$swing_value
  reset
  tran 1p 84n

  * power, idle current and bias settling on the simulator's own steps
  let n      = length(time)
  let dtr    = time[1,n-1] - time[0,n-2]
  let tr     = time[0,n-2]
  let vsup   = v(vdd_rx)[0]
  let irx    = (i(vdd_rx)[0,n-2] + i(vdd_rx)[1,n-1])/2
  let igate  = (i(vdd_gate)[0,n-2] + i(vdd_gate)[1,n-1])/2
  let w      = (tr ge 19n)*(tr lt 39n)
  let power_rx_mw   = -mean(irx*w*dtr)/mean(w*dtr)*vsup*1e3
  let power_gate_mw = -mean(igate*w*dtr)/mean(w*dtr)*vsup*1e3
  let power_mw      = power_rx_mw + power_gate_mw
  let w      = (tr ge 0.5n)*(tr lt 0.9n)
  let idle_uw    = -mean(irx*w*dtr)/mean(w*dtr)*vsup*1e6
  let out_idle   = mean(v(out)[0,n-2]*w*dtr)/mean(w*dtr)
  let outb_idle  = mean(v(outb)[0,n-2]*w*dtr)/mean(w*dtr)
  let w      = (tr ge 17n)*(tr lt 18n)
  let bias_final = mean(v(xrx.bias)[0,n-2]*w*dtr)/mean(w*dtr)
  let bias_settle_ns = (vecmax((abs(v(xrx.bias) - bias_final) gt 0.01)*time) - 1n)*1e9
  foreach figure power_rx_mw power_gate_mw power_mw idle_uw out_idle outb_idle bias_settle_ns
    let $figure$sfx = $figure
    print $figure$sfx
  end
  set vdd_value = "$&vsup"

  * waveforms on a uniform grid from here on
  linearize v(padp) v(padn) v(strobe) v(out) v(outb)
  let half  = $vdd_value/2
  let n     = length(time)
  let dt    = time[1] - time[0]
  let ta    = time[0,n-2]
  let dpad  = v(padp) - v(padn)

  * crossings, interpolated inside each step
  let a     = dpad[0,n-2]
  let b     = dpad[1,n-1]
  let pad_t = ta + a/(a - b + (a eq b))*dt
  let pad_r = (a lt 0)*(b ge 0)
  let pad_f = (a ge 0)*(b lt 0)
  let a     = v(out)[0,n-2] - half
  let b     = v(out)[1,n-1] - half
  let out_t = ta + a/(a - b + (a eq b))*dt
  let out_r = (a lt 0)*(b ge 0)
  let out_f = (a ge 0)*(b lt 0)
  let a     = v(outb)[0,n-2] - half
  let b     = v(outb)[1,n-1] - half
  let ob_t  = ta + a/(a - b + (a eq b))*dt
  let ob_r  = (a lt 0)*(b ge 0)
  let ob_f  = (a ge 0)*(b lt 0)
  let a     = v(strobe)[0,n-2] - half
  let b     = v(strobe)[1,n-1] - half
  let st_t  = ta + a/(a - b + (a eq b))*dt
  let st_r  = (a lt 0)*(b ge 0)
  let st_f  = (a ge 0)*(b lt 0)

  * delay and skew at cycle 8 of burst one
  let w     = ta gt 29n
  let t_pr  = vecmin(pad_r*w*pad_t + (1 - pad_r*w))
  let t_pf  = vecmin(pad_f*w*pad_t + (1 - pad_f*w))
  let w     = ta gt t_pr
  let t_or  = vecmin(out_r*w*out_t + (1 - out_r*w))
  let t_obf = vecmin(ob_f*w*ob_t + (1 - ob_f*w))
  let t_sr  = vecmin(st_r*w*st_t + (1 - st_r*w))
  let w     = ta gt t_pf
  let t_of  = vecmin(out_f*w*out_t + (1 - out_f*w))
  let t_obr = vecmin(ob_r*w*ob_t + (1 - ob_r*w))
  let t_sf  = vecmin(st_f*w*st_t + (1 - st_f*w))
  let delay_rise_ps = (t_or - t_pr)*1e12
  let delay_fall_ps = (t_of - t_pf)*1e12
  let delay_ps      = (delay_rise_ps + delay_fall_ps + abs(delay_rise_ps - delay_fall_ps))/2
  let rx_rise_ps    = (t_sr - t_pr)*1e12
  let rx_fall_ps    = (t_sf - t_pf)*1e12
  let skew_rise_ps  = (t_obf - t_or)*1e12
  let skew_fall_ps  = (t_obr - t_of)*1e12
  let skew_ps       = (abs(skew_rise_ps) + abs(skew_fall_ps) + abs(abs(skew_rise_ps) - abs(skew_fall_ps)))/2

  * duty-cycle error, high minus low time, mean of cycles 6 to 13
  * For any delay from 0.1 to 0.7 ns the window starts and ends while out is
  * low, so it holds whole pulses.
  let w      = (ta gt 26.6n)*(ta lt 36.6n)
  let t_high = (mean(out_f*w*out_t) - mean(out_r*w*out_t))*(n-1)
  let dcd_ps = (2*t_high - 10n)/8*1e12

  * pulses passed, burst one and burst two
  let one         = ta lt 57n
  let pulses      = mean(out_r*one)*(n-1)
  let pulses_late = mean(out_r*(1 - one))*(n-1)

  * runts, partial swings and pulses under 70 % of a half period
  let lo      = v(out) gt 0.2*$vdd_value
  let hi      = v(out) gt 0.8*$vdd_value
  let lo_r    = (lo[1,n-1] - lo[0,n-2]) gt 0.5
  let hi_r    = (hi[1,n-1] - hi[0,n-2]) gt 0.5
  let partial = (mean(lo_r) - mean(hi_r))*(n-1)
  let k       = floor(0.7*625p/dt)
  let up      = v(out) gt half
  let narrow  = mean(out_r[0,n-2-k]*(1 - up[k+1,n-1]))*(n-1-k)
  let runts   = partial + narrow

  foreach figure delay_rise_ps delay_fall_ps delay_ps rx_rise_ps rx_fall_ps dcd_ps skew_rise_ps skew_fall_ps skew_ps pulses pulses_late runts
    let $figure$sfx = $figure
    print $figure$sfx
  end
end
.endc

.end
