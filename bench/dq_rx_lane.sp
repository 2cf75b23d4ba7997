dq_rx on the interposer trace with both neighbours switching
* ============================================================================
* dq_rx_lane.sp : dq_rx on the coupled trace, PRBS7 at 1.6 Gb/s
* ============================================================================
.include spice/dq_rx.spice
.include channel/trace.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* The codes are set by hand between the hold-side excursion and the first
* peak that this deck prints.  sample is the time from a bit's launch to the
* check of out (trace delay, half a unit interval and the receiver).
.param code_r=21 code_f=21
.param swing=0.4
.param sample=0.85n
.csparam vhalf={vdd/2}
.csparam sample={sample}
.csparam vmid={swing/2}
.option method=gear

* ----------------------------------------------------------------------------
* Supplies, bias and mode
* ----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Ibias  ibias  0  20u
Ven    en     0  {vdd}
Vhalf  half   0  0
Vrst   rst    0  pwl(0 {vdd} 4n {vdd} 4.05n 0)

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
Vtr0   tr0_src 0  {vdd*(code_r-2*floor(code_r/2))}
Vtr1   tr1_src 0  {vdd*(floor(code_r/2)-2*floor(code_r/4))}
Vtr2   tr2_src 0  {vdd*(floor(code_r/4)-2*floor(code_r/8))}
Vtr3   tr3_src 0  {vdd*(floor(code_r/8)-2*floor(code_r/16))}
Vtr4   tr4_src 0  {vdd*(floor(code_r/16)-2*floor(code_r/32))}
Vtr5   tr5_src 0  {vdd*(floor(code_r/32)-2*floor(code_r/64))}
Vtf0   tf0_src 0  {vdd*(code_f-2*floor(code_f/2))}
Vtf1   tf1_src 0  {vdd*(floor(code_f/2)-2*floor(code_f/4))}
Vtf2   tf2_src 0  {vdd*(floor(code_f/4)-2*floor(code_f/8))}
Vtf3   tf3_src 0  {vdd*(floor(code_f/8)-2*floor(code_f/16))}
Vtf4   tf4_src 0  {vdd*(floor(code_f/16)-2*floor(code_f/32))}
Vtf5   tf5_src 0  {vdd*(floor(code_f/32)-2*floor(code_f/64))}
Rtr0   tr0_src tr0 200
Rtr1   tr1_src tr1 200
Rtr2   tr2_src tr2 200
Rtr3   tr3_src tr3 200
Rtr4   tr4_src tr4 200
Rtr5   tr5_src tr5 200
Rtf0   tf0_src tf0 200
Rtf1   tf1_src tf1 200
Rtf2   tf2_src tf2 200
Rtf3   tf3_src tf3 200
Rtf4   tf4_src tf4 200
Rtf5   tf5_src tf5 200

