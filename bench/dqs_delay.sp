* dqs_delay testbench
* ============================================================================
* dqs_delay.sp : strobe delay per code, steps, duty cycle, power
* ============================================================================
.include spice/dqs_delay.spice

* ----------------------------------------------------------------------------
* Codes and rate
* ----------------------------------------------------------------------------
.param coarse = 0
.param fine   = 0
.param hs     = 0
.param period = {1.25n * (1 + hs)}
.param edge   = 50p

* ----------------------------------------------------------------------------
* Supply, strobe and codes
* ----------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vss    vss   0     0

* complementary strobe, 100 ohm source, 50 ps edges
Vsp    sp    0     pulse(0 {vdd} 0.2n {edge} {edge} {period/2 - edge} {period})
Vsn    sn    0     pulse({vdd} 0 0.2n {edge} {edge} {period/2 - edge} {period})
Rsp    sp    in    100
Rsn    sn    inb   100

Vc0    c0    0     {vdd * (coarse - 2 * floor(coarse / 2))}
Vc1    c1    0     {vdd * (floor(coarse / 2) - 2 * floor(coarse / 4))}
Vc2    c2    0     {vdd * floor(coarse / 4)}
Vf0    f0    0     {vdd * (fine - 2 * floor(fine / 2))}
Vf1    f1    0     {vdd * (floor(fine / 2) - 2 * floor(fine / 4))}
Vf2    f2    0     {vdd * (floor(fine / 4) - 2 * floor(fine / 8))}
Vf3    f3    0     {vdd * floor(fine / 8)}
Vhalf  half  0     {vdd * hs}

* ----------------------------------------------------------------------------
* Device under test and clock load
* ----------------------------------------------------------------------------
XDUT   in inb c0 c1 c2 f0 f1 f2 f3 half clk clkb vdd vss dqs_delay

* sampler, divider, wires and seven other lanes
Cclk   clk   0     150f
Cclkb  clkb  0     150f

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------
* Each code gets its own transient from the static strobe, and the first
* pulse is timed. The fine loads swing rail to rail, so the operating point
* already holds them where the steady state does. Power is averaged over two
* periods once the whole line toggles, at the first and the last code of each
* rate. The 10 ps step limit keeps the delays within 0.5 ps of a 5 ps run.
.control
let npt = 38
let cv = vector(npt)
let fv = vector(npt)
let k = 0
while k < npt
  if k < 8
    let cv[k] = k
    let fv[k] = 0
  else
    if k < 23
      let cv[k] = 0
      let fv[k] = k - 7
    else
      let cv[k] = 7
      let fv[k] = k - 22
    end
  end
  let k = k + 1
end

foreach hsv 0 1
  alterparam hs = $hsv
  if $hsv = 0
    set sfx = ""
    let per = 1.25e-9
    let guard = 0.5e-9
    set tlong = 6.5n
    set pfrom = 4
  else
    set sfx = "_half"
    let per = 2.5e-9
    let guard = 0.9e-9
    set tlong = 10.3n
    set pfrom = 3
  end
  let pto = $pfrom + 2
  let dly = vector(npt)
  let dcd_worst = 0
  let skew_worst = 0
  let pwr_worst = 0

  * one transient a code
  let k = 0
  while k < npt
    let ci = cv[k]
    let fi = fv[k]
    alterparam coarse = $&ci
    alterparam fine = $&fi
    reset
    if k = 0 or k = npt - 1
      tran 10p $tlong 0 10p
    else
      * stop one guard after the second clk edge that the last code predicts
      let kprev = k - 1
      if k = 8
        let kprev = 0
      end
      if k = 23
        let kprev = 7
      end
      let tstop = 0.2e-9 + $&per + dly[kprev] * 1e-12 + $&guard
      tran 10p $&tstop 0 10p
    end
    let vh = v(vdd)[0] / 2
    meas tran t_in   when v(in)=$&vh rise=1
    meas tran t_rise when v(clk)=$&vh rise=1
    meas tran t_fall when v(clk)=$&vh fall=1
    meas tran t_next when v(clk)=$&vh rise=2
    meas tran t_bar  when v(clkb)=$&vh fall=1
    let dly[k] = (t_rise - t_in) * 1e12
    let dcd = abs((t_fall - t_rise) - (t_next - t_fall)) * 1e12
    let skew = abs(t_rise - t_bar) * 1e12
    if dcd > dcd_worst
      let dcd_worst = dcd
    end
    if skew > skew_worst
      let skew_worst = skew
    end
    if k = 0 or k = npt - 1
      meas tran t_p0 when v(in)=$&vh rise=$pfrom
      meas tran t_p1 when v(in)=$&vh rise=$&pto
      meas tran i_avg avg i(vdd) from=$&t_p0 to=$&t_p1
      let pwr = -i_avg * v(vdd)[0] * 1e3
      if pwr > pwr_worst
        let pwr_worst = pwr
      end
    end
    let dk = dly[k]
    echo delay_ps_c{$&ci}_f{$&fi}$sfx = $&dk
    destroy all
    let k = k + 1
  end

  * coarse steps at fine 0
  let cstep_max = 0
  let k = 1
  while k < 8
    let step = dly[k] - dly[k - 1]
    if step > cstep_max
      let cstep_max = step
    end
    let k = k + 1
  end
  let cstep_mean = (dly[7] - dly[0]) / 7

  * fine steps at coarse 0 and 7
  let fstep_max = 0
  let fstep_min = 1e6
  let k = 8
  while k < npt
    if k = 8
      let step = dly[8] - dly[0]
    else
      if k = 23
        let step = dly[23] - dly[7]
      else
        let step = dly[k] - dly[k - 1]
      end
    end
    if step > fstep_max
      let fstep_max = step
    end
    if step < fstep_min
      let fstep_min = step
    end
    let k = k + 1
  end
  let frange = dly[22] - dly[0]
  if dly[37] - dly[7] < frange
    let frange = dly[37] - dly[7]
  end
  let fratio = frange / cstep_max
  let span = dly[37] - dly[0]

  echo coarse_step_ps$sfx = $&cstep_max
  echo coarse_step_mean_ps$sfx = $&cstep_mean
  echo fine_step_ps$sfx = $&fstep_max
  echo fine_step_min_ps$sfx = $&fstep_min
  echo fine_range_ps$sfx = $&frange
  echo fine_range_coarse_steps$sfx = $&fratio
  echo span_ps$sfx = $&span
  echo dcd_ps$sfx = $&dcd_worst
  echo skew_ps$sfx = $&skew_worst
  echo power_mw$sfx = $&pwr_worst
end
.endc
.end
