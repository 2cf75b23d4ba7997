dq_sampler testbench: clock-to-q, setup and hold, power
* ============================================================================
* dq_sampler.sp : sampler window, clock-to-q and power
* ============================================================================

.include spice/dq_sampler.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The sampler has a supply of its own so that power_mw counts it alone.
Vdd  vdd  0 {vdd}
Vdrv vdrv 0 {vdd}
Vss  vss  0 0

* ----------------------------------------------------------------------------
* Strobe, 800 MHz, 100 ohm and 50 ps edges
* ----------------------------------------------------------------------------
Vclk  clk_src  0 pulse(0 {vdd} 975p 50p 50p 575p 1250p)
Vclkb clkb_src 0 pulse({vdd} 0 975p 50p 50p 575p 1250p)
Rclk  clk_src  clk  100
Rclkb clkb_src clkb 100

* ----------------------------------------------------------------------------
* Data, an inverter like the deskew output stage
* ----------------------------------------------------------------------------
* The window search moves one pulse of Vdata. The power run adds PRBS7 at
* 1.6 Gb/s through Eprbs, with its edges midway between strobe edges.
Vdata data_mid 0 pulse(0 0 0 60p 60p 1n 10n)
Eprbs data_src data_mid prbs_unit 0 0
Vprbs prbs_unit 0 pwl(
+ 0p 1  5050p 1  5110p 0  5675p 0  5735p 1  8800p 1  8860p 0  10050p 0
+ 10110p 1  12550p 1  12610p 0  13175p 0  13235p 1  13800p 1  13860p 0  14425p 0
+ 14485p 1  16300p 1  16360p 0  18800p 0  18860p 1  20050p 1  20110p 0  20675p 0
+ 20735p 1  22550p 1  22610p 0  23175p 0  23235p 1  23800p 1  23860p 0  25050p 0
+ 25110p 1  26300p 1  26360p 0  28175p 0  28235p 1  28800p 1  28860p 0  29425p 0
+ 29485p 1  30050p 1  30110p 0  30675p 0  30735p 1  31925p 1  31985p 0  35050p 0
+ 35110p 1  35675p 1  35735p 0  36300p 0  36360p 1  38800p 1  38860p 0  40675p 0
+ 40735p 1  42550p 1  42610p 0  43175p 0  43235p 1  44425p 1  44485p 0  45050p 0
+ 45110p 1  46300p 1  46360p 0  47550p 0  47610p 1  48175p 1  48235p 0  49425p 0
+ 49485p 1  50050p 1  50110p 0  50675p 0  50735p 1  51300p 1  51360p 0  52550p 0
+ 52610p 1  53175p 1  53235p 0  55675p 0  55735p 1  56300p 1  56360p 0  57550p 0
+ 57610p 1  59425p 1  59485p 0  60675p 0  60735p 1  61300p 1  61360p 0  61925p 0
+ 61985p 1  63175p 1  63235p 0  63800p 0  63860p 1  64425p 1  64485p 0  66300p 0
+ 66360p 1  66925p 1  66985p 0  68800p 0  68860p 1  70050p 1  70110p 0  71300p 0
+ 71360p 1  72550p 1  72610p 0  73175p 0  73235p 1  73800p 1  73860p 0  74425p 0
+ 74485p 1  75050p 1  75110p 0  75675p 0  75735p 1  76300p 1  76360p 0  80675p 0
+ 80735p 1  84425p 1  84485p 0  85050p 0  85110p 1 )
XMN_DATA d data_src vss  vss  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_DATA d data_src vdrv vdrv sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Device under test, dq_deser inputs as load
* ----------------------------------------------------------------------------
XDUT d clk clkb qe qo vdd vss dq_sampler
Cdeser_qe qe 0 10f
Cdeser_qo qo 0 10f

* full=0 takes setup, hold and clock-to-q of the even flop alone, for the link
* model's table. The two flops are equal, so their figures are too.
.param full=1
.csparam full={full}

.control
op
let vsup = v(vdd)
set supply = $&vsup
setplot const
destroy all
let vsup = $supply
let half = vsup/2
set hv = $&half
let tcq_max = 0
let tcq_min = 1
let tcq_rise = 0
let tcq_fall = 0
let setup_max = -1
let hold_max = -1
let flip_setup_max = -1
let flip_hold_max = -1

