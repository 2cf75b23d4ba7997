dq_rx trip points against the tr and tf codes
* ============================================================================
* dq_rx_trip.sp : rising and falling trip points of dq_rx
* ============================================================================
.include spice/dq_rx.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* sweep=0 measures code_r and code_f.  sweep=1 measures all 64 codes of each
* side and prints the tables with step_max_mv, range_r_mv and range_f_mv.
.param code_r=20 code_f=20 sweep=0
.param cm=0.2
.csparam sweep={sweep}
.csparam vhalf={vdd/2}

* ----------------------------------------------------------------------------
* Supplies, bias and mode
* ----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Ibias  ibias  0  20u
Ven    en     0  {vdd}
Vhalf  half   0  0
Vrst   rst    0  0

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
* Difference sweep
* ----------------------------------------------------------------------------
* tau is about 0.2 ns, so the pad alone cannot sweep pad - dly slowly, and a
* ramp fast enough to pass through the RC reads 40 mV of comparator delay as
* trip.  dly is therefore forced from the bench (the RC is bypassed), both
* inputs move about cm, and each trip is taken from a DC sweep that follows
* the present state up to the fold where out flips.
* Vscan runs 10 coarse points from start to open, then fine points of step
* volts each.  This keeps the grid at 0.1 mV near the trip for a sixth of the
* points of a uniform sweep.
Vscan  scan   0  0
Vstart start  0  -0.4
Vopen  open   0  -0.4
Vstep  step   0  0.1m
Bdiff  diff   0  V = v(scan) < 10 ? v(start) + 0.1*v(scan)*(v(open) - v(start)) : v(open) + (v(scan) - 10)*v(step)
Vcm    cmn    0  {cm}
Epad   padsrc cmn diff 0 0.5
Rpad   padsrc pad 40
Edly   x1.dly cmn diff 0 -0.5
Cpad   pad    0  200f

* ----------------------------------------------------------------------------
* Receiver and its load
* ----------------------------------------------------------------------------
* 10 fF stands for the dq_deskew input.
X1     pad out en rst half tr0 tr1 tr2 tr3 tr4 tr5 tf0 tf1 tf2 tf3 tf4 tf5 ibias vdd 0 dq_rx
Cload  out    0  10f

.control
set noaskquit

* ----------------------------------------------------------------------------
* One pair of codes
* ----------------------------------------------------------------------------
if sweep = 0
  dc Vscan 0 8010 1
  let vd = v(pad) - v(x1.dly)
  meas dc trip_r_v find vd when v(out)=$&vhalf rise=1
  let trip_r_mv = trip_r_v*1000
  echo "trip_r_mv = $&trip_r_mv"
  destroy
  alter vstart dc = 0.4
  alter vopen dc = 0.4
  alter vstep dc = -0.1m
  dc Vscan 0 8010 1
  let vd = v(pad) - v(x1.dly)
  meas dc trip_f_v find vd when v(out)=$&vhalf fall=1
  let trip_f_mv = -trip_f_v*1000
  echo "trip_f_mv = $&trip_f_mv"
  quit
end

* ----------------------------------------------------------------------------
* All codes
* ----------------------------------------------------------------------------
* The rising side runs with tf at 0 and the falling side with tr at 0, so a
* sweep that starts 60 mV on the far side of zero has one stable state, even
* on a mismatch sample whose offset moves both trips by 20 mV or more.  The
* fine window opens 2 mV below the trip of the code before and spans 16 mV.
* A fold in the coarse points or beyond the window repeats the code with a
* full fine sweep, and the count of repeats is printed as retries.
let table_r = vector(64)
let table_f = vector(64)
let open_r = -0.01
let open_f = 0.01
let retries = 0
let k = 0
while k < 64
  let bit = 0
  let rest = k
  while bit < 6
    let level = $&vhalf*2*(rest - 2*floor(rest/2))
    alter vtr$&bit = $&level
    alter vtf$&bit = 0
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  alter vstart dc = -0.06
  alter vopen dc = $&open_r
  alter vstep dc = 0.1m
  dc Vscan 0 170 1
  let vd = v(pad) - v(x1.dly)
  let trip_r_v = 1
  let at_r = -1
  meas dc trip_r_v find vd when v(out)=$&vhalf rise=1
  meas dc at_r find v(diff) when v(out)=$&vhalf rise=1
  if at_r < open_r
    destroy
    let retries = retries + 1
    alter vopen dc = -0.06
    dc Vscan 0 4510 1
    let vd = v(pad) - v(x1.dly)
    meas dc trip_r_v find vd when v(out)=$&vhalf rise=1
    meas dc at_r find v(diff) when v(out)=$&vhalf rise=1
  end
  let table_r[k] = trip_r_v*1000
  let open_r = at_r - 0.002
  destroy

  let bit = 0
  let rest = k
  while bit < 6
    let level = $&vhalf*2*(rest - 2*floor(rest/2))
    alter vtf$&bit = $&level
    alter vtr$&bit = 0
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  alter vstart dc = 0.06
  alter vopen dc = $&open_f
  alter vstep dc = -0.1m
  dc Vscan 0 170 1
  let vd = v(pad) - v(x1.dly)
  let trip_f_v = -1
  let at_f = 1
  meas dc trip_f_v find vd when v(out)=$&vhalf fall=1
  meas dc at_f find v(diff) when v(out)=$&vhalf fall=1
  if at_f > open_f
    destroy
    let retries = retries + 1
    alter vopen dc = 0.06
    dc Vscan 0 4510 1
    let vd = v(pad) - v(x1.dly)
    meas dc trip_f_v find vd when v(out)=$&vhalf fall=1
    meas dc at_f find v(diff) when v(out)=$&vhalf fall=1
  end
  let table_f[k] = -trip_f_v*1000
  let open_f = at_f + 0.002
  destroy

  let value = table_r[k]
  echo "trip_r_mv_$&k = $&value"
  let value = table_f[k]
  echo "trip_f_mv_$&k = $&value"
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Summary
* ----------------------------------------------------------------------------
let step_max_mv = 0
let step_min_mv = 1000
let k = 0
while k < 63
  let step_r = table_r[k+1] - table_r[k]
  let step_f = table_f[k+1] - table_f[k]
  if step_r > step_max_mv
    let step_max_mv = step_r
  end
  if step_f > step_max_mv
    let step_max_mv = step_f
  end
  if step_r < step_min_mv
    let step_min_mv = step_r
  end
  if step_f < step_min_mv
    let step_min_mv = step_f
  end
  let k = k + 1
end
let range_r_mv = table_r[63] - table_r[0]
let range_f_mv = table_f[63] - table_f[0]
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "range_r_mv = $&range_r_mv"
echo "range_f_mv = $&range_f_mv"
echo "retries = $&retries"
quit
.endc
.end
