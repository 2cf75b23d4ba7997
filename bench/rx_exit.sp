abidqs idle exit of one DQ path at held codes: pad, dq_rx, dq_deskew, dq_sampler
* ============================================================================
* rx_exit.sp : idle exit of the DQ path with the trip codes held
* ============================================================================
* The receiver starts idle (en low, rst high, pad low) and leaves it as the
* byte logic sequences an exit: en rises at t_en, rst falls t_hold later as
* the strobe gate opens, and the burst leaves the 40 ohm driver t_launch
* after en.  The burst starts with two zeros, so a receiver whose state was
* left high through rst reads its first bits as ones.  Bits are read from
* the sampler input sd, the node where the sampler takes them, at the
* middle of each bit as it arrives there.  The twenty bits checked are the
* four static zeros before the burst and its sixteen bits; first_wrong_bit
* counts from the first static zero, and is 20 when every bit is right.
.include spice/dq_pad.spice
.include spice/dq_rx.spice
.include spice/dq_deskew.spice
.include spice/dq_sampler.spice
.include channel/trace.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* Codes: deskew 25 and rising 25 are lane codes of the ff corner; the
* falling code is the one the fault was seen at.
.param tr_code=25 tf_code=20 dsk_code=25
.param swing=0.4 ui=625p ramp=133.3p
.param t_en=2n t_hold=60n t_launch=70n
.param t_b={t_en+t_launch}
.param t_stop={t_b+20*ui+2n}
.csparam vhalf={vdd/2}
.csparam vmid={swing/2}
.csparam ui={ui}
.csparam t_en={t_en}
.csparam t_rst={t_en+t_hold}
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
V_DQ    vdd_dq 0 {vdd}
I_BDQ   ibias  0 20u

* ----------------------------------------------------------------------------
* Memory drivers, 40 ohm, 80 ps edges (20% to 80%), static low outside the burst
* ----------------------------------------------------------------------------
* Victim: 0 0 1 1 0 1 0 0 1 0 1 1 1 0 0 1; neighbours switch through the burst.
V_SV src_v 0 PWL(0 0
+ {t_b+2*ui} 0 {t_b+2*ui+ramp} {swing}
+ {t_b+4*ui} {swing} {t_b+4*ui+ramp} 0
+ {t_b+5*ui} 0 {t_b+5*ui+ramp} {swing}
+ {t_b+6*ui} {swing} {t_b+6*ui+ramp} 0
+ {t_b+8*ui} 0 {t_b+8*ui+ramp} {swing}
+ {t_b+9*ui} {swing} {t_b+9*ui+ramp} 0
+ {t_b+10*ui} 0 {t_b+10*ui+ramp} {swing}
+ {t_b+13*ui} {swing} {t_b+13*ui+ramp} 0
+ {t_b+15*ui} 0 {t_b+15*ui+ramp} {swing}
+ {t_b+16*ui} {swing} {t_b+16*ui+ramp} 0)
* Neighbour a: 1 0 1 1 0 0 1 0 1 1 0 1 0 0 1 0
V_SA src_a 0 PWL(0 0
+ {t_b+0*ui} 0 {t_b+0*ui+ramp} {swing}
+ {t_b+1*ui} {swing} {t_b+1*ui+ramp} 0
+ {t_b+2*ui} 0 {t_b+2*ui+ramp} {swing}
+ {t_b+4*ui} {swing} {t_b+4*ui+ramp} 0
+ {t_b+6*ui} 0 {t_b+6*ui+ramp} {swing}
+ {t_b+7*ui} {swing} {t_b+7*ui+ramp} 0
+ {t_b+8*ui} 0 {t_b+8*ui+ramp} {swing}
+ {t_b+10*ui} {swing} {t_b+10*ui+ramp} 0
+ {t_b+11*ui} 0 {t_b+11*ui+ramp} {swing}
+ {t_b+12*ui} {swing} {t_b+12*ui+ramp} 0
+ {t_b+14*ui} 0 {t_b+14*ui+ramp} {swing}
+ {t_b+15*ui} {swing} {t_b+15*ui+ramp} 0)
* Neighbour b: 0 1 0 0 1 1 1 0 0 1 0 1 1 0 1 0
V_SB src_b 0 PWL(0 0
+ {t_b+1*ui} 0 {t_b+1*ui+ramp} {swing}
+ {t_b+2*ui} {swing} {t_b+2*ui+ramp} 0
+ {t_b+4*ui} 0 {t_b+4*ui+ramp} {swing}
+ {t_b+7*ui} {swing} {t_b+7*ui+ramp} 0
+ {t_b+9*ui} 0 {t_b+9*ui+ramp} {swing}
+ {t_b+10*ui} {swing} {t_b+10*ui+ramp} 0
+ {t_b+11*ui} 0 {t_b+11*ui+ramp} {swing}
+ {t_b+13*ui} {swing} {t_b+13*ui+ramp} 0
+ {t_b+14*ui} 0 {t_b+14*ui+ramp} {swing}
+ {t_b+15*ui} {swing} {t_b+15*ui+ramp} 0)
R_SV  src_v near_v 40
R_SA  src_a near_a 40
R_SB  src_b near_b 40
C_NV  near_v 0 200f
C_NA  near_a 0 200f
C_NB  near_b 0 200f
X_DQ  near_v near_a near_b far_v far_a far_b 0 trace3
X_PADV far_v vdd_dq 0 dq_pad
X_PADA far_a vdd_dq 0 dq_pad
X_PADB far_b vdd_dq 0 dq_pad