* ----------------------------------------------------------------------------
* Window search
* ----------------------------------------------------------------------------
* Data holds level a, then level b from tc - s to tc + h, then a again, so the
* flop must turn from a to b at the strobe edge tc. Mode 0 is the reference
* (s = h = 300 ps). Modes 1 and 2 bisect s and h for a correct capture within
* 1.1 times the reference clock-to-q, modes 3 and 4 for a correct capture
* alone. Setup and hold are read at the d pin against the strobe pin.
foreach flop 0 1
 if $flop = 0 | full = 1
  if $flop = 0
    let tc = 3.5e-9
    set ck = clk
    set qn = qe
  else
    let tc = 4.125e-9
    set ck = clkb
    set qn = qo
  end
  let tq_from = tc - 0.1e-9
  set tqf = $&tq_from
  let tfin = tc + 0.7e-9
  set tfn = $&tfin
  let td_from = tc - 0.6e-9
  set tdf = $&td_from
  let tstop = tc + 0.75e-9
  set tsp = $&tstop

  foreach pol 1 0
    let b = $pol
    let va = vsup*b
    let vb = vsup*(1 - b)
    let tcq_ref = 1
    foreach mode 0 1 2 3 4
     if $mode lt 3 | full = 1
      if $mode = 0
        let lo = 290e-12
        let hi = 300e-12
      else
        let lo = -150e-12
        let hi = 250e-12
      end
      let limit = 1.1
      if $mode gt 2
        let limit = 10
      end
      let actual = 0
      while hi - lo gt 0.7e-12
        if $mode = 0
          let x = hi
        else
          let x = (lo + hi)/2
        end
        let s = 300e-12
        let h = 300e-12
        if $mode = 1 | $mode = 3
          let s = x
        end
        if $mode = 2 | $mode = 4
          let h = x
        end
        let tdel = tc - s - 30e-12
        let pw = s + h - 60e-12
        alter @vdata[pulse] = [ $&va $&vb $&tdel 60e-12 60e-12 $&pw 10e-9 ]
        tran 4p $tsp
        meas tran tclk when v($ck)=$hv rise=3
        meas tran qfin find v($qn) at=$tfn
        meas tran tdl when v(d)=$hv cross=1 td=$tdf
        meas tran tdt when v(d)=$hv cross=2 td=$tdf
        let ok = 0
        if (b = 1 & qfin gt half) | (b = 0 & qfin lt half)
          meas tran tq when v($qn)=$hv cross=1 td=$tqf
          let ok = 1
          set tcqv = "$&tq - $&tclk"
        else
          set tcqv = "1"
        end
        set okv = $&ok
        set su = "$&tclk - $&tdl"
        set ho = "$&tdt - $&tclk"
        setplot const
        destroy all
        let tcq_now = $tcqv
        if $mode = 0
          let tcq_ref = tcq_now
          let hi = lo
        else
          if $okv = 1 & tcq_now le limit*tcq_ref
            let hi = x
            if $mode = 1 | $mode = 3
              let actual = $su
            else
              let actual = $ho
            end
          else
            let lo = x
          end
        end
      end
      let t = actual*1e12
      if $mode = 0
        let t = tcq_ref*1e12
        echo "tcq_ps_$flop$pol = $&t"
        if tcq_ref gt tcq_max
          let tcq_max = tcq_ref
        end
        if tcq_ref lt tcq_min
          let tcq_min = tcq_ref
        end
        if b = 1 & tcq_ref gt tcq_rise
          let tcq_rise = tcq_ref
        end
        if b = 0 & tcq_ref gt tcq_fall
          let tcq_fall = tcq_ref
        end
      end
      if $mode = 1
        echo "setup_ps_$flop$pol = $&t"
        if actual gt setup_max
          let setup_max = actual
        end
      end
      if $mode = 2
        echo "hold_ps_$flop$pol = $&t"
        if actual gt hold_max
          let hold_max = actual
        end
      end
      if $mode = 3
        echo "flip_setup_ps_$flop$pol = $&t"
        if actual gt flip_setup_max
          let flip_setup_max = actual
        end
      end
      if $mode = 4
        echo "flip_hold_ps_$flop$pol = $&t"
        if actual gt flip_hold_max
          let flip_hold_max = actual
        end
      end
     end
    end
  end
 end
end

* ----------------------------------------------------------------------------
* Power, PRBS7 at 1.6 Gb/s over one whole period
* ----------------------------------------------------------------------------
if full = 1
alter @vdata[pulse] = [ 0 0 0 60e-12 60e-12 1e-9 10e-9 ]
alter eprbs gain = $&vsup
tran 4p 82n
meas tran iavg avg i(vdd) from=1.5n to=80.875n

* Bit k reaches d near 1.3 ns + k UI. Strobe edge n (clk at 1.0 ns + n * 1.25 ns)
* takes bit 2n - 1 into qe, and clkb 625 ps later takes bit 2n into qo. Both
* are read 1 ns after their edge.
compose prbs values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
let errors = 0
let checked = 0
let n = 1
while n lt 63
  let t_even = 2.0e-9 + n*1.25e-9
  let t_odd = t_even + 0.625e-9
  set te = $&t_even
  set to = $&t_odd
  meas tran q_even find v(qe) at=$te
  meas tran q_odd find v(qo) at=$to
  let k = 2*n - 1
  let got_even = q_even gt half
  let got_odd = q_odd gt half
  let want_even = prbs[$&k]
  let k = k + 1
  let want_odd = prbs[$&k]
  if got_even ne want_even
    let errors = errors + 1
  end
  if got_odd ne want_odd
    let errors = errors + 1
  end
  let checked = checked + 2
  let n = n + 1
end
set iv = $&iavg
set errv = $&errors
set chkv = $&checked
setplot const
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let tcq_ps = tcq_max*1e12
let tcq_min_ps = tcq_min*1e12
let tcq_rise_ps = tcq_rise*1e12
let tcq_fall_ps = tcq_fall*1e12
let setup_ps = setup_max*1e12
let hold_ps = hold_max*1e12
let window_ps = setup_ps + hold_ps
echo "tcq_ps = $&tcq_ps"
echo "tcq_min_ps = $&tcq_min_ps"
echo "tcq_rise_ps = $&tcq_rise_ps"
echo "tcq_fall_ps = $&tcq_fall_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "window_ps = $&window_ps"
if full = 1
  let flip_setup_ps = flip_setup_max*1e12
  let flip_hold_ps = flip_hold_max*1e12
  let flip_window_ps = flip_setup_ps + flip_hold_ps
  let power_mw = -($iv)*vsup*1e3
  let energy_pj_bit = power_mw/1.6
  let prbs_errors = $errv
  let prbs_checked = $chkv
  echo "flip_setup_ps = $&flip_setup_ps"
  echo "flip_hold_ps = $&flip_hold_ps"
  echo "flip_window_ps = $&flip_window_ps"
  echo "prbs_errors = $&prbs_errors"
  echo "prbs_checked = $&prbs_checked"
  echo "power_mw = $&power_mw"
  echo "energy_pj_bit = $&energy_pj_bit"
end
rusage time
quit
.endc

.end