* ----------------------------------------------------------------------------
* Memory drivers
* ----------------------------------------------------------------------------
* 40 ohm drivers with 80 ps edges (20% to 80%).  The victim carries one
* PRBS7 period (x^7 + x^6 + 1, seed 0x7f) from 5 ns, and the neighbours the
* same sequence from seeds 0x2b and 0x55 with aligned edges.
Vdrv   drv_v  0  pwl(0n {swing*0} 8.75n {swing*0} 8.8833n {swing*1} 
+ 9.375n {swing*1} 9.5083n {swing*0} 12.5n {swing*0} 12.6333n {swing*1} 
+ 13.75n {swing*1} 13.8833n {swing*0} 16.25n {swing*0} 16.3833n {swing*1} 
+ 16.875n {swing*1} 17.0083n {swing*0} 17.5n {swing*0} 17.6333n {swing*1} 
+ 18.125n {swing*1} 18.2583n {swing*0} 20n {swing*0} 20.1333n {swing*1} 
+ 22.5n {swing*1} 22.6333n {swing*0} 23.75n {swing*0} 23.8833n {swing*1} 
+ 24.375n {swing*1} 24.5083n {swing*0} 26.25n {swing*0} 26.3833n {swing*1} 
+ 26.875n {swing*1} 27.0083n {swing*0} 27.5n {swing*0} 27.6333n {swing*1} 
+ 28.75n {swing*1} 28.8833n {swing*0} 30n {swing*0} 30.1333n {swing*1} 
+ 31.875n {swing*1} 32.0083n {swing*0} 32.5n {swing*0} 32.6333n {swing*1} 
+ 33.125n {swing*1} 33.2583n {swing*0} 33.75n {swing*0} 33.8833n {swing*1} 
+ 34.375n {swing*1} 34.5083n {swing*0} 35.625n {swing*0} 35.7583n {swing*1} 
+ 38.75n {swing*1} 38.8833n {swing*0} 39.375n {swing*0} 39.5083n {swing*1} 
+ 40n {swing*1} 40.1333n {swing*0} 42.5n {swing*0} 42.6333n {swing*1} 
+ 44.375n {swing*1} 44.5083n {swing*0} 46.25n {swing*0} 46.3833n {swing*1} 
+ 46.875n {swing*1} 47.0083n {swing*0} 48.125n {swing*0} 48.2583n {swing*1} 
+ 48.75n {swing*1} 48.8833n {swing*0} 50n {swing*0} 50.1333n {swing*1} 
+ 51.25n {swing*1} 51.3833n {swing*0} 51.875n {swing*0} 52.0083n {swing*1} 
+ 53.125n {swing*1} 53.2583n {swing*0} 53.75n {swing*0} 53.8833n {swing*1} 
+ 54.375n {swing*1} 54.5083n {swing*0} 55n {swing*0} 55.1333n {swing*1} 
+ 56.25n {swing*1} 56.3833n {swing*0} 56.875n {swing*0} 57.0083n {swing*1} 
+ 59.375n {swing*1} 59.5083n {swing*0} 60n {swing*0} 60.1333n {swing*1} 
+ 61.25n {swing*1} 61.3833n {swing*0} 63.125n {swing*0} 63.2583n {swing*1} 
+ 64.375n {swing*1} 64.5083n {swing*0} 65n {swing*0} 65.1333n {swing*1} 
+ 65.625n {swing*1} 65.7583n {swing*0} 66.875n {swing*0} 67.0083n {swing*1} 
+ 67.5n {swing*1} 67.6333n {swing*0} 68.125n {swing*0} 68.2583n {swing*1} 
+ 70n {swing*1} 70.1333n {swing*0} 70.625n {swing*0} 70.7583n {swing*1} 
+ 72.5n {swing*1} 72.6333n {swing*0} 73.75n {swing*0} 73.8833n {swing*1} 
+ 75n {swing*1} 75.1333n {swing*0} 76.25n {swing*0} 76.3833n {swing*1} 
+ 76.875n {swing*1} 77.0083n {swing*0} 77.5n {swing*0} 77.6333n {swing*1} 
+ 78.125n {swing*1} 78.2583n {swing*0} 78.75n {swing*0} 78.8833n {swing*1} 
+ 79.375n {swing*1} 79.5083n {swing*0} 80n {swing*0} 80.1333n {swing*1} 
+ 84.375n {swing*1} 84.5083n {swing*0})
Vleft  drv_a  0  pwl(0n {swing*0} 5n {swing*0} 5.1333n {swing*1} 
+ 8.125n {swing*1} 8.2583n {swing*0} 11.875n {swing*0} 12.0083n {swing*1} 
+ 12.5n {swing*1} 12.6333n {swing*0} 15.625n {swing*0} 15.7583n {swing*1} 
+ 16.875n {swing*1} 17.0083n {swing*0} 19.375n {swing*0} 19.5083n {swing*1} 
+ 20n {swing*1} 20.1333n {swing*0} 20.625n {swing*0} 20.7583n {swing*1} 
+ 21.25n {swing*1} 21.3833n {swing*0} 23.125n {swing*0} 23.2583n {swing*1} 
+ 25.625n {swing*1} 25.7583n {swing*0} 26.875n {swing*0} 27.0083n {swing*1} 
+ 27.5n {swing*1} 27.6333n {swing*0} 29.375n {swing*0} 29.5083n {swing*1} 
+ 30n {swing*1} 30.1333n {swing*0} 30.625n {swing*0} 30.7583n {swing*1} 
+ 31.875n {swing*1} 32.0083n {swing*0} 33.125n {swing*0} 33.2583n {swing*1} 
+ 35n {swing*1} 35.1333n {swing*0} 35.625n {swing*0} 35.7583n {swing*1} 
+ 36.25n {swing*1} 36.3833n {swing*0} 36.875n {swing*0} 37.0083n {swing*1} 
+ 37.5n {swing*1} 37.6333n {swing*0} 38.75n {swing*0} 38.8833n {swing*1} 
+ 41.875n {swing*1} 42.0083n {swing*0} 42.5n {swing*0} 42.6333n {swing*1} 
+ 43.125n {swing*1} 43.2583n {swing*0} 45.625n {swing*0} 45.7583n {swing*1} 
+ 47.5n {swing*1} 47.6333n {swing*0} 49.375n {swing*0} 49.5083n {swing*1} 
+ 50n {swing*1} 50.1333n {swing*0} 51.25n {swing*0} 51.3833n {swing*1} 
+ 51.875n {swing*1} 52.0083n {swing*0} 53.125n {swing*0} 53.2583n {swing*1} 
+ 54.375n {swing*1} 54.5083n {swing*0} 55n {swing*0} 55.1333n {swing*1} 
+ 56.25n {swing*1} 56.3833n {swing*0} 56.875n {swing*0} 57.0083n {swing*1} 
+ 57.5n {swing*1} 57.6333n {swing*0} 58.125n {swing*0} 58.2583n {swing*1} 
+ 59.375n {swing*1} 59.5083n {swing*0} 60n {swing*0} 60.1333n {swing*1} 
+ 62.5n {swing*1} 62.6333n {swing*0} 63.125n {swing*0} 63.2583n {swing*1} 
+ 64.375n {swing*1} 64.5083n {swing*0} 66.25n {swing*0} 66.3833n {swing*1} 
+ 67.5n {swing*1} 67.6333n {swing*0} 68.125n {swing*0} 68.2583n {swing*1} 
+ 68.75n {swing*1} 68.8833n {swing*0} 70n {swing*0} 70.1333n {swing*1} 
+ 70.625n {swing*1} 70.7583n {swing*0} 71.25n {swing*0} 71.3833n {swing*1} 
+ 73.125n {swing*1} 73.2583n {swing*0} 73.75n {swing*0} 73.8833n {swing*1} 
+ 75.625n {swing*1} 75.7583n {swing*0} 76.875n {swing*0} 77.0083n {swing*1} 
+ 78.125n {swing*1} 78.2583n {swing*0} 79.375n {swing*0} 79.5083n {swing*1} 
+ 80n {swing*1} 80.1333n {swing*0} 80.625n {swing*0} 80.7583n {swing*1} 
+ 81.25n {swing*1} 81.3833n {swing*0} 81.875n {swing*0} 82.0083n {swing*1} 
+ 82.5n {swing*1} 82.6333n {swing*0} 83.125n {swing*0} 83.2583n {swing*1} 
+ 84.375n {swing*1} 84.5083n {swing*0})
Vright drv_b  0  pwl(0n {swing*0} 5n {swing*0} 5.1333n {swing*1} 
+ 8.75n {swing*1} 8.8833n {swing*0} 12.5n {swing*0} 12.6333n {swing*1} 
+ 13.125n {swing*1} 13.2583n {swing*0} 16.25n {swing*0} 16.3833n {swing*1} 
+ 17.5n {swing*1} 17.6333n {swing*0} 20n {swing*0} 20.1333n {swing*1} 
+ 20.625n {swing*1} 20.7583n {swing*0} 21.25n {swing*0} 21.3833n {swing*1} 
+ 21.875n {swing*1} 22.0083n {swing*0} 23.75n {swing*0} 23.8833n {swing*1} 
+ 26.25n {swing*1} 26.3833n {swing*0} 27.5n {swing*0} 27.6333n {swing*1} 
+ 28.125n {swing*1} 28.2583n {swing*0} 30n {swing*0} 30.1333n {swing*1} 
+ 30.625n {swing*1} 30.7583n {swing*0} 31.25n {swing*0} 31.3833n {swing*1} 
+ 32.5n {swing*1} 32.6333n {swing*0} 33.75n {swing*0} 33.8833n {swing*1} 
+ 35.625n {swing*1} 35.7583n {swing*0} 36.25n {swing*0} 36.3833n {swing*1} 
+ 36.875n {swing*1} 37.0083n {swing*0} 37.5n {swing*0} 37.6333n {swing*1} 
+ 38.125n {swing*1} 38.2583n {swing*0} 39.375n {swing*0} 39.5083n {swing*1} 
+ 42.5n {swing*1} 42.6333n {swing*0} 43.125n {swing*0} 43.2583n {swing*1} 
+ 43.75n {swing*1} 43.8833n {swing*0} 46.25n {swing*0} 46.3833n {swing*1} 
+ 48.125n {swing*1} 48.2583n {swing*0} 50n {swing*0} 50.1333n {swing*1} 
+ 50.625n {swing*1} 50.7583n {swing*0} 51.875n {swing*0} 52.0083n {swing*1} 
+ 52.5n {swing*1} 52.6333n {swing*0} 53.75n {swing*0} 53.8833n {swing*1} 
+ 55n {swing*1} 55.1333n {swing*0} 55.625n {swing*0} 55.7583n {swing*1} 
+ 56.875n {swing*1} 57.0083n {swing*0} 57.5n {swing*0} 57.6333n {swing*1} 
+ 58.125n {swing*1} 58.2583n {swing*0} 58.75n {swing*0} 58.8833n {swing*1} 
+ 60n {swing*1} 60.1333n {swing*0} 60.625n {swing*0} 60.7583n {swing*1} 
+ 63.125n {swing*1} 63.2583n {swing*0} 63.75n {swing*0} 63.8833n {swing*1} 
+ 65n {swing*1} 65.1333n {swing*0} 66.875n {swing*0} 67.0083n {swing*1} 
+ 68.125n {swing*1} 68.2583n {swing*0} 68.75n {swing*0} 68.8833n {swing*1} 
+ 69.375n {swing*1} 69.5083n {swing*0} 70.625n {swing*0} 70.7583n {swing*1} 
+ 71.25n {swing*1} 71.3833n {swing*0} 71.875n {swing*0} 72.0083n {swing*1} 
+ 73.75n {swing*1} 73.8833n {swing*0} 74.375n {swing*0} 74.5083n {swing*1} 
+ 76.25n {swing*1} 76.3833n {swing*0} 77.5n {swing*0} 77.6333n {swing*1} 
+ 78.75n {swing*1} 78.8833n {swing*0} 80n {swing*0} 80.1333n {swing*1} 
+ 80.625n {swing*1} 80.7583n {swing*0} 81.25n {swing*0} 81.3833n {swing*1} 
+ 81.875n {swing*1} 82.0083n {swing*0} 82.5n {swing*0} 82.6333n {swing*1} 
+ 83.125n {swing*1} 83.2583n {swing*0} 83.75n {swing*0} 83.8833n {swing*1} 
+ 84.375n {swing*1} 84.5083n {swing*0})
Rdrv   drv_v  near_v 40
Rleft  drv_a  near_a 40
Rright drv_b  near_b 40