* ----------------------------------------------------------------------------
* Byte-logic outputs: enable, reset, mode and held codes, through 200 ohm
* ----------------------------------------------------------------------------
V_EN   en_src  0 PWL(0 0 {t_en} 0 {t_en+100p} {vdd})
R_EN   en_src  en  200
V_RST  rst_src 0 PWL(0 {vdd} {t_en+t_hold} {vdd} {t_en+t_hold+100p} 0)
R_RST  rst_src rst 200
V_HALF half 0 0
V_TR0 tr0_src 0 {vdd*(floor(tr_code/1)-2*floor(tr_code/2))}
V_TR1 tr1_src 0 {vdd*(floor(tr_code/2)-2*floor(tr_code/4))}
V_TR2 tr2_src 0 {vdd*(floor(tr_code/4)-2*floor(tr_code/8))}
V_TR3 tr3_src 0 {vdd*(floor(tr_code/8)-2*floor(tr_code/16))}
V_TR4 tr4_src 0 {vdd*(floor(tr_code/16)-2*floor(tr_code/32))}
V_TR5 tr5_src 0 {vdd*(floor(tr_code/32)-2*floor(tr_code/64))}
V_TF0 tf0_src 0 {vdd*(floor(tf_code/1)-2*floor(tf_code/2))}
V_TF1 tf1_src 0 {vdd*(floor(tf_code/2)-2*floor(tf_code/4))}
V_TF2 tf2_src 0 {vdd*(floor(tf_code/4)-2*floor(tf_code/8))}
V_TF3 tf3_src 0 {vdd*(floor(tf_code/8)-2*floor(tf_code/16))}
V_TF4 tf4_src 0 {vdd*(floor(tf_code/16)-2*floor(tf_code/32))}
V_TF5 tf5_src 0 {vdd*(floor(tf_code/32)-2*floor(tf_code/64))}
R_TR0 tr0_src tr0 200
R_TR1 tr1_src tr1 200
R_TR2 tr2_src tr2 200
R_TR3 tr3_src tr3 200
R_TR4 tr4_src tr4 200
R_TR5 tr5_src tr5 200
R_TF0 tf0_src tf0 200
R_TF1 tf1_src tf1 200
R_TF2 tf2_src tf2 200
R_TF3 tf3_src tf3 200
R_TF4 tf4_src tf4 200
R_TF5 tf5_src tf5 200
V_D0  d0  0 {vdd*(floor(dsk_code/1)-2*floor(dsk_code/2))}
V_D1  d1  0 {vdd*(floor(dsk_code/2)-2*floor(dsk_code/4))}
V_D2  d2  0 {vdd*(floor(dsk_code/4)-2*floor(dsk_code/8))}
V_D3  d3  0 {vdd*(floor(dsk_code/8)-2*floor(dsk_code/16))}
V_D4  d4  0 {vdd*(floor(dsk_code/16)-2*floor(dsk_code/32))}
* The strobe toggles from four cycles before the burst, 100 ohm and 50 ps
* edges, so that the sampler's kickback on sd is there as in the lane.
V_CLK  clk_src  0 PULSE(0 {vdd} {t_b-8*ui} 50p 50p {ui-50p} {2*ui})
V_CLKB clkb_src 0 PULSE({vdd} 0 {t_b-8*ui} 50p 50p {ui-50p} {2*ui})
R_CLK  clk_src  clk  100
R_CLKB clkb_src clkb 100

