* ============================================================================
* dq_rx.spice : RC-delay data receiver with trimmed hysteresis
* ============================================================================

.subckt dq_rx pad out en rst half tr0 tr1 tr2 tr3 tr4 tr5 tf0 tf1 tf2 tf3 tf4 tf5
+ ibias vdd vss

* ----------------------------------------------------------------------------
* RC delay network
* ----------------------------------------------------------------------------
* tau is 0.22 ns at tt (0.16 ns at ff, 0.29 ns at ss) and doubles with half.
XR_DLY       pad   dly   vss   sky130_fd_pr__res_high_po w=0.69 l=3 ; 1.9 kohm with the head
XC_DLY       dly   vss   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF, plus about 8 fF of XMP_INN gate
XMN_HALF     dly   half  dly2  vss   sky130_fd_pr__nfet_01v8 W=4    L=0.15 nf=2               ad=0.58  as=1.16  pd=4.58  ps=9.16  ; about 0.1 kohm on, small beside R_DLY
XC_HALF      dly2  vss   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; equal to C_DLY
XMN_HALFOFF  dly2  halfb vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; keeps the idle capacitor discharged
XMP_HALFI    halfb half  vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum
XMN_HALFI    halfb half  vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum

* ----------------------------------------------------------------------------
* Bias mirror and enable
* ----------------------------------------------------------------------------
* en low parks pb at vdd, so every mirror in the tree is off, and holds the
* ibias pin at vss so that the external sink draws nothing from vdd.
XMP_BIAS     pb    pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1  m=2 mult=2   ad=0.29  as=0.29  pd=2.58  ps=2.58  ; mirror unit, 10 uA a finger
XMN_BEN      pb    en    ibias vss   sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1               ad=0.58  as=0.58  pd=4.58  ps=4.58  ; drop under 20 mV
XMP_BOFF     pb    en    vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; minimum, pulls pb to vdd while off
XMN_BCLAMP   ibias enb   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; sinks 20 uA at under 0.1 V
XMP_ENI      enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum
XMN_ENI      enb   en    vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum

* ----------------------------------------------------------------------------
* Degenerated PMOS input pair
* ----------------------------------------------------------------------------
* Wells of the input devices are tied to their sources, which lowers Vsg and
* leaves the tails their headroom.  At ss the tails still lose about a
* quarter of their current with the pad held at 0.4 V.
XMP_TAILP    s1    pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=84   L=0.35 nf=8               ad=12.18 as=15.23 pd=86.32 ps=107.9 ; 64 units' current at tt in 8 fingers, more current compresses the ss range
XMP_TAILN    s2    pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=84   L=0.35 nf=8               ad=12.18 as=15.23 pd=86.32 ps=107.9 ; 64 units' current at tt in 8 fingers, more current compresses the ss range
XMP_INP      o     pad   s1    s1    sky130_fd_pr__pfet_01v8 W=30   L=0.25 nf=6               ad=4.35  as=5.8   pd=31.74 ps=42.32 ; W*L = 7.5 um^2 for offset, narrow to unload o
XMP_INN      d2    dly   s2    s2    sky130_fd_pr__pfet_01v8 W=30   L=0.25 nf=6               ad=4.35  as=5.8   pd=31.74 ps=42.32 ; W*L = 7.5 um^2 for offset, narrow to unload o
XR_DEG       s1    s2    vss   sky130_fd_pr__res_high_po w=0.69 l=1.9 ; 1.42 kohm sets 3.6 mV a step and the linear range
XMN_LDN      d2    d2    vss   vss   sky130_fd_pr__nfet_01v8 W=12   L=0.25 nf=4               ad=1.74  as=2.61  pd=13.16 ps=19.74 ; Vgs near 0.8 V keeps XMP_INN saturated
XMN_LDP      o     d2    vss   vss   sky130_fd_pr__nfet_01v8 W=12.35 L=0.25 nf=4              ad=1.791 as=2.686 pd=13.51 ps=20.27 ; XMN_LDN plus 3%, cancels the Vds offset of o
* The pad side carries the fast edge, so o is the high-gain node.  C_NEUT
* feeds each pad edge into the mirror, which cancels the Cgd kick of XMP_INP
* on o and then turns o the right way before the difference has built up.
* At 27 fF the drawn receiver did not answer a falling step at code 32.
XC_NEUT      pad   d2    sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 200 fF, the edge kick that the wiring of o and d2 needs

