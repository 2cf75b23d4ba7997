dqs_delay testbench: delay of every code, steps, duty cycle, skew, power
* ============================================================================
* dqs_delay.sp : strobe delay line over its codes at both rates
* ============================================================================
.include spice/dqs_delay.spice

* ----------------------------------------------------------------------------
* Rate, axis and burst timing
* ----------------------------------------------------------------------------
* One transient covers one axis of the code table at one rate: the coarse
* axis at fine 0 (axis 0), the fine axis at coarse 0 (axis 1) or the fine axis
* at coarse 15 (axis 2). Each code gets a slot. The code changes at the start
* of the slot, a burst of three strobe cycles follows, and the rest of the slot
* lets the line go static before the next code. Every section toggles whatever
* the code, so a slot that changes the coarse code covers the longest path at
* ss, while the fine axis at coarse 0 only waits for the short path.
.param hs         = 0
.param axis       = 0
.param period     = {1.25n * (1 + hs)}
.param slot       = {axis == 1 ? 6n + 4n * hs : 8.4n + 6.4n * hs}
.param coarse_on  = {axis == 0 ? 1 : 0}
.param coarse_top = {axis == 2 ? 15 : 0}
.param fine_on    = {axis > 0 ? 1 : 0}
.param lead       = 0.4n
.param edge       = 50p
.param rcode      = 2k

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
Vdd      vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Strobe, complementary bursts through 100 ohm
* ----------------------------------------------------------------------------
Vsp      sp   0  pwl(0 0 {lead} 0 {lead + edge} {vdd}
+                    {lead + period / 2} {vdd} {lead + period / 2 + edge} 0
+                    {lead + period} 0 {lead + period + edge} {vdd}
+                    {lead + 1.5 * period} {vdd} {lead + 1.5 * period + edge} 0
+                    {lead + 2 * period} 0 {lead + 2 * period + edge} {vdd}
+                    {lead + 2.5 * period} {vdd} {lead + 2.5 * period + edge} 0
+                    {slot} 0) r=0
Vsn      sn   0  pwl(0 {vdd} {lead} {vdd} {lead + edge} 0
+                    {lead + period / 2} 0 {lead + period / 2 + edge} {vdd}
+                    {lead + period} {vdd} {lead + period + edge} 0
+                    {lead + 1.5 * period} 0 {lead + 1.5 * period + edge} {vdd}
+                    {lead + 2 * period} {vdd} {lead + 2 * period + edge} 0
+                    {lead + 2.5 * period} 0 {lead + 2.5 * period + edge} {vdd}
+                    {slot} {vdd}) r=0
Rsp      sp   in   100
Rsn      sn   inb  100

* ----------------------------------------------------------------------------
* Codes, one a slot
* ----------------------------------------------------------------------------
* The register outputs are behavioural levels behind 2 kohm, which with the
* 15 fF code wires inside the block gives edges of about 70 ps. The half
* added to each code keeps floor() clear of rounding in the solved levels.
Bslot    slot_number 0 v = floor(time / {slot})
Bcoarse  coarse 0 v = {coarse_on} * v(slot_number) + {coarse_top}
Bfine    fine   0 v = {fine_on} * (v(slot_number) + 1)
Bc0      c0s  0  v = {vdd} * (floor((v(coarse) + 0.5) / 1) - 2 * floor((v(coarse) + 0.5) / 2))
Bc1      c1s  0  v = {vdd} * (floor((v(coarse) + 0.5) / 2) - 2 * floor((v(coarse) + 0.5) / 4))
Bc2      c2s  0  v = {vdd} * (floor((v(coarse) + 0.5) / 4) - 2 * floor((v(coarse) + 0.5) / 8))
Bc3      c3s  0  v = {vdd} * floor((v(coarse) + 0.5) / 8)
Bf0      f0s  0  v = {vdd} * (floor((v(fine) + 0.5) / 1) - 2 * floor((v(fine) + 0.5) / 2))
Bf1      f1s  0  v = {vdd} * (floor((v(fine) + 0.5) / 2) - 2 * floor((v(fine) + 0.5) / 4))
Bf2      f2s  0  v = {vdd} * (floor((v(fine) + 0.5) / 4) - 2 * floor((v(fine) + 0.5) / 8))
Bf3      f3s  0  v = {vdd} * floor((v(fine) + 0.5) / 8)
Rc0      c0s  c0   {rcode}
Rc1      c1s  c1   {rcode}
Rc2      c2s  c2   {rcode}
Rc3      c3s  c3   {rcode}
Rf0      f0s  f0   {rcode}
Rf1      f1s  f1   {rcode}
Rf2      f2s  f2   {rcode}
Rf3      f3s  f3   {rcode}
Vhalf    halfs 0   {vdd * hs}
Rhalf    halfs half {rcode}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT     in inb c0 c1 c2 c3 f0 f1 f2 f3 half clk clkb vdd 0 dqs_delay

