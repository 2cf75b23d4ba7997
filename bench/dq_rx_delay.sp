dq_rx delay, difference peaks and static power
* ============================================================================
* dq_rx_delay.sp : pad-to-out delay, difference peaks, static power
* ============================================================================
.include spice/dq_rx.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* Code 21, a third of the range, puts the trips at 77 and 79 mV at tt, 95 and
* 90 mV at ss, 64 and 72 mV at ff.
.param code_r=21 code_f=21
.param swing=0.4 edge=133p
.csparam vhalf={vdd/2}
.csparam vmid={swing/2}
.option method=gear

* ----------------------------------------------------------------------------
* Supplies, bias and mode
* ----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Ibias  ibias  0  20u
Ven    en     0  {vdd}
Vhalf  half   0  0
Vrst   rst    0  pwl(0 {vdd} 3n {vdd} 3.05n 0)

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
* Memory driver and lossless stand-in channel
* ----------------------------------------------------------------------------
* 40 ohm driver with 80 ps edges (20% to 80%), a 50 ohm line of 160 ps and
* 200 fF at each end.  The far-end C stands for dq_pad.  One rising step at
* 6 ns and one falling step at 12 ns.  The line is 16 lossless LC sections
* (cut-off near 30 GHz), because the ideal T element stalled the time step.
* Cnear and C16 each hold a half section on top of the 200 fF.
Vdrv   drv    0  pwl(0 0 6n 0 {6n+edge} {swing} 12n {swing} {12n+edge} 0)
Rdrv   drv    near 40
Cnear  near   0  300f
L1     near   n1     500p
C1     n1     0      200f
L2     n1     n2     500p
C2     n2     0      200f
L3     n2     n3     500p
C3     n3     0      200f
L4     n3     n4     500p
C4     n4     0      200f
L5     n4     n5     500p
C5     n5     0      200f
L6     n5     n6     500p
C6     n6     0      200f
L7     n6     n7     500p
C7     n7     0      200f
L8     n7     n8     500p
C8     n8     0      200f
L9     n8     n9     500p
C9     n9     0      200f
L10    n9     n10    500p
C10    n10    0      200f
L11    n10    n11    500p
C11    n11    0      200f
L12    n11    n12    500p
C12    n12    0      200f
L13    n12    n13    500p
C13    n13    0      200f
L14    n13    n14    500p
C14    n14    0      200f
L15    n14    n15    500p
C15    n15    0      200f
L16    n15    pad    500p
C16    pad    0      100f
Cpad   pad    0  200f

* ----------------------------------------------------------------------------
* Receiver and its load
* ----------------------------------------------------------------------------
* 10 fF stands for the dq_deskew input.
X1     pad out en rst half tr0 tr1 tr2 tr3 tr4 tr5 tf0 tf1 tf2 tf3 tf4 tf5 ibias vdd 0 dq_rx
Cload  out    0  10f

.control
set noaskquit

* The first pass is at full rate, the second with half high.  The second
* peak is the largest excursion of pad - dly against the direction of the
* last edge, which is what the opposite trip point must stay above.
let mode = 0
while mode < 2
  if mode = 1
    alter vhalf dc = $&vhalf*2
  end
  tran 1p 18n
  let diff = v(pad) - v(x1.dly)
  meas tran t_rise trig v(pad) val=$&vmid rise=1 targ v(out) val=$&vhalf rise=1
  meas tran t_fall trig v(pad) val=$&vmid fall=1 targ v(out) val=$&vhalf fall=1
  meas tran peak_rise max diff from=6n to=8n
  meas tran peak_fall min diff from=12n to=14n
  meas tran ring_rise min diff from=6.6n to=12n
  meas tran ring_fall max diff from=12.6n to=18n
  meas tran i_low avg i(Vdd) from=4n to=5.5n
  meas tran i_high avg i(Vdd) from=10n to=11.5n

  let delay_rise_ps = t_rise*1e12
  let delay_fall_ps = t_fall*1e12
  let first_peak_mv = peak_rise*1000
  if -peak_fall < peak_rise
    let first_peak_mv = -peak_fall*1000
  end
  let second_peak_mv = -ring_rise*1000
  if ring_fall > -ring_rise
    let second_peak_mv = ring_fall*1000
  end
  let power_mw = -i_low*2*$&vhalf*1000
  if -i_high > -i_low
    let power_mw = -i_high*2*$&vhalf*1000
  end

  if mode = 0
    echo "delay_rise_ps = $&delay_rise_ps"
    echo "delay_fall_ps = $&delay_fall_ps"
    echo "first_peak_mv = $&first_peak_mv"
    echo "second_peak_mv = $&second_peak_mv"
    echo "power_mw = $&power_mw"
  else
    echo "delay_rise_half_ps = $&delay_rise_ps"
    echo "delay_fall_half_ps = $&delay_fall_ps"
    echo "first_peak_half_mv = $&first_peak_mv"
    echo "second_peak_half_mv = $&second_peak_mv"
    echo "power_half_mw = $&power_mw"
  end
  destroy
  let mode = mode + 1
end
quit
.endc
.end
