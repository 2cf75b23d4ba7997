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
* sweep=2 finds, on each side, the lowest and the highest code whose trip
* lies between hold and peak (mV), then measures the code extra from open
* (mV), and prints the trips it measured.
.param code_r=20 code_f=20 sweep=0
.param hold_r=0 peak_r=0 extra_r=-1 open_r=0 hold_f=0 peak_f=0 extra_f=-1 open_f=0
.param cm=0.2
.csparam sweep={sweep}
.csparam hold_r={hold_r} peak_r={peak_r} extra_r={extra_r} start_r={open_r}
.csparam hold_f={hold_f} peak_f={peak_f} extra_f={extra_f} start_f={open_f}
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
* Window edges
* ----------------------------------------------------------------------------
* Both sides run in the coordinate u, the difference signed so that the trip
* is approached from below.  Setting one more DAC bit never lowers a trip,
* so the start of an aligned block of 8 codes has the lowest trip of the
* block and its end the highest.  From the bottom, code 0 is measured and
* then block ends until one lies above hold, and that block is measured
* upward until the first passing code.  From the top, block starts are
* measured until one lies below peak, and that block is measured downward.
* A code next to the code before is swept from 1 mV (upward) or 10 mV
* (downward) below that code's trip.  Any other code is first located on a
* 2 mV grid from the trip of a code whose bits it holds and then measured on
* the 0.1 mV grid.  A fold among the coarse points repeats the sweep from the
* coarse point under it, and a code without a fold after four sweeps is left
* out of the printout.
if sweep = 2
  let sg = 1
  let hold = 0
  let peak = 0
  let extra = 0
  let begin = 0
  let phase = 0
  let probe = 0
  let low = 64
  let last_k = -1
  let last_u = 0
  let below_u = 0
  let above_u = 0
  let low_u = 0
  let go = 0
  let far = 0
  let open_u = 0
  let bit = 0
  let rest = 0
  let level = 0
  let pass = 0
  let tries = 0
  let fine = 0
  let done = 0
  let at_u = 0
  let value = 0
  let span = 0
  let passing = 0
  let was = 0
  let k = 0
  let side = 0
  while side < 2
    let sg = 1 - 2*side
    let hold = hold_r
    let peak = peak_r
    let extra = extra_r
    let begin = start_r/1000
    if side = 1
      let hold = hold_f
      let peak = peak_f
      let extra = extra_f
      let begin = start_f/1000
    end
    let phase = 0
    if peak < hold + 1e-6
      let phase = 2
    end
    let probe = 0
    let k = 0
    let low = 64
    let last_k = -1
    let above_u = -1
    while phase < 3
      let go = 1
      let far = 0
      if phase = 0
        let open_u = last_u - 0.001
        if k = 0
          let open_u = -0.01
        end
        if abs(k - 1 - last_k) > 0.5
          let far = 1
          let open_u = below_u
        end
      end
      if phase = 1
        let open_u = last_u - 0.01
        if probe = 1
          let far = 1
          let open_u = above_u - 0.06
          if open_u < low_u
            let open_u = low_u
          end
        end
        if probe = 0
          if abs(k + 1 - last_k) > 0.5
            let far = 1
            let open_u = last_u
          end
        end
      end
      if phase = 2
        let k = extra
        let far = 1
        let open_u = begin
        if extra < 0
          let go = 0
        end
      end

      if go = 1
        let bit = 0
        let rest = k
        while bit < 6
          let level = $&vhalf*2*(rest - 2*floor(rest/2))
          if side = 0
            alter vtr$&bit = $&level
            alter vtf$&bit = 0
          else
            alter vtf$&bit = $&level
            alter vtr$&bit = 0
          end
          let rest = floor(rest/2)
          let bit = bit + 1
        end
        let level = -0.06*sg
        alter vstart dc = $&level
        if side = 0
          stop when v(out) > $&vhalf
        else
          stop when v(out) < $&vhalf
        end
        let pass = far
        let tries = 0
        while pass > -1
          let fine = 1e-4 + 1.9e-3*pass
          let level = fine*sg
          alter vstep dc = $&level
          let done = 0
          while done = 0
            let level = open_u*sg
            alter vopen dc = $&level
            dc Vscan 0 1010 1
            let vd = v(pad) - v(x1.dly)
            let trip_v = sg
            let at_v = -sg
            if side = 0
              meas dc trip_v find vd when v(out)=$&vhalf rise=1
              meas dc at_v find v(diff) when v(out)=$&vhalf rise=1
            else
              meas dc trip_v find vd when v(out)=$&vhalf fall=1
              meas dc at_v find v(diff) when v(out)=$&vhalf fall=1
            end
            let at_u = at_v*sg
            let value = trip_v*sg*1000
            destroy
            let done = 1
            if at_u < open_u
              let done = 0
              let tries = tries + 1
              if value < 999
                let span = (open_u + 0.06)/10
                let open_u = -0.06 + span*floor((at_u + 0.06)/span)
              else
                let open_u = open_u + 1000*fine - 0.001
              end
              if tries > 3
                let done = 1
              end
            end
          end
          if pass = 1
            let open_u = open_u + fine*floor((at_u - open_u)/fine) - 1e-4
          end
          let pass = pass - 1
        end
        delete all

        if tries < 4
          if side = 0
            echo "trip_r_mv_$&k = $&value"
          else
            echo "trip_f_mv_$&k = $&value"
          end
        end
        let last_k = k
        let last_u = at_u
      end

      let passing = (value gt hold)*(value lt peak)
      let was = phase
      if was = 0
        if probe = 1
          if value > hold
            let probe = 0
            let k = k - 7
            if k = 0
              let k = 1
            end
          else
            let below_u = at_u
            let k = k + 8
          end
        else
          if passing > 0
            let low = k
            let low_u = at_u
            let phase = 1
            let probe = 1
            let k = 56
            if low > 55
              let probe = 0
              let k = 63
            end
          else
            if k = 0
              let probe = 1
              let below_u = at_u
              let k = 7
            else
              let k = k + 1
            end
          end
        end
        if k > 63
          let phase = 2
        end
        if low = 63
          let phase = 2
        end
      end
      if was = 1
        if probe = 1
          if value < peak
            let probe = 0
            let k = k + 7
          else
            let above_u = at_u
            let k = k - 8
            if k < low + 1
              let probe = 0
              let k = k + 7
            end
          end
        else
          let k = k - 1
          if passing > 0
            let phase = 2
          end
          if k < low + 1
            let phase = 2
          end
        end
      end
      if was = 2
        let phase = 3
      end
      if phase = 1
        if k < low + 1
          let phase = 2
        end
      end
    end
    let side = side + 1
  end
  quit
