dq_deser and dqs_div, two bursts of PRBS7 at 1.6 Gb/s
* ============================================================================
* dq_deser.sp : deserialiser and word clock, two bursts
* ============================================================================
.include spice/dq_deser.spice
.include spice/dqs_div.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Each block has its own source, so its power is read alone.
Vdd_deser  vdd_deser 0 {vdd}
Vdd_div    vdd_div   0 {vdd}
Vdd_load   vdd_load  0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The strobe is static until 6 ns and then runs 24 cycles (4 preamble,
* 16 burst, 4 postamble).  rst is high between the bursts, and the second
* burst starts at 45 ns.  qe changes 120 ps after each clk rise and qo 120 ps
* after each clkb rise.  The bits are PRBS7 (x^7 + x^6 + 1, seed all ones)
* in the preamble and postamble slots too, so that a word slipped by one bit
* cannot pass as zeros.
Vclk    clk_drv  0 PWL(
+ 0.0000n 0  5.9750n 0  6.0250n {vdd}  6.6000n {vdd}  6.6500n 0  7.2250n 0
+ 7.2750n {vdd}  7.8500n {vdd}  7.9000n 0  8.4750n 0  8.5250n {vdd}  9.1000n {vdd}
+ 9.1500n 0  9.7250n 0  9.7750n {vdd}  10.3500n {vdd}  10.4000n 0  10.9750n 0
+ 11.0250n {vdd}  11.6000n {vdd}  11.6500n 0  12.2250n 0  12.2750n {vdd}  12.8500n {vdd}
+ 12.9000n 0  13.4750n 0  13.5250n {vdd}  14.1000n {vdd}  14.1500n 0  14.7250n 0
+ 14.7750n {vdd}  15.3500n {vdd}  15.4000n 0  15.9750n 0  16.0250n {vdd}  16.6000n {vdd}
+ 16.6500n 0  17.2250n 0  17.2750n {vdd}  17.8500n {vdd}  17.9000n 0  18.4750n 0
+ 18.5250n {vdd}  19.1000n {vdd}  19.1500n 0  19.7250n 0  19.7750n {vdd}  20.3500n {vdd}
+ 20.4000n 0  20.9750n 0  21.0250n {vdd}  21.6000n {vdd}  21.6500n 0  22.2250n 0
+ 22.2750n {vdd}  22.8500n {vdd}  22.9000n 0  23.4750n 0  23.5250n {vdd}  24.1000n {vdd}
+ 24.1500n 0  24.7250n 0  24.7750n {vdd}  25.3500n {vdd}  25.4000n 0  25.9750n 0
+ 26.0250n {vdd}  26.6000n {vdd}  26.6500n 0  27.2250n 0  27.2750n {vdd}  27.8500n {vdd}
+ 27.9000n 0  28.4750n 0  28.5250n {vdd}  29.1000n {vdd}  29.1500n 0  29.7250n 0
+ 29.7750n {vdd}  30.3500n {vdd}  30.4000n 0  30.9750n 0  31.0250n {vdd}  31.6000n {vdd}
+ 31.6500n 0  32.2250n 0  32.2750n {vdd}  32.8500n {vdd}  32.9000n 0  33.4750n 0
+ 33.5250n {vdd}  34.1000n {vdd}  34.1500n 0  34.7250n 0  34.7750n {vdd}  35.3500n {vdd}
+ 35.4000n 0  44.9750n 0  45.0250n {vdd}  45.6000n {vdd}  45.6500n 0  46.2250n 0
+ 46.2750n {vdd}  46.8500n {vdd}  46.9000n 0  47.4750n 0  47.5250n {vdd}  48.1000n {vdd}
+ 48.1500n 0  48.7250n 0  48.7750n {vdd}  49.3500n {vdd}  49.4000n 0  49.9750n 0
+ 50.0250n {vdd}  50.6000n {vdd}  50.6500n 0  51.2250n 0  51.2750n {vdd}  51.8500n {vdd}
+ 51.9000n 0  52.4750n 0  52.5250n {vdd}  53.1000n {vdd}  53.1500n 0  53.7250n 0
+ 53.7750n {vdd}  54.3500n {vdd}  54.4000n 0  54.9750n 0  55.0250n {vdd}  55.6000n {vdd}
+ 55.6500n 0  56.2250n 0  56.2750n {vdd}  56.8500n {vdd}  56.9000n 0  57.4750n 0
+ 57.5250n {vdd}  58.1000n {vdd}  58.1500n 0  58.7250n 0  58.7750n {vdd}  59.3500n {vdd}
+ 59.4000n 0  59.9750n 0  60.0250n {vdd}  60.6000n {vdd}  60.6500n 0  61.2250n 0
+ 61.2750n {vdd}  61.8500n {vdd}  61.9000n 0  62.4750n 0  62.5250n {vdd}  63.1000n {vdd}
+ 63.1500n 0  63.7250n 0  63.7750n {vdd}  64.3500n {vdd}  64.4000n 0  64.9750n 0
+ 65.0250n {vdd}  65.6000n {vdd}  65.6500n 0  66.2250n 0  66.2750n {vdd}  66.8500n {vdd}
+ 66.9000n 0  67.4750n 0  67.5250n {vdd}  68.1000n {vdd}  68.1500n 0  68.7250n 0
+ 68.7750n {vdd}  69.3500n {vdd}  69.4000n 0  69.9750n 0  70.0250n {vdd}  70.6000n {vdd}
+ 70.6500n 0  71.2250n 0  71.2750n {vdd}  71.8500n {vdd}  71.9000n 0  72.4750n 0
+ 72.5250n {vdd}  73.1000n {vdd}  73.1500n 0  73.7250n 0  73.7750n {vdd}  74.3500n {vdd}
+ 74.4000n 0
+ )
Vclkb   clkb_drv 0 PWL(
+ 0.0000n {vdd}  5.9750n {vdd}  6.0250n 0  6.6000n 0  6.6500n {vdd}  7.2250n {vdd}
+ 7.2750n 0  7.8500n 0  7.9000n {vdd}  8.4750n {vdd}  8.5250n 0  9.1000n 0
+ 9.1500n {vdd}  9.7250n {vdd}  9.7750n 0  10.3500n 0  10.4000n {vdd}  10.9750n {vdd}
+ 11.0250n 0  11.6000n 0  11.6500n {vdd}  12.2250n {vdd}  12.2750n 0  12.8500n 0
+ 12.9000n {vdd}  13.4750n {vdd}  13.5250n 0  14.1000n 0  14.1500n {vdd}  14.7250n {vdd}
+ 14.7750n 0  15.3500n 0  15.4000n {vdd}  15.9750n {vdd}  16.0250n 0  16.6000n 0
+ 16.6500n {vdd}  17.2250n {vdd}  17.2750n 0  17.8500n 0  17.9000n {vdd}  18.4750n {vdd}
+ 18.5250n 0  19.1000n 0  19.1500n {vdd}  19.7250n {vdd}  19.7750n 0  20.3500n 0
+ 20.4000n {vdd}  20.9750n {vdd}  21.0250n 0  21.6000n 0  21.6500n {vdd}  22.2250n {vdd}
+ 22.2750n 0  22.8500n 0  22.9000n {vdd}  23.4750n {vdd}  23.5250n 0  24.1000n 0
+ 24.1500n {vdd}  24.7250n {vdd}  24.7750n 0  25.3500n 0  25.4000n {vdd}  25.9750n {vdd}
+ 26.0250n 0  26.6000n 0  26.6500n {vdd}  27.2250n {vdd}  27.2750n 0  27.8500n 0
+ 27.9000n {vdd}  28.4750n {vdd}  28.5250n 0  29.1000n 0  29.1500n {vdd}  29.7250n {vdd}
+ 29.7750n 0  30.3500n 0  30.4000n {vdd}  30.9750n {vdd}  31.0250n 0  31.6000n 0
+ 31.6500n {vdd}  32.2250n {vdd}  32.2750n 0  32.8500n 0  32.9000n {vdd}  33.4750n {vdd}
+ 33.5250n 0  34.1000n 0  34.1500n {vdd}  34.7250n {vdd}  34.7750n 0  35.3500n 0
+ 35.4000n {vdd}  44.9750n {vdd}  45.0250n 0  45.6000n 0  45.6500n {vdd}  46.2250n {vdd}
+ 46.2750n 0  46.8500n 0  46.9000n {vdd}  47.4750n {vdd}  47.5250n 0  48.1000n 0
+ 48.1500n {vdd}  48.7250n {vdd}  48.7750n 0  49.3500n 0  49.4000n {vdd}  49.9750n {vdd}
+ 50.0250n 0  50.6000n 0  50.6500n {vdd}  51.2250n {vdd}  51.2750n 0  51.8500n 0
+ 51.9000n {vdd}  52.4750n {vdd}  52.5250n 0  53.1000n 0  53.1500n {vdd}  53.7250n {vdd}
+ 53.7750n 0  54.3500n 0  54.4000n {vdd}  54.9750n {vdd}  55.0250n 0  55.6000n 0
+ 55.6500n {vdd}  56.2250n {vdd}  56.2750n 0  56.8500n 0  56.9000n {vdd}  57.4750n {vdd}
+ 57.5250n 0  58.1000n 0  58.1500n {vdd}  58.7250n {vdd}  58.7750n 0  59.3500n 0
+ 59.4000n {vdd}  59.9750n {vdd}  60.0250n 0  60.6000n 0  60.6500n {vdd}  61.2250n {vdd}
+ 61.2750n 0  61.8500n 0  61.9000n {vdd}  62.4750n {vdd}  62.5250n 0  63.1000n 0
+ 63.1500n {vdd}  63.7250n {vdd}  63.7750n 0  64.3500n 0  64.4000n {vdd}  64.9750n {vdd}
+ 65.0250n 0  65.6000n 0  65.6500n {vdd}  66.2250n {vdd}  66.2750n 0  66.8500n 0
+ 66.9000n {vdd}  67.4750n {vdd}  67.5250n 0  68.1000n 0  68.1500n {vdd}  68.7250n {vdd}
+ 68.7750n 0  69.3500n 0  69.4000n {vdd}  69.9750n {vdd}  70.0250n 0  70.6000n 0
+ 70.6500n {vdd}  71.2250n {vdd}  71.2750n 0  71.8500n 0  71.9000n {vdd}  72.4750n {vdd}
+ 72.5250n 0  73.1000n 0  73.1500n {vdd}  73.7250n {vdd}  73.7750n 0  74.3500n 0
+ 74.4000n {vdd}
+ )
Vqe     qe_drv   0 PWL(
+ 0.0000n 0  6.0950n 0  6.1450n {vdd}  11.0950n {vdd}  11.1450n 0  18.5950n 0
+ 18.6450n {vdd}  19.8450n {vdd}  19.8950n 0  26.0950n 0  26.1450n {vdd}  28.5950n {vdd}
+ 28.6450n 0  33.5950n 0  33.6450n {vdd}  34.8450n {vdd}  34.8950n 0  45.0950n 0
+ 45.1450n {vdd}  46.3450n {vdd}  46.3950n 0  50.0950n 0  50.1450n {vdd}  55.0950n {vdd}
+ 55.1450n 0  57.5950n 0  57.6450n {vdd}  58.8450n {vdd}  58.8950n 0  62.5950n 0
+ 62.6450n {vdd}  63.8450n {vdd}  63.8950n 0  65.0950n 0  65.1450n {vdd}  67.5950n {vdd}
+ 67.6450n 0  70.0950n 0  70.1450n {vdd}  73.8450n {vdd}  73.8950n 0
+ )
Vqo     qo_drv   0 PWL(
+ 0.0000n 0  6.7200n 0  6.7700n {vdd}  10.4700n {vdd}  10.5200n 0  14.2200n 0
+ 14.2700n {vdd}  15.4700n {vdd}  15.5200n 0  17.9700n 0  18.0200n {vdd}  19.2200n {vdd}
+ 19.2700n 0  21.7200n 0  21.7700n {vdd}  24.2200n {vdd}  24.2700n 0  25.4700n 0
+ 25.5200n {vdd}  27.9700n {vdd}  28.0200n 0  29.2200n 0  29.2700n {vdd}  30.4700n {vdd}
+ 30.5200n 0  31.7200n 0  31.7700n {vdd}  34.2200n {vdd}  34.2700n 0  35.4700n 0
+ 35.5200n {vdd}  49.4700n {vdd}  49.5200n 0  50.7200n 0  50.7700n {vdd}  53.2200n {vdd}
+ 53.2700n 0  56.9700n 0  57.0200n {vdd}  59.4700n {vdd}  59.5200n 0  60.7200n 0
+ 60.7700n {vdd}  61.9700n {vdd}  62.0200n 0  64.4700n 0  64.5200n {vdd}  65.7200n {vdd}
+ 65.7700n 0  66.9700n 0  67.0200n {vdd}  70.7200n {vdd}  70.7700n 0  71.9700n 0
+ 72.0200n {vdd}
+ )
Vrst    rst_drv  0 PWL(
+ 0.0000n {vdd}  2.9750n {vdd}  3.0250n 0  37.9750n 0  38.0250n {vdd}  41.9750n {vdd}
+ 42.0250n 0
+ )

