* ============================================================================
* dq_deskew.spice : per-bit deskew, 32 switched-load steps
* ============================================================================

.subckt dq_deskew in out d0 d1 d2 d3 d4 vdd vss

* ----------------------------------------------------------------------------
* Delay chain
* ----------------------------------------------------------------------------
* Six inversions. Only tap1 and tap2 carry loads, and they are of opposite
* polarity, so rising and falling edges see the same loads. Each loaded tap
* is driven from a sharp edge and restored by two plain inverters.
XMN_DRV1 tap1 in vss vss sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ sets the delay of one load cell on tap1
XMP_DRV1 tap1 in vdd vdd sky130_fd_pr__pfet_01v8 W=2.8 L=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ twice the NMOS for equal edges
XMN_RES1 mid1 tap1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the slow tap1 edge
XMP_RES1 mid1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
XMN_RES2 mid2 mid1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge into the second driver
XMP_RES2 mid2 mid1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
XMN_DRV2 tap2 mid2 vss vss sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ matches DRV1 so both taps weigh alike
XMP_DRV2 tap2 mid2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.8 L=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ twice the NMOS for equal edges
XMN_RES3 mid3 tap2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the slow tap2 edge
XMP_RES3 mid3 tap2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
XMN_OUT out mid3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sampler input and its wire
XMP_OUT out mid3 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for equal edges

* ----------------------------------------------------------------------------
* Code inversion
* ----------------------------------------------------------------------------
XMN_CODE0 db0 d0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static net, minimum size
XMP_CODE0 db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static net, minimum size
XMN_CODE1 db1 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static net, minimum size
XMP_CODE1 db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static net, minimum size
XMN_CODE2 db2 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static net, minimum size
XMP_CODE2 db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static net, minimum size
XMN_CODE3 db3 d3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static net, minimum size
XMP_CODE3 db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static net, minimum size
XMN_CODE4 db4 d4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static net, minimum size
XMP_CODE4 db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static net, minimum size

* ----------------------------------------------------------------------------
* Load cells, bit k is 2^k unit cells on each tap
* ----------------------------------------------------------------------------
* A unit cell is a transmission gate and an NMOS gate capacitor. The full-swing
* gate keeps the cell node from creeping up during long runs, which an NMOS
* switch alone allowed (about 20 ps on the first edge after idle).
XMN_SW1_0 tap1 d0 cell1_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its parasitics set code 0
XMP_SW1_0 tap1 db0 cell1_0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the high level in full
XMN_CAP1_0 vss cell1_0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit gate load, about 5.5 ps a step at ff
XMN_SW1_1 tap1 d1 cell1_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ minimum switch, its parasitics set code 0
XMP_SW1_1 tap1 db1 cell1_1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ passes the high level in full
XMN_CAP1_1 vss cell1_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ unit gate load, about 5.5 ps a step at ff
XMN_SW1_2 tap1 d2 cell1_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ minimum switch, its parasitics set code 0
XMP_SW1_2 tap1 db2 cell1_2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ passes the high level in full
XMN_CAP1_2 vss cell1_2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ unit gate load, about 5.5 ps a step at ff
XMN_SW1_3 tap1 d3 cell1_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ minimum switch, its parasitics set code 0
XMP_SW1_3 tap1 db3 cell1_3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ passes the high level in full
XMN_CAP1_3 vss cell1_3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ unit gate load, about 5.5 ps a step at ff
XMN_SW1_4 tap1 d4 cell1_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ minimum switch, its parasitics set code 0
XMP_SW1_4 tap1 db4 cell1_4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ passes the high level in full
XMN_CAP1_4 vss cell1_4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ unit gate load, about 5.5 ps a step at ff

XMN_SW2_0 tap2 d0 cell2_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its parasitics set code 0
XMP_SW2_0 tap2 db0 cell2_0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the high level in full
XMN_CAP2_0 vss cell2_0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit gate load, about 5.5 ps a step at ff
XMN_SW2_1 tap2 d1 cell2_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ minimum switch, its parasitics set code 0
XMP_SW2_1 tap2 db1 cell2_1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ passes the high level in full
XMN_CAP2_1 vss cell2_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ unit gate load, about 5.5 ps a step at ff
XMN_SW2_2 tap2 d2 cell2_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ minimum switch, its parasitics set code 0
XMP_SW2_2 tap2 db2 cell2_2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ passes the high level in full
XMN_CAP2_2 vss cell2_2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ unit gate load, about 5.5 ps a step at ff
XMN_SW2_3 tap2 d3 cell2_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ minimum switch, its parasitics set code 0
XMP_SW2_3 tap2 db3 cell2_3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ passes the high level in full
XMN_CAP2_3 vss cell2_3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ unit gate load, about 5.5 ps a step at ff
XMN_SW2_4 tap2 d4 cell2_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ minimum switch, its parasitics set code 0
XMP_SW2_4 tap2 db4 cell2_4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ passes the high level in full
XMN_CAP2_4 vss cell2_4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ unit gate load, about 5.5 ps a step at ff

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_d0  d0  vss 12f $ wire est. 150 um
Cw_d1  d1  vss 12f $ wire est. 150 um
Cw_d2  d2  vss 12f $ wire est. 150 um
Cw_d3  d3  vss 12f $ wire est. 150 um
Cw_d4  d4  vss 12f $ wire est. 150 um
Cw_tap1 tap1 vss 3f  $ wire est. 40 um
Cw_tap2 tap2 vss 3f  $ wire est. 40 um
Cw_out  out  vss 4f  $ wire est. 50 um

.ends