* ----------------------------------------------------------------------------
* Clock load of the lane
* ----------------------------------------------------------------------------
* The sampler, the divider and the deserialiser clock inputs are lumped into
* the charge that they draw per edge, measured at tt with 60 ps clock edges
* (dq_sampler and dqs_div 24.9 fF on clk, dq_sampler 16.5 fF on clkb) or
* taken from gate area (dq_deser about 4 fF on each). As real blocks they
* made the deck eight times slower. The 150 fF stand for the seven other
* lanes and the clock wire.
Cclk     clk  0  179f
Cclkb    clkb 0  171f

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Delay, duty cycle and skew are taken on the second of the three cycles,
* because the first follows a static line and its low time comes out up to
* 30 ps off at ss. Power is the supply energy of a slot at codes 0/0 and
* 15/15, spread over the three cycles, with the static current of the slot's
* last 0.2 ns added back as leakage. The measure lines write to /dev/null so
* that only the figures below reach the log.
.option method=gear klu
.control
foreach rate 0 1
  if $rate = 0
    set sfx = ""
    let per = 1.25e-9
  else
    set sfx = "_half"
    let per = 2.5e-9
  end
  let lead = 0.4e-9
  let dly = vector(46)
  let dcd_worst = 0
  let skew_worst = 0
  let lost = 0
  let pwr_worst = 0

  foreach ax 0 1 2
    alterparam hs = $rate
    alterparam axis = $ax
    reset
    if $ax = 0
      let nslot = 16
      let first = 0
    else
      let nslot = 15
      let first = 1 + 15 * $ax
    end
    if $ax = 1
      let slot = (6 + 4 * $rate) * 1e-9
    else
      let slot = (8.4 + 6.4 * $rate) * 1e-9
    end
    let tstop = nslot * slot
    tran 5p $&tstop 0 5p
    let vh = v(vdd)[0] / 2

    * one slot a code
    let k = 0
    while k < nslot
      let tslot = k * slot
      let tfrom = tslot + lead - 0.1e-9
      let tnext = tslot + slot
      let t_in = -1
      let t_r1 = -1
      let t_r2 = -1
      let t_f2 = -1
      let t_r3 = 1
      let t_r4 = 1
      let t_bar = -1
      meas tran t_in  when v(in)=$&vh   rise=2 td=$&tfrom > /dev/null
      meas tran t_r1  when v(clk)=$&vh  rise=1 td=$&tfrom > /dev/null
      meas tran t_r2  when v(clk)=$&vh  rise=2 td=$&tfrom > /dev/null
      meas tran t_f2  when v(clk)=$&vh  fall=2 td=$&tfrom > /dev/null
      meas tran t_r3  when v(clk)=$&vh  rise=3 td=$&tfrom > /dev/null
      meas tran t_r4  when v(clk)=$&vh  rise=4 td=$&tfrom > /dev/null
      meas tran t_bar when v(clkb)=$&vh fall=2 td=$&tfrom > /dev/null

      * a missing or extra clk pulse
      if t_r1 < tfrom or t_r3 > tnext or (t_r4 > tfrom and t_r4 < tnext + lead)
        let lost = lost + 1
      end

      let j = first + k
      let dly[j] = (t_r2 - t_in) * 1e12
      let dcd = ((t_f2 - t_r2) - (t_r3 - t_f2)) * 1e12
      let skew = (t_bar - t_r2) * 1e12
      if abs(dcd) > abs(dcd_worst)
        let dcd_worst = dcd
      end
      if abs(skew) > abs(skew_worst)
        let skew_worst = skew
      end

      if (j = 0) or (j = 45)
        let tquiet = tnext - 0.2e-9
        meas tran i_leak avg i(vdd) from=$&tquiet to=$&tnext > /dev/null
        meas tran q_slot integ i(vdd) from=$&tslot to=$&tnext > /dev/null
        let e_dyn = -(q_slot - i_leak * slot) * v(vdd)[0]
        let pwr = (e_dyn / (3 * per) - i_leak * v(vdd)[0]) * 1e3
        if pwr > pwr_worst
          let pwr_worst = pwr
        end
      end
      let k = k + 1
    end
  end

  * delay tables
  let k = 0
  while k < 16
    let d = dly[k]
    echo delay_ps_c{$&k}_f0$sfx = $&d
    let k = k + 1
  end
  let k = 1
  while k < 16
    let d = dly[k + 15]
    echo delay_ps_c0_f{$&k}$sfx = $&d
    let k = k + 1
  end
  let k = 1
  while k < 16
    let d = dly[k + 30]
    echo delay_ps_c15_f{$&k}$sfx = $&d
    let k = k + 1
  end

  * coarse steps at fine 0
  let cmax = 0
  let cmin = 1e6
  let k = 1
  while k < 16
    let step = dly[k] - dly[k - 1]
    if step > cmax
      let cmax = step
    end
    if step < cmin
      let cmin = step
    end
    let k = k + 1
  end

  * fine steps at coarse 0 and 15
  let fmax = 0
  let fmin = 1e6
  let k = 16
  while k < 46
    if k = 16
      let step = dly[16] - dly[0]
    else
      if k = 31
        let step = dly[31] - dly[15]
      else
        let step = dly[k] - dly[k - 1]
      end
    end
    if step > fmax
      let fmax = step
    end
    if step < fmin
      let fmin = step
    end
    let k = k + 1
  end
  let frange = dly[30] - dly[0]
  if dly[45] - dly[15] < frange
    let frange = dly[45] - dly[15]
  end
  let fratio = frange / cmax
  let span = dly[45] - dly[0]

  echo coarse_step_max_ps$sfx = $&cmax
  echo coarse_step_min_ps$sfx = $&cmin
  echo fine_step_max_ps$sfx = $&fmax
  echo fine_step_min_ps$sfx = $&fmin
  echo fine_range_ps$sfx = $&frange
  echo fine_range_coarse_steps$sfx = $&fratio
  echo span_ps$sfx = $&span
  echo dcd_ps$sfx = $&dcd_worst
  echo skew_ps$sfx = $&skew_worst
  echo power_mw$sfx = $&pwr_worst
  echo lost_pulses$sfx = $&lost
end

* elapsed time of the whole run, which on one thread is its CPU time
rusage elapsed
rusage
quit
.endc
.end