Rclk   clk_drv  clk  100
Rclkb  clkb_drv clkb 100
Rqe    qe_drv   qe   200
Rqo    qo_drv   qo   200
Rrst   rst_drv  rst  200

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
Xdiv   clk rst wclk vdd_div vss dqs_div
Xdes   qe qo clk clkb wclk q0 q1 q2 q3 q4 q5 q6 q7 vdd_deser vss dq_deser
Vss    vss 0 0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* clk and clkb also reach the samplers and the seven other lanes.
Cclk_lanes   clk  vss 160f
Cclkb_lanes  clkb vss 160f
Cwclk_lanes  wclk vss 100f
Cqe_wire     qe   vss 5f
Cqo_wire     qo   vss 5f

* byte logic inputs, one small inverter each plus wire
.subckt dq_deser_bench_in a vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw  a vss 15f
.ends
Xin0 q0 vdd_load vss dq_deser_bench_in
Xin1 q1 vdd_load vss dq_deser_bench_in
Xin2 q2 vdd_load vss dq_deser_bench_in
Xin3 q3 vdd_load vss dq_deser_bench_in
Xin4 q4 vdd_load vss dq_deser_bench_in
Xin5 q5 vdd_load vss dq_deser_bench_in
Xin6 q6 vdd_load vss dq_deser_bench_in
Xin7 q7 vdd_load vss dq_deser_bench_in

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option method=gear
.tran 5p 78n 0 5p