* ----------------------------------------------------------------------------
* Decision and output
* ----------------------------------------------------------------------------
* st is the comparator state, an inverter on o whose threshold sits near
* the middle of the o swing.  hold, high while en is low or rst is high,
* opens the header XMP_DECEN and holds st low through XMN_DECEN, so out is
* low with no gate of its own.  With st low, sb steers the falling DAC to
* vss and the rising DAC into o, so no trip current holds o low against
* the hold, at any code.  While rst is high with en high, XMP_ORST and
* XMP_OEN also park o high, so st stays low when hold falls.  A pull-up on
* o with the bias off drives XMP_INP backwards into the load diode, so it
* acts only with en high.  A NAND with a hold input in place of XMP_SB and
* XMN_SB cost 30 ps at ss behind the wiring of sb; hold reaches only the
* header and XMN_DECEN, which carry no edge of the data.
XMP_RSTI     rstb  rst   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; not timing critical
XMN_RSTI     rstb  rst   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; not timing critical
XMP_HOLDE    hold  en    vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; raises hold while en is low, static
XMP_HOLDR    hold  rstb  vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; raises hold while rst is high, static
XMN_HOLDE    hold  en    holdm vss   sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1               ad=0.58  as=0.58  pd=4.58  ps=4.58  ; series pair lowers the 64 um header gate within 1 ns of rst falling
XMN_HOLDR    holdm rstb  vss   vss   sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1               ad=0.58  as=0.58  pd=4.58  ps=4.58  ; and holds it against the kick of sp
XMN_OFF      o     enb   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; parks o while off
XMP_ORST     orst  rstb  vdd   vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1               ad=0.29  as=0.29  pd=2.58  ps=2.58  ; parks o high against the mirror offset
XMP_OEN      o     enb   orst  vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1               ad=0.29  as=0.29  pd=2.58  ps=2.58  ; parks o high against the mirror offset
XMP_DECEN    sp    hold  vdd   vdd   sky130_fd_pr__pfet_01v8 W=64   L=0.15 nf=8               ad=9.28  as=11.6  pd=66.32 ps=82.9  ; four times XMP_DEC, costs 9 ps at ss
XMP_DEC      st    o     sp    vdd   sky130_fd_pr__pfet_01v8 W=16   L=0.15 nf=2               ad=2.32  as=4.64  pd=16.58 ps=33.16 ; threshold near the middle of the o swing, drives st through its wiring
XMN_DEC      st    o     vss   vss   sky130_fd_pr__nfet_01v8 W=4    L=0.15 nf=1               ad=1.16  as=1.16  pd=8.58  ps=8.58  ; threshold near the middle of the o swing
XMN_DECEN    st    hold  vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; holds st low while the header is open, no speed need
XMP_SB       sb    st    vdd   vdd   sky130_fd_pr__pfet_01v8 W=7    L=0.15 nf=1               ad=2.03  as=2.03  pd=14.58 ps=14.58 ; drives DRV and two steering gates
XMN_SB       sb    st    vss   vss   sky130_fd_pr__nfet_01v8 W=5    L=0.15 nf=1               ad=1.45  as=1.45  pd=10.58 ps=10.58 ; drives DRV and two steering gates
XMP_DRV      out   sb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=8    L=0.15 nf=1               ad=2.32  as=2.32  pd=16.58 ps=16.58 ; dq_deskew input and wire
XMN_DRV      out   sb    vss   vss   sky130_fd_pr__nfet_01v8 W=4    L=0.15 nf=1               ad=1.16  as=1.16  pd=8.58  ps=8.58  ; dq_deskew input and wire

* ----------------------------------------------------------------------------
* Rising trip DAC
* ----------------------------------------------------------------------------
* Units are copies of XMP_BIAS, so the step follows the pair current.  The
* LSB is two units in series with the lower well on its own source, which
* gives 0.48 to 0.51 of a unit over corners (0.45 with the well at vdd).
* While st is low the DAC current enters o and raises the rising trip.
XMP_RU0A     ru0a  pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1               ad=0.29  as=0.29  pd=2.58  ps=2.58  ; LSB, two units in series
XMP_RU0B     ru0   pb    ru0a  ru0a  sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1               ad=0.29  as=0.29  pd=2.58  ps=2.58  ; LSB, own well
XMP_RS0      ru0   tr0b  nr    vdd   sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; minimum
XMP_RU1      ru1   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1               ad=0.29  as=0.29  pd=2.58  ps=2.58  ; one unit of XMP_BIAS
XMP_RS1      ru1   tr1b  nr    vdd   sky130_fd_pr__pfet_01v8 W=0.5  L=0.15 nf=1               ad=0.145 as=0.145 pd=1.58  ps=1.58  ; width follows the bit current
XMP_RU2      ru2   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1  m=2 mult=2   ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 2 units of XMP_BIAS
XMP_RS2      ru2   tr2b  nr    vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1               ad=0.29  as=0.29  pd=2.58  ps=2.58  ; one device, width follows the bit current
XMP_RU3      ru3   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1  m=4 mult=4   ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 4 units of XMP_BIAS
XMP_RS3      ru3   tr3b  nr    vdd   sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1               ad=0.58  as=0.58  pd=4.58  ps=4.58  ; one device, width follows the bit current
XMP_RU4      ru4   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1  m=8 mult=8   ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 8 units of XMP_BIAS
XMP_RS4      ru4   tr4b  nr    vdd   sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1               ad=1.16  as=1.16  pd=8.58  ps=8.58  ; one device, width follows the bit current
XMP_RU5      ru5   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1  m=16 mult=16 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 16 units of XMP_BIAS
XMP_RS5      ru5   tr5b  nr    vdd   sky130_fd_pr__pfet_01v8 W=8    L=0.15 nf=2               ad=1.16  as=2.32  pd=8.58  ps=17.16 ; one device, width follows the bit current
XMP_RI0      tr0b  tr0   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum
XMN_RI0      tr0b  tr0   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum
XMP_RI1      tr1b  tr1   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum
XMN_RI1      tr1b  tr1   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum
XMP_RI2      tr2b  tr2   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum
XMN_RI2      tr2b  tr2   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum
XMP_RI3      tr3b  tr3   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum
XMN_RI3      tr3b  tr3   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum
XMP_RI4      tr4b  tr4   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum
XMN_RI4      tr4b  tr4   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum
XMP_RI5      tr5b  tr5   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum
XMN_RI5      tr5b  tr5   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum
XMP_RON      o     st    nr    vdd   sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=2               ad=0.58  as=1.16  pd=4.58  ps=9.16  ; steers up to 240 uA, narrow to keep nr off o
XMP_RDUMP    vss   sb    nr    vdd   sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=2               ad=0.58  as=1.16  pd=4.58  ps=9.16  ; steers up to 240 uA, narrow to keep nr off o

