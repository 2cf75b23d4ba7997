abidqs dq_rx hold through an idle exit, every trip code of one side
* ============================================================================
* rx_hold.sp : out held low by rst through the idle exit, code by code
* ============================================================================
* dq_rx with the pad cell on a 40 ohm driver and the dq_deskew load starts
* idle (en low, rst high, pad low).  en rises at t_en and rst falls t_hold
* later, as the byte logic sequences an exit; the pad stays low for 3 ns
* more, then carries a 400 mV pulse of 2 ns.  The deck repeats this for
* every code from code_from to code_to of the side named by side (0
* falling, 1 rising), with the other side at code other, and prints for
* each code the time that out spent above vdd/2 while rst was high (up to
* 0.2 ns after its fall) and its highest level there, the time above vdd/2
* from then to the pulse, and out 1 ns into the pulse and 1.5 ns after it.
* A code fails the hold if out rose while rst was high.  It fails the
* release if out rose before the pulse, missed it or stayed high after it,
* which a code whose rising trip lies below zero does by design.
.include spice/dq_pad.spice
.include spice/dq_rx.spice
.include spice/dq_deskew.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
.param side=0 other=0 code_from=0 code_to=63
.param tr_code={other} tf_code={other}
.param dsk_code=25
.param swing=0.4 ramp=133.3p
.param t_en=1n t_hold=60n
.param t_pulse={t_en+t_hold+3n}
.csparam vhalf={vdd/2}
.csparam t_en={t_en}
.csparam t_pulse={t_pulse}
.csparam t_rst={t_en+t_hold+0.2n}
.csparam t_stop={t_pulse+4.5n}
.csparam side={side}
.csparam code_from={code_from}
.csparam code_to={code_to}
.option method=gear

* ----------------------------------------------------------------------------
* Supplies, bias, driver and pad
* ----------------------------------------------------------------------------
V_DQ   vdd_dq 0 {vdd}
I_BDQ  ibias  0 20u
V_DRV  drv    0 PWL(0 0 {t_pulse} 0 {t_pulse+ramp} {swing} {t_pulse+2n} {swing} {t_pulse+2n+ramp} 0)
R_DRV  drv    pad 40
X_PAD  pad    vdd_dq 0 dq_pad

* ----------------------------------------------------------------------------
* Byte-logic outputs through 200 ohm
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

* ----------------------------------------------------------------------------
* Receiver and its load as in dq_lane
* ----------------------------------------------------------------------------
X_RX  pad rx_out en rst half tr0 tr1 tr2 tr3 tr4 tr5 tf0 tf1 tf2 tf3 tf4 tf5 ibias vdd_dq 0 dq_rx
X_DSK rx_out sd d0 d1 d2 d3 d4 vdd_dq 0 dq_deskew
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
C_SD  sd 0 10f          $ dq_sampler input

.control
set noaskquit
let failures = 0
let release_failures = 0
let worst_high_ns = 0
let worst_peak_v = 0
let code = code_from
while code <= code_to
  let bit = 0
  let rest = code
  while bit < 6
    let level = 2*vhalf*(rest - 2*floor(rest/2))
    if side = 0
      alter v_tf$&bit = $&level
    else
      alter v_tr$&bit = $&level
    end
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  tran 2p $&t_stop 0 100p
  linearize v(rx_out)
  let step = time[1] - time[0]
  let out = v(rx_out)
  let held = (time ge t_en) and (time le t_rst)
  let high_ns = mean((out gt vhalf) and held)*length(out)*step*1e9
  let peak_v = vecmax(out*held)
  let freed = (time gt t_rst) and (time le t_pulse)
  let free_ns = mean((out gt vhalf) and freed)*length(out)*step*1e9
  let index_up = floor((t_pulse + 1n)/step)
  let index_down = floor((t_pulse + 3.5n)/step)
  let up_v = out[index_up]
  let down_v = out[index_down]
  let bad = high_ns gt 0
  let wrong = (free_ns gt 0) + (up_v lt vhalf) + (down_v gt vhalf)
  echo "code $&code: held_high_ns $&high_ns held_peak_v $&peak_v free_high_ns $&free_ns pulse_v $&up_v after_v $&down_v"
  let failures = failures + bad
  let release_failures = release_failures + (wrong gt 0)
  if high_ns > worst_high_ns
    let worst_high_ns = high_ns
  end
  if peak_v > worst_peak_v
    let worst_peak_v = peak_v
  end
  destroy all
  let code = code + 1
end
echo "hold_failures = $&failures"
echo "release_failures = $&release_failures"
echo "out_high_max_ns = $&worst_high_ns"
echo "out_peak_max_v = $&worst_peak_v"
quit
.endc
.end