.control
run
rusage time
let vh = v(vdd_deser)[0] / 2

* ----------------------------------------------------------------------------
* Power
* ----------------------------------------------------------------------------
meas tran deser_current avg i(Vdd_deser) from=6n to=36n > /dev/null
meas tran div_current   avg i(Vdd_div)   from=6n to=36n > /dev/null
let power_mw = -deser_current * v(vdd_deser)[0] * 1e3
let energy_pj_bit = power_mw * 1e-3 / 1.6e9 * 1e12
let div_power_mw = -div_current * v(vdd_deser)[0] * 1e3

* ----------------------------------------------------------------------------
* Word clock edges
* ----------------------------------------------------------------------------
* Expected at clk rises 5, 9, 13, 17, 21 of each burst; the clk rises of
* the second burst are numbered on from 25.
let edge = vector(10)
let edge[0] = 5
let edge[1] = 9
let edge[2] = 13
let edge[3] = 17
let edge[4] = 21
let n = 5
while n lt 10
  let edge[n] = edge[n - 5] + 24
  let n = n + 1
end
let wrise = vector(12)
let wclk_rises = 0
let wclk_edge_errors = 0
let wclk_delay_max_ps = 0
let wclk_delay_min_ps = 1e6
let k = 1
while k le 12
  let tw = -1
  meas tran tw when v(wclk)=vh rise=$&k > /dev/null
  if tw gt 0
    let wrise[k - 1] = tw
    let wclk_rises = wclk_rises + 1
    if k le 10
      let c = edge[k - 1]
      let tc = -1
      meas tran tc when v(clk)=vh rise=$&c > /dev/null
      let dly = (tw - tc) * 1e12
      if dly lt 0 or dly gt 625
        let wclk_edge_errors = wclk_edge_errors + 1
      end
      if dly gt wclk_delay_max_ps
        let wclk_delay_max_ps = dly
      end
      if dly lt wclk_delay_min_ps
        let wclk_delay_min_ps = dly
      end
    end
  end
  let k = k + 1
