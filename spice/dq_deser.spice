* ============================================================================
* dq_deser.spice : 1:8 deserialiser, even and odd shift chains
* ============================================================================

* ----------------------------------------------------------------------------
* Flop, rising edge of ck, ckb its complement
* ----------------------------------------------------------------------------
.subckt dq_deser_dff d ck ckb q vdd vss

* master, open while ck is low
XMN_MTG    d      ckb    m1     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, clock load counts 15 times
XMP_MTG    d      ck     m1     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, clock load counts 15 times
XMN_MINV   m2     m1     vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, drives one slave gate
XMP_MINV   m2     m1     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ twice n for a balanced trip point
XMN_MFB    mf     m2     vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMP_MFB    mf     m2     vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMN_MFTG   mf     ck     m1     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMP_MFTG   mf     ckb    m1     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only

* slave, open while ck is high
XMN_STG    m2     ck     s1     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, clock load counts 15 times
XMP_STG    m2     ckb    s1     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, clock load counts 15 times
XMN_SINV   q      s1     vss    vss  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ drives the next flop and a 10 fF wire
XMP_SINV   q      s1     vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ twice n for a balanced trip point
XMN_SFB    sf     q      vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMP_SFB    sf     q      vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMN_SFTG   sf     ckb    s1     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
XMP_SFTG   sf     ck     s1     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ keeper only
.ends dq_deser_dff

* ----------------------------------------------------------------------------
* Deserialiser
* ----------------------------------------------------------------------------
.subckt dq_deser qe qo clk clkb wclk q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* strobe buffers
XMN_CKI    ckn    clk    vss    vss  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ small load on the lane clock
XMP_CKI    ckn    clk    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ small load on the lane clock
XMN_CKO    ck     ckn    vss    vss  sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 90 fF of flop gates and wire
XMP_CKO    ck     ckn    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4.0  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 90 fF of flop gates and wire
XMN_CBI    cbn    clkb   vss    vss  sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ small load on the lane clock
XMP_CBI    cbn    clkb   vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ small load on the lane clock
XMN_CBO    cb     cbn    vss    vss  sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 90 fF of flop gates and wire
XMP_CBO    cb     cbn    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4.0  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 90 fF of flop gates and wire
Cw_ck   ck   vss 25f  $ wire est. 170 um
Cw_cb   cb   vss 25f  $ wire est. 170 um

* even bits, one strobe cycle per flop pair, taps on the clk flops
XE1 qe  cb ck ea1 vdd vss dq_deser_dff
XE2 ea1 ck cb t6  vdd vss dq_deser_dff
XE3 t6  cb ck ea2 vdd vss dq_deser_dff
XE4 ea2 ck cb t4  vdd vss dq_deser_dff
XE5 t4  cb ck ea3 vdd vss dq_deser_dff
XE6 ea3 ck cb t2  vdd vss dq_deser_dff
XE7 t2  cb ck ea4 vdd vss dq_deser_dff
XE8 ea4 ck cb t0  vdd vss dq_deser_dff

* odd bits
XO1 qo  ck cb t7  vdd vss dq_deser_dff
XO2 t7  cb ck ob1 vdd vss dq_deser_dff
XO3 ob1 ck cb t5  vdd vss dq_deser_dff
XO4 t5  cb ck ob2 vdd vss dq_deser_dff
XO5 ob2 ck cb t3  vdd vss dq_deser_dff
XO6 t3  cb ck ob3 vdd vss dq_deser_dff
XO7 ob3 ck cb t1  vdd vss dq_deser_dff

* word load delay
* wclk rises just after the clk edge at which the taps change, so the word
* loads on a copy delayed to the middle of the taps' stable cycle.
XMN_LD1    ld1    wclk   vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ small load on the lane wclk
XMP_LD1    ld1    wclk   vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ small load on the lane wclk
XMN_LD2    ld2    ld1    vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.7  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ long L for delay at little power
XMP_LD2    ld2    ld1    vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.7  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ long L for delay at little power
XMN_LD3    ld3    ld2    vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.7  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ long L for delay at little power
XMP_LD3    ld3    ld2    vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.7  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ long L for delay at little power
XMN_LD4    ld4    ld3    vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ restores the edge
XMP_LD4    ld4    ld3    vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ restores the edge
XMN_LD5    lkb    ld4    vss    vss  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 40 fF of load-flop gates and wire
XMP_LD5    lkb    ld4    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ 40 fF of load-flop gates and wire
XMN_LD6    lk     lkb    vss    vss  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ 40 fF of load-flop gates and wire
XMP_LD6    lk     lkb    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62    $ 40 fF of load-flop gates and wire
Cw_lk   lk   vss 12f  $ wire est. 80 um
Cw_lkb  lkb  vss 12f  $ wire est. 80 um

* word register
XL0 t0 lk lkb q0 vdd vss dq_deser_dff
XL1 t1 lk lkb q1 vdd vss dq_deser_dff
XL2 t2 lk lkb q2 vdd vss dq_deser_dff
XL3 t3 lk lkb q3 vdd vss dq_deser_dff
XL4 t4 lk lkb q4 vdd vss dq_deser_dff
XL5 t5 lk lkb q5 vdd vss dq_deser_dff
XL6 t6 lk lkb q6 vdd vss dq_deser_dff
XL7 t7 lk lkb q7 vdd vss dq_deser_dff
.ends dq_deser