* ----------------------------------------------------------------------------
* Falling trip DAC
* ----------------------------------------------------------------------------
* While st is high the DAC current enters d2 and sets the falling trip.
XMP_FU0A     fu0a  pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1               ad=0.29  as=0.29  pd=2.58  ps=2.58  ; LSB, two units in series
XMP_FU0B     fu0   pb    fu0a  fu0a  sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1               ad=0.29  as=0.29  pd=2.58  ps=2.58  ; LSB, own well
XMP_FS0      fu0   tf0b  nf    vdd   sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; minimum
XMP_FU1      fu1   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1               ad=0.29  as=0.29  pd=2.58  ps=2.58  ; one unit of XMP_BIAS
XMP_FS1      fu1   tf1b  nf    vdd   sky130_fd_pr__pfet_01v8 W=0.5  L=0.15 nf=1               ad=0.145 as=0.145 pd=1.58  ps=1.58  ; width follows the bit current
XMP_FU2      fu2   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1  m=2 mult=2   ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 2 units of XMP_BIAS
XMP_FS2      fu2   tf2b  nf    vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1               ad=0.29  as=0.29  pd=2.58  ps=2.58  ; one device, width follows the bit current
XMP_FU3      fu3   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1  m=4 mult=4   ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 4 units of XMP_BIAS
XMP_FS3      fu3   tf3b  nf    vdd   sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1               ad=0.58  as=0.58  pd=4.58  ps=4.58  ; one device, width follows the bit current
XMP_FU4      fu4   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1  m=8 mult=8   ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 8 units of XMP_BIAS
XMP_FS4      fu4   tf4b  nf    vdd   sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1               ad=1.16  as=1.16  pd=8.58  ps=8.58  ; one device, width follows the bit current
XMP_FU5      fu5   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 W=1    L=0.35 nf=1  m=16 mult=16 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 16 units of XMP_BIAS
XMP_FS5      fu5   tf5b  nf    vdd   sky130_fd_pr__pfet_01v8 W=8    L=0.15 nf=2               ad=1.16  as=2.32  pd=8.58  ps=17.16 ; one device, width follows the bit current
XMP_FI0      tf0b  tf0   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum
XMN_FI0      tf0b  tf0   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum
XMP_FI1      tf1b  tf1   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum
XMN_FI1      tf1b  tf1   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum
XMP_FI2      tf2b  tf2   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum
XMN_FI2      tf2b  tf2   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum
XMP_FI3      tf3b  tf3   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum
XMN_FI3      tf3b  tf3   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum
XMP_FI4      tf4b  tf4   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum
XMN_FI4      tf4b  tf4   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum
XMP_FI5      tf5b  tf5   vdd   vdd   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1               ad=0.244 as=0.244 pd=2.26  ps=2.26  ; static, minimum
XMN_FI5      tf5b  tf5   vss   vss   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1               ad=0.122 as=0.122 pd=1.42  ps=1.42  ; static, minimum
XMP_FON      d2    sb    nf    vdd   sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=2               ad=0.58  as=1.16  pd=4.58  ps=9.16  ; steers up to 240 uA, narrow to keep nf off d2
XMP_FDUMP    vss   st    nf    vdd   sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=2               ad=0.58  as=1.16  pd=4.58  ps=9.16  ; steers up to 240 uA, narrow to keep nf off d2

.ends dq_rx