end
let wclk_edge_errors = wclk_edge_errors + abs(wclk_rises - 10)

* ----------------------------------------------------------------------------
* Words at each wclk rise + 2.5 ns
* ----------------------------------------------------------------------------
* sent bits of the ten loaded words, q0 first
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
compose sent2 values 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1
let words = 0
let word_errors = 0
let k = 1
while k le 10
  if k le wclk_rises
    let ts = wrise[k - 1] + 2.5e-9
    let bad = 0
    set bits = ""
    let i = 0
    while i lt 8
      let qv = -1
      meas tran qv find v(q$&i) at=$&ts > /dev/null
      let got = qv gt vh
      set bits = "$bits $&got"
      if k le 5
        let want = sent[(k - 1) * 8 + i]
      else
        let want = sent2[(k - 6) * 8 + i]
      end
      if abs(got - want) gt 0.5
        let bad = 1
      end
      let i = i + 1
    end
    echo "word $&k q0 to q7 $bits"
    let words = words + 1
    let word_errors = word_errors + bad
  end
  let k = k + 1
end
let word_errors = word_errors + 10 - words

* ----------------------------------------------------------------------------
* Hand-over to the byte logic
* ----------------------------------------------------------------------------
* Every q edge after the first strobe edge is timed against the wclk falls
* on either side of it.  q_settle_ps is its age after the last wclk rise.
let q_settle_ps = 0
let q_setup_fall_ps = 1e6
let q_hold_fall_ps = 1e6
let q_edges = 0
let i = 0
while i lt 8
  let c = 1
  let more = 1
  while more
    let tq = -1
    meas tran tq when v(q$&i)=vh cross=$&c td=6n > /dev/null
    if tq lt 0
      let more = 0
    else
      let q_edges = q_edges + 1
      let last = -1
      let k = 0
      while k lt wclk_rises
        if wrise[k] lt tq
          let last = wrise[k]
        end
        let k = k + 1
      end
      let age = (tq - last) * 1e12
      if last lt 0
        let age = 1e6
      end
      if age gt q_settle_ps
        let q_settle_ps = age
      end
      let tf = -1
      meas tran tf when v(wclk)=vh fall=1 td=$&tq > /dev/null
      if tf gt 0
        let su = (tf - tq) * 1e12
        if su lt q_setup_fall_ps
          let q_setup_fall_ps = su
        end
      end
      let from = tq - 4.9e-9
      let tp = -1
      meas tran tp when v(wclk)=vh fall=1 td=$&from > /dev/null
      if tp gt 0 and tp lt tq
        let ho = (tq - tp) * 1e12
        if ho lt q_hold_fall_ps
          let q_hold_fall_ps = ho
        end
      end
      let c = c + 1
    end
  end
  let i = i + 1
