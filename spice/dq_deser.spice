* ============================================================================
* dq_deser.spice : 1:8 deserialiser, shift chains and word latches
* ============================================================================

* ----------------------------------------------------------------------------
* Latch, open while en is high, y the inverse of d
* ----------------------------------------------------------------------------
* The keeper's pull-down is switched off while the latch is open, so a one
* is written without a fight.  A zero is written against the weak keeper
* pull-up only.
.subckt dq_deser_latch d en enb y vdd vss wn=0.42 wp=0.84 wpass=0.42

XMN_PASS   d      en     x      vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, light clock load
XMP_PASS   d      enb    x      vdd  sky130_fd_pr__pfet_01v8 W={wpass} L=0.15 nf=1 ad={0.29*wpass} as={0.29*wpass} pd={2*wpass+0.58} ps={2*wpass+0.58}    $ carries x above vdd - Vtn, minimum in the chains
XMN_INV    y      x      vss    vss  sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}    $ sized by the load on y
XMP_INV    y      x      vdd    vdd  sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}    $ twice n for a balanced trip point
XMP_KEEP   x      y      vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.3  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ weak, loses to the pass gate and an n driver
XMN_KEEP   x      y      kx     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMN_HOLD   kx     enb    vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
.ends dq_deser_latch

* ----------------------------------------------------------------------------
* Flop, master open while mo is high, slave open while so is high
* ----------------------------------------------------------------------------
.subckt dq_deser_flop d mo mob so sob q vdd vss
XM d  mo mob m vdd vss dq_deser_latch
XS m  so sob q vdd vss dq_deser_latch
.ends dq_deser_flop

* ----------------------------------------------------------------------------
* Deserialiser
* ----------------------------------------------------------------------------
.subckt dq_deser qe qo clk clkb wclk q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* strobe phases
* high is open while clk is high and low while clk is low, and both fall at
* once.  low rises a slow inverter delay after the clk fall, and that gap
* after the masters close is the hold margin of the chains, which shift on
* one edge.  high rises two fast inverters after the clk rise, so a slave
* has always closed before its master opens.
XMN_DLY1   delay1 clk    vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ fast fall, the masters open early
XMP_DLY1   delay1 clk    vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.55 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ slow rise sets the gap before the slaves open
XMN_DLY2   delay2 delay1 vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
XMP_DLY2   delay2 delay1 vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ minimum
XMN_HNA    highb  clk    hx     vss  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ stacked pair, 20 fF of pass gates and wire
XMN_HNB    hx     delay2 vss    vss  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ stacked pair, 20 fF of pass gates and wire
XMP_HNA    highb  clk    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ closes the masters
XMP_HNB    highb  delay2 vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ closes the masters
XMN_HINV   high   highb  vss    vss  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 20 fF of pass gates and wire
XMP_HINV   high   highb  vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ 20 fF of pass gates and wire
XMN_LNA    lowb   clkb   lx     vss  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ stacked pair, 20 fF of pass gates and wire
XMN_LNB    lx     delay1 vss    vss  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ stacked pair, 20 fF of pass gates and wire
XMP_LNA    lowb   clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ closes the slaves
XMP_LNB    lowb   delay1 vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ closes the slaves
XMN_LINV   low    lowb   vss    vss  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 20 fF of pass gates and wire
XMP_LINV   low    lowb   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ 20 fF of pass gates and wire
Cw_high  high  vss 12f  $ wire est. 80 um
Cw_highb highb vss 12f  $ wire est. 80 um
Cw_low   low   vss 12f  $ wire est. 80 um
Cw_lowb  lowb  vss 12f  $ wire est. 80 um

* even chain, taken on the clk fall
* The even bits are stored inverted, like the odd ones, so that the
* inverting word latches give true outputs.
XMN_QE     qen    qe     vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ one master input
XMP_QE     qen    qe     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ one master input
XE1 qen high highb low lowb e1q vdd vss dq_deser_flop
XE2 e1q high highb low lowb e2q vdd vss dq_deser_flop
XE3 e2q high highb low lowb e3q vdd vss dq_deser_flop
XE4 e3q high highb low lowb e4q vdd vss dq_deser_flop

* odd chain, a latch closed by the clk rise, then three flops as above
XO1 qo  low  lowb o1q vdd vss dq_deser_latch
XO2 o1q high highb low lowb o2q vdd vss dq_deser_flop
XO3 o2q high highb low lowb o3q vdd vss dq_deser_flop
XO4 o3q high highb low lowb o4q vdd vss dq_deser_flop

* word pulse
* The word latches are open for one slow inverter delay after the wclk
* rise.  That closes them before the chains shift again after the next clk
* fall, at every corner.
XMN_WDLY   wdn    wclk   vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=1.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ long L sets the pulse width
XMP_WDLY   wdn    wclk   vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=1.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ long L sets the pulse width
XMN_PNA    loadb  wclk   px     vss  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ stacked pair, 20 fF of pass gates and wire
XMN_PNB    px     wdn    vss    vss  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ stacked pair, 20 fF of pass gates and wire
XMP_PNA    loadb  wclk   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ closes the word latches
XMP_PNB    loadb  wdn    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ closes the word latches
XMN_PINV   load   loadb  vss    vss  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 20 fF of pass gates and wire
XMP_PINV   load   loadb  vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ 20 fF of pass gates and wire
Cw_load  load  vss 9f   $ wire est. 60 um
Cw_loadb loadb vss 9f   $ wire est. 60 um

* word latches, q0 the earliest bit
* q7 is taken from the odd latch, which holds it from the clk rise.
* The pass PMOS is doubled to 0.84 um because at ss and 0 C the pass NMOS
* leaves x near 1.0 V, and a minimum PMOS did not lift it past the trip
* point within the pulse, so the keeper pulled x back to zero at the close.
* A wider PMOS loads loadb and shortens the write margin again.
XW0 e4q load loadb q0 vdd vss dq_deser_latch wn=0.84 wp=1.68 wpass=0.84
XW1 o4q load loadb q1 vdd vss dq_deser_latch wn=0.84 wp=1.68 wpass=0.84
XW2 e3q load loadb q2 vdd vss dq_deser_latch wn=0.84 wp=1.68 wpass=0.84
XW3 o3q load loadb q3 vdd vss dq_deser_latch wn=0.84 wp=1.68 wpass=0.84
XW4 e2q load loadb q4 vdd vss dq_deser_latch wn=0.84 wp=1.68 wpass=0.84
XW5 o2q load loadb q5 vdd vss dq_deser_latch wn=0.84 wp=1.68 wpass=0.84
XW6 e1q load loadb q6 vdd vss dq_deser_latch wn=0.84 wp=1.68 wpass=0.84
XW7 o1q load loadb q7 vdd vss dq_deser_latch wn=0.84 wp=1.68 wpass=0.84
.ends dq_deser
