* ============================================================================
* dq_sampler.spice : DDR sense-amplifier flip-flop pair
* ============================================================================

.subckt dq_sampler d clk clkb qe qo vdd vss

* ----------------------------------------------------------------------------
* Input split
* ----------------------------------------------------------------------------
* The pass gate gives dt about the delay of the inverter. It is skewed to
* pass rising edges faster, because capturing a one had the wider window.
XMN_DINV dc d vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives both latch inputs in about 25 ps
XMP_DINV dc d vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ equal edges
XMN_DPASS dt vdd d vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so dt falls late and hold shrinks
XMP_DPASS dt vss d vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ strong, so dt rises early and setup shrinks

* ----------------------------------------------------------------------------
* Flip-flops
* ----------------------------------------------------------------------------
XFF_EVEN dt dc clk  qe vdd vss dq_sampler_saff
XFF_ODD  dt dc clkb qo vdd vss dq_sampler_saff

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_clk  clk  vss 8f $ wire est. 100 um
Cw_clkb clkb vss 8f $ wire est. 100 um
Cw_qe   qe   vss 5f $ wire est. 60 um
Cw_qo   qo   vss 5f $ wire est. 60 um

.ends


* ----------------------------------------------------------------------------
* Sense-amplifier flip-flop
* ----------------------------------------------------------------------------

.subckt dq_sampler_saff inp inn clk q vdd vss

* ----------------------------------------------------------------------------
* StrongARM latch, precharged while clk is low
* ----------------------------------------------------------------------------
* The tail, input pair and latch NMOS are low-threshold because the decision
* time sets both the window and the clock-to-q at ss.
XMN_TAIL tail clk vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decides in about 45 ps at tt
XMN_INP a inp tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the tail, full-swing input
XMN_INN b inn tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMN_INP
XMN_SHORT a vdd b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps a path to the tail if d moves late
XMN_LATS sb rb a vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration, under the input pair
XMN_LATR rb sb b vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMN_LATS
XMP_LATS sb rb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the high side, small to decide fast
XMP_LATR rb sb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMP_LATS
XMP_PRES sb clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges sb within half a strobe cycle
XMP_PRER rb clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMP_PRES
XMP_PREA a clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the previous decision on a
XMP_PREB b clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the previous decision on b

* ----------------------------------------------------------------------------
* Set and reset buffers
* ----------------------------------------------------------------------------
* Both output drivers see restored edges, because a partly discharged sb
* driving the pull-up of q directly stretched the window by 20 ps.
XMN_SINV s sb vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ light load on sb
XMP_SINV s sb vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ light load on sb
XMN_RINV r rb vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ matches XMN_SINV
XMP_RINV r rb vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ matches XMP_SINV
XMN_SBUF sbb s vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ restored gate for the pull-up of q
XMP_SBUF sbb s vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ restored gate for the pull-up of q
XMN_RBUF rbb r vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ matches XMN_SBUF
XMP_RBUF rbb r vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ matches XMP_SBUF

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
XMP_SETQ q sbb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 10 fF and the wire
XMN_RSTQ q r vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives 10 fF and the wire
XMP_SETQB qb rbb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMP_SETQ so both sides load alike
XMN_RSTQB qb s vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMN_RSTQ

* ----------------------------------------------------------------------------
* NAND set-reset latch, holds q while the latch precharges
* ----------------------------------------------------------------------------
* Minimum size so that the output drivers overcome it without a fight.
XMP_SETA q sb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
XMP_SETB q qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
XMN_SETA q sb ns vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
XMN_SETB ns qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
XMP_RSTA qb rb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
XMP_RSTB qb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
XMN_RSTA qb rb nr vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only
XMN_RSTB nr q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only

.ends
