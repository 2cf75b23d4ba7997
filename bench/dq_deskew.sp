dq_deskew testbench: delay over 32 codes, range, step, energy
* ============================================================================
* dq_deskew.sp : delay of every code, range, step and energy
* ============================================================================

.include spice/dq_deskew.spice
.include spice/dq_sampler.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The deskew cell has a supply of its own so that energy_pj_bit counts it alone.
Vdd  vdd  0 {vdd}
Vaux vaux 0 {vdd}
Vss  vss  0 0

* ----------------------------------------------------------------------------
* Input, a kit inverter in place of dq_rx, 60 ps edges
* ----------------------------------------------------------------------------
* The delay loop uses one pulse of Vstep. The energy run adds PRBS7 at
* 1.6 Gb/s through Eprbs.
Vstep step_mid 0 pulse(0 {vdd} 300p 60p 60p 1.5n 3.2n)
Eprbs in_src step_mid prbs_unit 0 0
Vprbs prbs_unit 0 pwl(
+ 0p 0  4750p 0  4810p 1  5375p 1  5435p 0  8500p 0  8560p 1  9750p 1
+ 9810p 0  12250p 0  12310p 1  12875p 1  12935p 0  13500p 0  13560p 1  14125p 1
+ 14185p 0  16000p 0  16060p 1  18500p 1  18560p 0  19750p 0  19810p 1  20375p 1
+ 20435p 0  22250p 0  22310p 1  22875p 1  22935p 0  23500p 0  23560p 1  24750p 1
+ 24810p 0  26000p 0  26060p 1  27875p 1  27935p 0  28500p 0  28560p 1  29125p 1
+ 29185p 0  29750p 0  29810p 1  30375p 1  30435p 0  31625p 0  31685p 1  34750p 1
+ 34810p 0  35375p 0  35435p 1  36000p 1  36060p 0  38500p 0  38560p 1  40375p 1
+ 40435p 0  42250p 0  42310p 1  42875p 1  42935p 0  44125p 0  44185p 1  44750p 1
+ 44810p 0  46000p 0  46060p 1  47250p 1  47310p 0  47875p 0  47935p 1  49125p 1
+ 49185p 0  49750p 0  49810p 1  50375p 1  50435p 0  51000p 0  51060p 1  52250p 1
+ 52310p 0  52875p 0  52935p 1  55375p 1  55435p 0  56000p 0  56060p 1  57250p 1
+ 57310p 0  59125p 0  59185p 1  60375p 1  60435p 0  61000p 0  61060p 1  61625p 1
+ 61685p 0  62875p 0  62935p 1  63500p 1  63560p 0  64125p 0  64185p 1  66000p 1
+ 66060p 0  66625p 0  66685p 1  68500p 1  68560p 0  69750p 0  69810p 1  71000p 1
+ 71060p 0  72250p 0  72310p 1  72875p 1  72935p 0  73500p 0  73560p 1  74125p 1
+ 74185p 0  74750p 0  74810p 1  75375p 1  75435p 0  76000p 0  76060p 1  80375p 1
+ 80435p 0  84125p 0  84185p 1  84750p 1  84810p 0 )
XMN_RX in in_src vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_RX in in_src vaux vaux sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Code, static logic levels
* ----------------------------------------------------------------------------
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0

* ----------------------------------------------------------------------------
* Device under test, loaded by the sampler with its strobe parked low
* ----------------------------------------------------------------------------
XDUT in out d0 d1 d2 d3 d4 vdd vss dq_deskew
* energy=0 skips the PRBS7 energy run when only the delay table is wanted.
* bits=1 runs codes 0, 1, 2, 4, 8, 16 and 31 alone, for a table summed from
* the bits, and leaves out the step, which needs every code.
.param energy=1 bits=0
.csparam energy={energy}
.csparam bits={bits}
Vclk  clk_src  0 0
Vclkb clkb_src 0 {vdd}
Rclk  clk_src  clk  100
Rclkb clkb_src clkb 100
XSAMPLER out clk clkb qe qo vaux vss dq_sampler
Cdeser_qe qe 0 10f
Cdeser_qo qo 0 10f

.control
op
let vsup = v(vdd)
set supply = $&vsup
setplot const
destroy all
let vsup = $supply
let half = vsup/2
set hv = $&half

* ----------------------------------------------------------------------------
* Delay of every code
* ----------------------------------------------------------------------------
* Delays are 50% to 50% from in to out. delay_ps is the mean of the rising
* and falling edges.
let code = 0
let prev = 0
let step = 0
let mono = 1
let first = 0
let skew_max = 0
while code lt 32
  let v0 = vsup*(code % 2)
  let v1 = vsup*(floor(code/2) % 2)
  let v2 = vsup*(floor(code/4) % 2)
  let v3 = vsup*(floor(code/8) % 2)
  let v4 = vsup*(floor(code/16) % 2)
  alter vd0 dc = $&v0
  alter vd1 dc = $&v1
  alter vd2 dc = $&v2
  alter vd3 dc = $&v3
  alter vd4 dc = $&v4
  tran 2p 3.5n
  meas tran t_fall trig v(in) val=$hv fall=1 targ v(out) val=$hv fall=1
  meas tran t_rise trig v(in) val=$hv rise=1 targ v(out) val=$hv rise=1
  set tf = $&t_fall
  set tr = $&t_rise
  setplot const
  destroy all
  let fall = $tf*1e12
  let rise = $tr*1e12
  let delay = (fall + rise)/2
  echo "delay_ps_$&code = $&delay"
  echo "rise_ps_$&code = $&rise"
  echo "fall_ps_$&code = $&fall"
  if abs(rise - fall) gt skew_max
    let skew_max = abs(rise - fall)
  end
  if code = 0
    let first = delay
  else
    if delay - prev le 0
      let mono = 0
    end
    if abs(delay - prev) gt step
      let step = abs(delay - prev)
    end
    if rise - rise_prev le 0 | fall - fall_prev le 0
      let mono = 0
    end
  end
  let prev = delay
  let rise_prev = rise
  let fall_prev = fall
  if bits = 1
    if code = 0
      let code = 1
    else
      if code = 16
        let code = 31
      else
        let code = 2*code
      end
    end
  else
    let code = code + 1
  end
end

* ----------------------------------------------------------------------------
* Energy, PRBS7 at 1.6 Gb/s and code 31, over one whole period
* ----------------------------------------------------------------------------
if energy = 1
  alter @vstep[pulse] = [ 0 0 0 60e-12 60e-12 1e-9 10e-9 ]
  alter eprbs gain = $&vsup
  tran 4p 82n
  meas tran iavg avg i(vdd) from=1.5n to=80.875n
  set iv = $&iavg
  setplot const
  let energy_pj_bit = -($iv)*vsup/1.6e9*1e12
  echo "energy_pj_bit = $&energy_pj_bit"
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let range_ps = prev - first
let step_ps = step
let monotonic = mono
let min_delay_ps = first
let skew_ps = skew_max
echo "range_ps = $&range_ps"
if bits = 0
  echo "step_ps = $&step_ps"
end
echo "monotonic = $&monotonic"
echo "min_delay_ps = $&min_delay_ps"
echo "skew_ps = $&skew_ps"
.endc

.end