end

* ----------------------------------------------------------------------------
* All codes
* ----------------------------------------------------------------------------
* The rising side runs with tf at 0 and the falling side with tr at 0, so a
* sweep that starts 60 mV on the far side of zero has one stable state, even
* on a mismatch sample whose offset moves both trips by 20 mV or more.  The
* fine points of a code continue the grid of the code before, 0.1 mV apart
* from 2 mV below its trip, and a breakpoint on out ends the sweep at the
* fold, because the jump to the other state costs more Newton iterations
* than all the points before it.  The sweep starts 1 mV below the trip of
* the code before and repeats from 2 mV below where a fold lies in between.
* A fold outside the first 16 mV of the grid repeats the code on a grid
* continued from the start, from the coarse point under the fold or from
* the start itself where the coarse points of that repeat jump early, and
* the count of these repeats is printed as retries.
let table_r = vector(64)
let table_f = vector(64)
let open_r = -0.01
let open_f = 0.01
let retries = 0
let first = 0
let last_open = 0
let found = 0
let span = 0
let below = 0
let above = 0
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
  alter vstep dc = 0.1m
  stop when v(out) > $&vhalf
  let first = open_r + 0.001
  let last_open = first
  alter vopen dc = $&first
  dc Vscan 0 1010 1
  let vd = v(pad) - v(x1.dly)
  let trip_r_v = 1
  let at_r = -1
  meas dc trip_r_v find vd when v(out)=$&vhalf rise=1
  meas dc at_r find v(diff) when v(out)=$&vhalf rise=1
  if at_r < first
    if trip_r_v < 1
      destroy
      let last_open = open_r
      alter vopen dc = $&open_r
      dc Vscan 0 1010 1
      let vd = v(pad) - v(x1.dly)
      meas dc trip_r_v find vd when v(out)=$&vhalf rise=1
      meas dc at_r find v(diff) when v(out)=$&vhalf rise=1
    end
  end
  let full = (at_r lt open_r) + (at_r gt (open_r + 0.016))
  if full > 0
    let found = trip_r_v lt 1
    let below = at_r - 0.002
    if at_r < open_r
      let span = (last_open + 0.06)/10
      let below = -0.06 + span*floor((at_r + 0.06)/span)
    end
    let below = -0.06 + 1e-4*floor((below + 0.06)/1e-4)
    if found < 1
      let below = -0.06
    end
    destroy
    let retries = retries + 1
    alter vopen dc = $&below
    dc Vscan 0 4510 1
    let vd = v(pad) - v(x1.dly)
    meas dc trip_r_v find vd when v(out)=$&vhalf rise=1
    meas dc at_r find v(diff) when v(out)=$&vhalf rise=1
    if at_r < below
      destroy
      alter vopen dc = -0.06
      dc Vscan 0 4510 1
      let vd = v(pad) - v(x1.dly)
      meas dc trip_r_v find vd when v(out)=$&vhalf rise=1
      meas dc at_r find v(diff) when v(out)=$&vhalf rise=1
    end
  end
  delete all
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
  alter vstep dc = -0.1m
  stop when v(out) < $&vhalf
  let first = open_f - 0.001
  let last_open = first
  alter vopen dc = $&first
  dc Vscan 0 1010 1
  let vd = v(pad) - v(x1.dly)
  let trip_f_v = -1
  let at_f = 1
  meas dc trip_f_v find vd when v(out)=$&vhalf fall=1
  meas dc at_f find v(diff) when v(out)=$&vhalf fall=1
  if at_f > first
    if trip_f_v > -1
      destroy
      let last_open = open_f
      alter vopen dc = $&open_f
      dc Vscan 0 1010 1
      let vd = v(pad) - v(x1.dly)
      meas dc trip_f_v find vd when v(out)=$&vhalf fall=1
      meas dc at_f find v(diff) when v(out)=$&vhalf fall=1
    end
  end
  let full = (at_f gt open_f) + (at_f lt (open_f - 0.016))
  if full > 0
    let found = trip_f_v gt -1
    let above = at_f + 0.002
    if at_f > open_f
      let span = (0.06 - last_open)/10
      let above = 0.06 - span*floor((0.06 - at_f)/span)
    end
    let above = 0.06 - 1e-4*floor((0.06 - above)/1e-4)
    if found < 1
      let above = 0.06
    end
    destroy
    let retries = retries + 1
    alter vopen dc = $&above
    dc Vscan 0 4510 1
    let vd = v(pad) - v(x1.dly)
    meas dc trip_f_v find vd when v(out)=$&vhalf fall=1
    meas dc at_f find v(diff) when v(out)=$&vhalf fall=1
    if at_f > above
      destroy
      alter vopen dc = 0.06
      dc Vscan 0 4510 1
      let vd = v(pad) - v(x1.dly)
      meas dc trip_f_v find vd when v(out)=$&vhalf fall=1
      meas dc at_f find v(diff) when v(out)=$&vhalf fall=1
    end
  end
  delete all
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
