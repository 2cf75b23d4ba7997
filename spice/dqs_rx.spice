* ============================================================================
* dqs_rx.spice : strobe receiver, PMOS input, complementary CMOS out
* ============================================================================

.subckt dqs_rx padp padn en ibias out outb vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMP_ENB enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives switch gates only
XMN_ENB enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width

* ----------------------------------------------------------------------------
* Bias reference and switch
* ----------------------------------------------------------------------------
XMP_REF      ibias ibias vdd  vdd sky130_fd_pr__pfet_01v8 W=2    L=0.5  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ L = 0.5 for mirror accuracy
XMN_BIAS_ON  ibias en    bias vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ passes the gate voltage, no DC current
XMP_BIAS_ON  ibias enb   bias vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ keeps the switch on near vdd - 0.9 V
XMP_BIAS_OFF bias  en    vdd  vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parks the mirror gates at vdd

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
XMP_TAIL tail  bias vdd  vdd  sky130_fd_pr__pfet_01v8 W=52 L=0.5  nf=8 ad=7.54 as=9.43 pd=54.32 ps=67.9   $ 26 x reference, about 450 uA for speed at 200 mV
XMP_INP  nodep padp tail tail sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ wide, steers most of the tail at 200 mV
XMP_INN  noden padn tail tail sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ bulk on tail keeps the source low

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Every device gated by nodep or noden is LVT, so the load nodes sit low
* enough to keep the input pair near saturation with its pads at 0 V. LVT
* devices are drawn as single fingers, because the ff model of the 3 to
* 5 um bin fails its parameter check (Pclm negative) at nf = 2.
XMN_LOADP nodep nodep vss vss sky130_fd_pr__nfet_01v8_lvt W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ diode, low gain and fast
XMN_LOADN noden noden vss vss sky130_fd_pr__nfet_01v8_lvt W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ diode, low gain and fast
XMN_FEEDP nodep noden vss vss sky130_fd_pr__nfet_01v8_lvt W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ half the diode, gain at 200 mV, far from latching
XMN_FEEDN noden nodep vss vss sky130_fd_pr__nfet_01v8_lvt W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as XMN_FEEDP
XMN_OFFP  nodep enb   vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the load gate down in idle
XMN_OFFN  noden enb   vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the load gate down in idle

* ----------------------------------------------------------------------------
* Current comparators
* ----------------------------------------------------------------------------
XMN_PULLX nx    nodep vss vss sky130_fd_pr__nfet_01v8_lvt W=8    L=0.15 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ 2 x load, fast pull on nx
XMN_PULLY ny    noden vss vss sky130_fd_pr__nfet_01v8_lvt W=8    L=0.15 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ 2 x load, fast pull on ny
XMN_TURNP turnp nodep vss vss sky130_fd_pr__nfet_01v8_lvt W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ 1 x load, saves static current
XMN_TURNN turnn noden vss vss sky130_fd_pr__nfet_01v8_lvt W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ 1 x load, saves static current
XMP_TURNP turnp turnp vdd vdd sky130_fd_pr__pfet_01v8     W=5    L=0.15 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ small for a fast pole, wide enough to keep XMN_TURNP saturated
XMP_TURNN turnn turnn vdd vdd sky130_fd_pr__pfet_01v8     W=5    L=0.15 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ same as XMP_TURNP
XMP_PUSHY ny    turnp vdd vdd sky130_fd_pr__pfet_01v8     W=10   L=0.15 nf=2 ad=1.45   as=2.9    pd=10.58 ps=21.16  $ 2 x diode, same gain as XMN_PULLY
XMP_PUSHX nx    turnn vdd vdd sky130_fd_pr__pfet_01v8     W=10   L=0.15 nf=2 ad=1.45   as=2.9    pd=10.58 ps=21.16  $ 2 x diode, same gain as XMN_PULLX
XMN_PARKX nx    enb   vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ out low in idle
XMP_PARKY ny    en    vdd vdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ outb high in idle

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
XMN_OUT    out  ny   vss vss sky130_fd_pr__nfet_01v8 W=4   L=0.15 nf=2 ad=0.58  as=1.16  pd=4.58 ps=9.16   $ strong NMOS lowers the trip for the late rise of ny
XMP_OUT    out  ny   vdd vdd sky130_fd_pr__pfet_01v8 W=6.5 L=0.15 nf=2 ad=0.943 as=1.885 pd=7.08 ps=14.16  $ P/N ratio centres the duty-cycle error
XMN_OUTB   outb nx   vss vss sky130_fd_pr__nfet_01v8 W=4   L=0.15 nf=2 ad=0.58  as=1.16  pd=4.58 ps=9.16   $ same as XMN_OUT
XMP_OUTB   outb nx   vdd vdd sky130_fd_pr__pfet_01v8 W=6.5 L=0.15 nf=2 ad=0.943 as=1.885 pd=7.08 ps=14.16  $ same as XMP_OUT
XMN_CROSS  out  outb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ a third of the driver, averages the two edges
XMP_CROSS  out  outb vdd vdd sky130_fd_pr__pfet_01v8 W=3   L=0.15 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58   $ a third of the driver, averages the two edges
XMN_CROSSB outb out  vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ same as XMN_CROSS
XMP_CROSSB outb out  vdd vdd sky130_fd_pr__pfet_01v8 W=3   L=0.15 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58   $ same as XMP_CROSS

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_out  out  vss 4f $ wire est. 20 um
Cw_outb outb vss 4f $ wire est. 20 um

.ends dqs_rx