* ----------------------------------------------------------------------------
* Trace and pads
* ----------------------------------------------------------------------------
* Plain 200 fF stands for dq_pad at every line end.
Cnear_v near_v 0  200f
Cnear_a near_a 0  200f
Cnear_b near_b 0  200f
Xtrace  near_v near_a near_b pad far_a far_b 0 trace3
Cpad    pad    0  200f
Cfar_a  far_a  0  200f
Cfar_b  far_b  0  200f

* ----------------------------------------------------------------------------
* Receiver and its load
* ----------------------------------------------------------------------------
* 10 fF stands for the dq_deskew input.
X1     pad out en rst half tr0 tr1 tr2 tr3 tr4 tr5 tf0 tf1 tf2 tf3 tf4 tf5 ibias vdd 0 dq_rx
Cload  out    0  10f

.control
set noaskquit
tran 2p 86n
linearize
meas tran i_data avg i(Vdd) from=5.2n to=84.575n
let diff = v(pad) - v(x1.dly)

* victim bits
compose data values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
+ 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
+ 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
+ 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1

* Per bit k (launched at 5 ns + k UI, at the pad about 0.2 ns later) the
* first peak is taken in the 0.35 ns after arrival when the bit differs from
* the one before, and the hold excursion, against the bit's own level, in
* the rest of the bit.  Delays run from the pad crossing swing/2 to out
* crossing vdd/2, to the time step (2 ps).  out is checked at launch +
* sample.  Windows are masks on the time vector, so no .meas output is made.
let ui = 0.625e-9
let t = time
let pad_high = v(pad) gt $&vmid
let out_high = v(out) gt $&vhalf
let first_peak_min = 1
let hold_max = -1
let errors = 0
let delay_min = 1
let delay_max = -1
let k = 1
while k < 127
  let t_arrive = 5.2e-9 + k*ui
  let t_hold = t_arrive + 0.35e-9
  let t_end = t_arrive + ui
  let t_check = 5e-9 + k*ui + $&sample
  let in_edge = (t ge t_arrive - 0.1e-9) and (t le t_hold)
  let in_hold = (t ge t_hold) and (t le t_end)
  let in_out = (t ge t_arrive - 0.1e-9) and (t le t_arrive + 0.9e-9)
  if data[k] = 1
    let against = -vecmin(diff*in_hold + (1 - in_hold))
    if data[k-1] = 0
      let peak = vecmax(diff*in_edge - (1 - in_edge))
      let t_pad = vecmin(t*(in_edge and pad_high) + (1 - (in_edge and pad_high)))
      let after = in_out and (t ge t_pad)
      let t_out = vecmin(t*(after and out_high) + (1 - (after and out_high)))
    end
  else
    let against = vecmax(diff*in_hold - (1 - in_hold))
    if data[k-1] = 1
      let peak = -vecmin(diff*in_edge + (1 - in_edge))
      let t_pad = vecmin(t*(in_edge and not pad_high) + (1 - (in_edge and not pad_high)))
      let after = in_out and (t ge t_pad)
      let t_out = vecmin(t*(after and not out_high) + (1 - (after and not out_high)))
    end
  end
  if data[k] ne data[k-1]
    let first_peak_min = min(first_peak_min, peak)
    let delay_min = min(delay_min, t_out - t_pad)
    let delay_max = max(delay_max, t_out - t_pad)
  end
  let hold_max = max(hold_max, against)
  let level = vecmax(out_high*(t ge t_check)*(t le t_check + 2e-12))
  if level ne data[k]
    let errors = errors + 1
  end
  let k = k + 1
end

let first_peak_mv = first_peak_min*1000
let hold_max_mv = hold_max*1000
let bits_checked = 126
let delay_min_ps = delay_min*1e12
let delay_max_ps = delay_max*1e12
let energy_pj_bit = -i_data*2*$&vhalf*ui*1e12
echo "first_peak_mv = $&first_peak_mv"
echo "hold_max_mv = $&hold_max_mv"
echo "bits_checked = $&bits_checked"
echo "bit_errors = $&errors"
echo "delay_min_ps = $&delay_min_ps"
echo "delay_max_ps = $&delay_max_ps"
echo "energy_pj_bit = $&energy_pj_bit"
quit
.endc
.end
