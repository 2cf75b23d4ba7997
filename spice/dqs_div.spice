* ============================================================================
* dqs_div.spice : divide-by-four word clock from the delayed strobe
* ============================================================================

* ----------------------------------------------------------------------------
* Flop with asynchronous clear, rising edge of ck
* ----------------------------------------------------------------------------
.subckt dqs_div_dff d ck ckb rst rstb q vdd vss

* master, open while ck is low, m2 forced high by rst
XMN_MTG    d      ckb    m1     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, light clock load
XMP_MTG    d      ck     m1     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, light clock load
XMN_MNA    m2     m1     mx     vss  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ stacked pair, 0.65 keeps the fall fast
XMN_MNB    mx     rstb   vss    vss  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ stacked pair, 0.65 keeps the fall fast
XMP_MNA    m2     m1     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ balanced against the stacked pair
XMP_MNB    m2     rstb   vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ clear pull-up, speed not needed
XMN_MFB    mf     m2     vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMP_MFB    mf     m2     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMN_MFTG   mf     ck     m1     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMP_MFTG   mf     ckb    m1     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only

* slave, open while ck is high, q forced low by rst
XMN_STG    m2     ck     s1     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, light clock load
XMP_STG    m2     ckb    s1     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, light clock load
XMN_SNA    q      s1     vss    vss  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ drives the next stage and its gates
XMN_SNB    q      rst    vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ clear pull-down, speed not needed
XMP_SNA    q      s1     qx     vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ stacked pair, wide for the rise
XMP_SNB    qx     rst    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ stacked pair, wide for the rise
XMN_SFB    sf     q      vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMP_SFB    sf     q      vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMN_SFTG   sf     ckb    s1     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMP_SFTG   sf     ck     s1     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
.ends dqs_div_dff

* ----------------------------------------------------------------------------
* Flop with asynchronous set and a strong output, rising edge of ck
* ----------------------------------------------------------------------------
.subckt dqs_div_dffs d ck ckb rst q vdd vss

* master, open while ck is low, m2 forced low by rst
XMN_MTG    d      ckb    m1     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, light clock load
XMP_MTG    d      ck     m1     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, light clock load
XMN_MNA    m2     m1     vss    vss  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ drives s1 through the pass gate
XMN_MNB    m2     rst    vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ set pull-down, speed not needed
XMP_MNA    m2     m1     mx     vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ stacked pair, wide for the rise
XMP_MNB    mx     rst    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ stacked pair, wide for the rise
XMN_MFB    mf     m2     vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMP_MFB    mf     m2     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMN_MFTG   mf     ck     m1     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMP_MFTG   mf     ckb    m1     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only

* slave, open while ck is high, s1 pulled low by rst so q is high
* The set device overrides the keeper's 0.42 pass gate, so it is made wider.
XMN_STG    m2     ck     s1     vss  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ on the wclk path, wider than the counter's
XMP_STG    m2     ckb    s1     vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ on the wclk path, carries the s1 rise
XMN_SET    s1     rst    vss    vss  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ overrides the keeper
XMN_SINV   q      s1     vss    vss  sky130_fd_pr__nfet_01v8_lvt W=2.0  L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ low Vt, q falls for the wclk rise
XMP_SINV   q      s1     vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ q rise is not timed
XMN_SFB    sf     q      vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMP_SFB    sf     q      vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMN_SFTG   sf     ckb    s1     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMP_SFTG   sf     ck     s1     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
.ends dqs_div_dffs

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
.subckt dqs_div clk rst wclk vdd vss

* strobe complement and clear buffers
* The flops take clk itself as ck, so wclk waits on no clock buffer.
XMN_CKI    ckb    clk    vss    vss  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ four flops, 8 fF
XMP_CKI    ckb    clk    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ four flops, 8 fF
XMN_RSI    rstb   rst    vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ clear is slow, minimum
XMP_RSI    rstb   rst    vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ clear is slow, minimum
XMN_RSO    rsti   rstb   vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ clear is slow, minimum
XMP_RSO    rsti   rstb   vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ clear is slow, minimum

* Johnson pair, a then b
XA bn clk ckb rsti rstb a vdd vss dqs_div_dff
XB a  clk ckb rsti rstb b vdd vss dqs_div_dff
XMN_BN     bn     b      vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ three gate loads
XMP_BN     bn     b      vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ three gate loads

* arm after the third edge, e = e or b
XE eset clk ckb rsti rstb e vdd vss dqs_div_dff
XMN_EN     en     e      vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ one gate load
XMP_EN     en     e      vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ one gate load
XMN_ESA    eset   en     esx    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ nand, minimum
XMN_ESB    esx    bn     vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ nand, minimum
XMP_ESA    eset   en     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ nand, minimum
XMP_ESB    eset   bn     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ nand, minimum

* word clock, wn = not(e and not b), set high by rst so wclk rests low
XMN_WSA    wset   e      wsx    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ nand, minimum
XMN_WSB    wsx    bn     vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ nand, minimum
XMP_WSA    wset   e      vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ nand, minimum
XMP_WSB    wset   bn     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ nand, minimum
XW wset clk ckb rsti wn vdd vss dqs_div_dffs

* wclk driver, 110 fF of lanes and wire
XMN_WD     wclk   wn     vss    vss  sky130_fd_pr__nfet_01v8 W=4.0  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ fall is not timed
XMP_WD     wclk   wn     vdd    vdd  sky130_fd_pr__pfet_01v8 W=12.0 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58      $ 120 fF rise in about 50 ps
Cw_wclk wclk vss 10f  $ wire est. 70 um to the deserialiser
.ends dqs_div