end

* ----------------------------------------------------------------------------
* Chain margins
* ----------------------------------------------------------------------------
* A chain register takes its input when its master phase (high, or low for
* the odd latch) falls.  Setup is taken from the settling of the inner node
* (the output of a flop's master, or of the latch) to that fall, so the register's own setup
* path is inside it.  Hold is taken from the fall to the next crossing of d.
set regs = ( xe1 xe2 xe3 xe4 xo1 xo2 xo3 xo4 )
set inner = ( xdes.xe1.m xdes.xe2.m xdes.xe3.m xdes.xe4.m xdes.o1q xdes.xo2.m xdes.xo3.m xdes.xo4.m )
set dnets = ( xdes.qen xdes.e1q xdes.e2q xdes.e3q qo xdes.o1q xdes.o2q xdes.o3q )
set phases = ( xdes.high xdes.high xdes.high xdes.high xdes.low xdes.high xdes.high xdes.high )
let setup_chain_ps = 1e6
let hold_chain_ps = 1e6
let f = 1
while f le 8
  let fs = 1e6
  let fh = 1e6
  let c = 1
  let more = 1
  while more
    let tm = -1
    meas tran tm when v($inner[$&f])=vh cross=$&c td=6n > /dev/null
    if tm lt 0
      let more = 0
    else
      let te = -1
      meas tran te when v($phases[$&f])=vh fall=1 td=$&tm > /dev/null
      if te gt 0
        let s = (te - tm) * 1e12
        if s lt fs
          let fs = s
        end
      end
      let c = c + 1
    end
  end
  let c = 1
  let more = 1
  while more
    let tdat = -1
    meas tran tdat when v($dnets[$&f])=vh cross=$&c td=6n > /dev/null
    if tdat lt 0
      let more = 0
    else
      let from = tdat - 1.25e-9
      let tp = -1
      meas tran tp when v($phases[$&f])=vh fall=1 td=$&from > /dev/null
      if tp gt 0 and tp lt tdat
        let h = (tdat - tp) * 1e12
        if h lt fh
          let fh = h
        end
      end
      let c = c + 1
    end
  end
  echo "$regs[$&f] setup $&fs ps hold $&fh ps"
  if fs lt setup_chain_ps
    let setup_chain_ps = fs
  end
  if fh lt hold_chain_ps
    let hold_chain_ps = fh
  end
  let f = f + 1
end

* ----------------------------------------------------------------------------
* Word latch margins
* ----------------------------------------------------------------------------
* Setup runs from the last crossing of d to the opening of the pulse (load
* rising), which is stricter than to its close.  A crossing inside the pulse
* counts as negative setup.  Hold runs from the close (load falling) to the
* next crossing of d.  The write margin runs from the latch's output (q)
* settling to the close, so it shows that the pulse is wide enough.
set lnets = ( xdes.e4q xdes.o4q xdes.e3q xdes.o3q xdes.e2q xdes.o2q xdes.e1q xdes.o1q )
let setup_word_ps = 1e6
let hold_word_ps = 1e6
let write_word_ps = 1e6
let pulse_width_max_ps = 0
let pulse_width_min_ps = 1e6
let k = 1
while k le wclk_rises
  let tr = -1
  let tf = -1
  meas tran tr when v(xdes.load)=vh rise=$&k > /dev/null
  meas tran tf when v(xdes.load)=vh fall=$&k > /dev/null
  if tr gt 0 and tf gt tr
    let pw = (tf - tr) * 1e12
    if pw gt pulse_width_max_ps
      let pulse_width_max_ps = pw
    end
    if pw lt pulse_width_min_ps
      let pulse_width_min_ps = pw
    end
  end
  let k = k + 1
end
let f = 1
while f le 8
  let ls = 1e6
  let lh = 1e6
  let lw = 1e6
  let c = 1
  let more = 1
  while more
    let tdat = -1
    meas tran tdat when v($lnets[$&f])=vh cross=$&c td=6n > /dev/null
    if tdat lt 0
      let more = 0
    else
      let tf = -1
      meas tran tf when v(xdes.load)=vh fall=1 td=$&tdat > /dev/null
      if tf gt 0
        let from = tf - 1e-9
        let tr = -1
        meas tran tr when v(xdes.load)=vh rise=1 td=$&from > /dev/null
        let s = (tr - tdat) * 1e12
        if s lt ls
          let ls = s
        end
      end
      let from = tdat - 4.9e-9
      let tp = -1
      meas tran tp when v(xdes.load)=vh fall=1 td=$&from > /dev/null
      if tp gt 0 and tp lt tdat
        let h = (tdat - tp) * 1e12
        if h lt lh
          let lh = h
        end
      end
      let c = c + 1
    end
  end
  let c = 1
  let more = 1
  while more
    let ty = -1
    let i = f - 1
    meas tran ty when v(q$&i)=vh cross=$&c td=6n > /dev/null
    if ty lt 0
      let more = 0
    else
      let tf = -1
      meas tran tf when v(xdes.load)=vh fall=1 td=$&ty > /dev/null
      if tf gt 0
        let w = (tf - ty) * 1e12
        if w lt lw
          let lw = w
        end
      end
      let c = c + 1
    end
  end
  echo "word latch $&f setup $&ls ps hold $&lh ps write $&lw ps"
  if ls lt setup_word_ps
    let setup_word_ps = ls
  end
  if lh lt hold_word_ps
    let hold_word_ps = lh
  end
  if lw lt write_word_ps
    let write_word_ps = lw
  end
  let f = f + 1
end
let setup_margin_ps = setup_chain_ps
if setup_word_ps lt setup_margin_ps
  let setup_margin_ps = setup_word_ps
end
let hold_margin_ps = hold_chain_ps
if hold_word_ps lt hold_margin_ps
  let hold_margin_ps = hold_word_ps
end

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
echo "wclk_rises = $&wclk_rises"
echo "wclk_edge_errors = $&wclk_edge_errors"
echo "wclk_delay_min_ps = $&wclk_delay_min_ps"
echo "wclk_delay_max_ps = $&wclk_delay_max_ps"
echo "words = $&words"
echo "word_errors = $&word_errors"
echo "q_edges = $&q_edges"
echo "q_settle_ps = $&q_settle_ps"
echo "q_setup_fall_ps = $&q_setup_fall_ps"
echo "q_hold_fall_ps = $&q_hold_fall_ps"
echo "setup_chain_ps = $&setup_chain_ps"
echo "hold_chain_ps = $&hold_chain_ps"
echo "setup_word_ps = $&setup_word_ps"
echo "hold_word_ps = $&hold_word_ps"
echo "write_word_ps = $&write_word_ps"
echo "pulse_width_min_ps = $&pulse_width_min_ps"
echo "pulse_width_max_ps = $&pulse_width_max_ps"
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "power_mw = $&power_mw"
echo "energy_pj_bit = $&energy_pj_bit"
echo "div_power_mw = $&div_power_mw"
rusage time
quit
.endc
.end
