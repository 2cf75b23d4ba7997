* ============================================================================
* dqs_gate.spice : strobe gate, whole pulses only
* ============================================================================

.subckt dqs_gate in inb gate_en out outb vdd vss

* ----------------------------------------------------------------------------
* Enable latch, transparent while in is low
* ----------------------------------------------------------------------------
XMP_DATA  lp1   gate_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, gate_en is slow
XMP_OPEN  openb in      lp1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ off while in is high
XMN_OPEN  openb inb     ln1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off while inb is low
XMN_DATA  ln1   gate_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, gate_en is slow
XMP_HOLDG lp2   open    vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the data path overrides it
XMP_HOLD  openb inb     lp2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds while in is high
XMN_HOLD  openb in      ln2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds while in is high
XMN_HOLDG ln2   open    vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the data path overrides it
XMP_LATCH open  openb   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives two gate inputs
XMN_LATCH open  openb   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives two gate inputs

* ----------------------------------------------------------------------------
* True side, out = not inb and open
* ----------------------------------------------------------------------------
XMP_NORA cp  openb vdd vdd sky130_fd_pr__pfet_01v8 W=10   L=0.15 nf=2 ad=1.45   as=2.9    pd=10.58 ps=21.16  $ stacked, matched to the NAND stack
XMP_NORB out inb   cp  vdd sky130_fd_pr__pfet_01v8 W=10   L=0.15 nf=2 ad=1.45   as=2.9    pd=10.58 ps=21.16  $ inb next to out for speed
XMN_NORA out inb   vss vss sky130_fd_pr__nfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58   $ W sets the fall into 30 fF
XMN_NORB out openb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ holds out low while closed

* ----------------------------------------------------------------------------
* Complement side, outb = not in or not open
* ----------------------------------------------------------------------------
XMP_NANDA outb in   vdd vdd sky130_fd_pr__pfet_01v8 W=5    L=0.15 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ W sets the rise into 30 fF
XMP_NANDB outb open vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ holds outb high while closed
XMN_NANDA outb in   nm  vss sky130_fd_pr__nfet_01v8 W=4    L=0.15 nf=2 ad=0.58   as=1.16   pd=4.58  ps=9.16   $ in next to outb for speed
XMN_NANDB nm   open vss vss sky130_fd_pr__nfet_01v8 W=4    L=0.15 nf=2 ad=0.58   as=1.16   pd=4.58  ps=9.16   $ stacked, matched to the NOR stack

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_out  out  vss 10f $ wire est. 50 um
Cw_outb outb vss 10f $ wire est. 50 um

.ends dqs_gate
