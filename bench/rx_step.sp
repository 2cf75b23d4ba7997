dq_rx step delay, receiver alone
* ============================================================================
* rx_step.sp : pad step to out delay of dq_rx
* ============================================================================
.include spice/dq_rx.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* Code 32 is the middle of both trip DACs (117 and 118 mV at tt).
.param code=32
.param swing=0.4 edge=80p
.csparam vhalf={vdd/2}
.csparam vmid={swing/2}
.csparam vtau={0.632*swing}
.option method=gear

* ----------------------------------------------------------------------------
* Supplies, bias and mode
* ----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Ibias  ibias  0  20u
Ven    en     0  {vdd}
Vhalf  half   0  0
Vrst   rst    0  pwl(0 {vdd} 2n {vdd} 2.05n 0)

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
Vtr0   tr0_src 0  {vdd*(code-2*floor(code/2))}
Vtr1   tr1_src 0  {vdd*(floor(code/2)-2*floor(code/4))}
Vtr2   tr2_src 0  {vdd*(floor(code/4)-2*floor(code/8))}
Vtr3   tr3_src 0  {vdd*(floor(code/8)-2*floor(code/16))}
Vtr4   tr4_src 0  {vdd*(floor(code/16)-2*floor(code/32))}
Vtr5   tr5_src 0  {vdd*(floor(code/32)-2*floor(code/64))}
Rtr0   tr0_src tr0 200
Rtr1   tr1_src tr1 200
Rtr2   tr2_src tr2 200
Rtr3   tr3_src tr3 200
Rtr4   tr4_src tr4 200
Rtr5   tr5_src tr5 200
Rtf0   tr0_src tf0 200
Rtf1   tr1_src tf1 200
Rtf2   tr2_src tf2 200
Rtf3   tr3_src tf3 200
Rtf4   tr4_src tf4 200
Rtf5   tr5_src tf5 200

* ----------------------------------------------------------------------------
* Step source
* ----------------------------------------------------------------------------
* 40 ohm source, 80 ps ramps, one rising step at 4 ns and one falling step
* at 8 ns, straight onto the receiver's input.
Vdrv   drv    0  pwl(0 0 4n 0 {4n+edge} {swing} 8n {swing} {8n+edge} 0)
Rdrv   drv    pad 40

* ----------------------------------------------------------------------------
* Receiver and load
* ----------------------------------------------------------------------------
* The MIM load (about 15 fF) stands for the dq_deskew input, 7 fF of gate,
* and 50 um of wire.
X1     pad out en rst half tr0 tr1 tr2 tr3 tr4 tr5 tf0 tf1 tf2 tf3 tf4 tf5 ibias vdd 0 dq_rx
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

.control
set noaskquit
tran 1p 12n
* out is timed only after rst falls; rst holds it low until then
meas tran t_rise trig v(pad) val=$&vmid rise=1 targ v(out) val=$&vhalf td=3n rise=1
meas tran t_fall trig v(pad) val=$&vmid fall=1 targ v(out) val=$&vhalf td=7n fall=1
let delay_rise_ps = t_rise*1e12
let delay_fall_ps = t_fall*1e12
let delay_ps = delay_rise_ps
if delay_fall_ps > delay_rise_ps
  let delay_ps = delay_fall_ps
end
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_ps = $&delay_ps"

* RC lag, pad at half the step to dly at 63% of it
meas tran t_tau trig v(pad) val=$&vmid rise=1 targ v(x1.dly) val=$&vtau rise=1
let tau_ps = t_tau*1e12
echo "tau_ps = $&tau_ps"
quit
.endc
.end