* ----------------------------------------------------------------------------
* DQ path as in dq_lane, with its estimated wire loads
* ----------------------------------------------------------------------------
X_RX  far_v rx_out en rst half tr0 tr1 tr2 tr3 tr4 tr5 tf0 tf1 tf2 tf3 tf4 tf5 ibias vdd_dq 0 dq_rx
X_DSK rx_out sd d0 d1 d2 d3 d4 vdd_dq 0 dq_deskew
X_SMP sd clk clkb qe qo vdd_dq 0 dq_sampler
Cw_rx_out rx_out 0 8f   $ wire est. 50 um to dq_deskew
Cw_tr0 tr0 0 20f        $ wire est. 150 um from the byte logic, each code line
Cw_tr1 tr1 0 20f
Cw_tr2 tr2 0 20f
Cw_tr3 tr3 0 20f
Cw_tr4 tr4 0 20f
Cw_tr5 tr5 0 20f
Cw_tf0 tf0 0 20f
Cw_tf1 tf1 0 20f
Cw_tf2 tf2 0 20f
Cw_tf3 tf3 0 20f
Cw_tf4 tf4 0 20f
Cw_tf5 tf5 0 20f
C_QE  qe 0 10f          $ dq_deser input
C_QO  qo 0 10f

.tran 2p {t_stop} 0 20p
.control
set noaskquit
run
linearize v(far_v) v(sd) v(rx_out)
* The path delay is the mean of the burst's last rising and last falling
* edge, each from the pad crossing half the swing to sd crossing vdd/2, so
* that sd is read at the middle of its eye whatever its duty-cycle error.
* Bit k of the twenty ends (20 - k) unit intervals before the pad's last
* fall, and sd is read at the middle of the bit, one path delay later.
meas tran t_pad_rise when v(far_v)=$&vmid rise=LAST
meas tran t_sd_rise when v(sd)=$&vhalf rise=LAST
meas tran t_pad_last when v(far_v)=$&vmid fall=LAST
meas tran t_sd_last when v(sd)=$&vhalf fall=LAST
let delay = (t_sd_rise - t_pad_rise + t_sd_last - t_pad_last)/2
compose data values 0 0 0 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 0 1
let step = time[1] - time[0]
let sd = v(sd)
let errors = 0
let first_wrong = 20
let k = 0
while k < 20
  let t_read = t_pad_last - (19.5 - k)*ui + delay
  let index = floor(t_read/step + 0.5)
  let got = sd[index] gt vhalf
  let want = data[k]
  let wrong = abs(got - want)
  echo "bit $&k read $&got sent $&want"
  if wrong > 0
    if first_wrong > k
      let first_wrong = k
    end
  end
  let errors = errors + wrong
  if k = 4
    let first_bit_ns = (t_read - t_en)*1e9
  end
  let k = k + 1
end
* out while rst is still high after en rose: time above vdd/2, and its level
* at the release
let held = (time ge t_en) and (time le t_rst)
let out_high = (v(rx_out) gt vhalf) and held
let out_high_ns = mean(out_high)*length(out_high)*step*1e9
let index = floor(t_rst/step)
let out_at_release_v = v(rx_out)[index]
let delay_ps = delay*1e12
echo "errors = $&errors"
echo "first_wrong_bit = $&first_wrong"
echo "first_bit_ns = $&first_bit_ns"
echo "path_delay_ps = $&delay_ps"
echo "out_high_before_release_ns = $&out_high_ns"
echo "out_at_release_v = $&out_at_release_v"
quit
.endc
.end
