* ============================================================================
* dqs_delay.spice : strobe delay line, 16 coarse taps, 16 fine steps
* ============================================================================

* ----------------------------------------------------------------------------
* Coarse unit
* ----------------------------------------------------------------------------
* Each node carries an NMOS varactor on halfb and a PMOS varactor on halfp.
* In half mode both invert and double the unit delay, and at full rate both
* stay depleted. Together they load rising and falling edges alike.
.subckt dqs_delay_unit a y halfb halfp vdd vss
XMN_1      x     a     vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ smallest, the varactors set the delay
XMP_1      x     a     vdd   vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ near-equal edges
XMV_N1     halfb x     halfb vss  sky130_fd_pr__nfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ with XMV_P1 about 100 ps a unit at ff, twice that in half
XMV_P1     halfp x     halfp vdd  sky130_fd_pr__pfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ same area as XMV_N1
XMN_2      y     x     vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XMN_1
XMP_2      y     x     vdd   vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XMP_1
XMV_N2     halfb y     halfb vss  sky130_fd_pr__nfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ equal loads on both nodes cancel the edge skew of the pair
XMV_P2     halfp y     halfp vdd  sky130_fd_pr__pfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ as XMV_N2
.ends

* ----------------------------------------------------------------------------
* Section buffer
* ----------------------------------------------------------------------------
* Two inverters behind the multiplexer node. A section input carries two
* unit gates, the varactors of a unit node and the bypass wire, and the
* second inverter drives it with about the edge of a chain node, so the first
* unit of a section and the bypass branch see the edges of the chain.
.subckt dqs_delay_buffer m y vdd vss
XMN_1      z     m     vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ unit, drives only XMN_2 and XMP_2
XMP_1      z     m     vdd   vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XMN_1
XMN_2      y     z     vss   vss  sky130_fd_pr__nfet_01v8 W=0.74  L=0.15 nf=1 ad=0.2146 as=0.2146 pd=2.06  ps=2.06  $ 1.75 units, a section input loads about 1.75 chain nodes
XMP_2      y     z     vdd   vdd  sky130_fd_pr__pfet_01v8 W=1.75  L=0.15 nf=1 ad=0.5075 as=0.5075 pd=4.08  ps=4.08  $ as XMN_2
.ends

* ----------------------------------------------------------------------------
* Section multiplexer
* ----------------------------------------------------------------------------
* Two tristate inverters share the node m, followed by the section buffer.
* The enable devices sit next to m, so the idle branch never shares charge
* with it. Both inputs are unit gates, so the last node of a section loads
* like any other chain node.
.subckt dqs_delay_mux a b y s sb vdd vss
XMN_A      na    a     vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ unit gate on the bypass input
XMN_AE     m     sb    na    vss  sky130_fd_pr__nfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ bypass enable, twice XMN_A so that XMN_A sets the current
XMP_A      pa    a     vdd   vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ unit gate
XMP_AE     m     s     pa    vdd  sky130_fd_pr__pfet_01v8 W=2     L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ bypass enable, twice XMP_A
XMN_B      nb    b     vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XMN_A
XMN_BE     m     s     nb    vss  sky130_fd_pr__nfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ through enable
XMP_B      pb    b     vdd   vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XMP_A
XMP_BE     m     sb    pb    vdd  sky130_fd_pr__pfet_01v8 W=2     L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ through enable
XBUF       m     y     vdd vss dqs_delay_buffer
.ends

* ----------------------------------------------------------------------------
* Stacked inverter
* ----------------------------------------------------------------------------
* One always-enabled branch of the multiplexer with its buffer. It drives a0
* and x2 the way the multiplexers drive the section inputs. Two devices that
* are always off stand for the drains of the idle branch on m.
.subckt dqs_delay_stack a y vdd vss
XMN        n     a     vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XMN_A of the multiplexer
XMN_E      m     vdd   n     vss  sky130_fd_pr__nfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ always on, as the enable
XMP        p     a     vdd   vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XMP_A of the multiplexer
XMP_E      m     vss   p     vdd  sky130_fd_pr__pfet_01v8 W=2     L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ always on, as the enable
XMN_D      m     vss   vss   vss  sky130_fd_pr__nfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ as XMN_BE, off
XMP_D      m     vdd   vdd   vdd  sky130_fd_pr__pfet_01v8 W=2     L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ as XMP_BE, off
XBUF       m     y     vdd vss dqs_delay_buffer
.ends

* ----------------------------------------------------------------------------
* Fine driver
* ----------------------------------------------------------------------------
* The helper is cut off in half mode, which doubles the fine step. The main
* inverter then drives alone, so its own edges are balanced at ss.
.subckt dqs_delay_fine a y half halfb vdd vss
XMN        y     a     vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ sets the step with the unit load
XMP        y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ equal edges at ss in half mode
XMN_H      y     a     nh    vss  sky130_fd_pr__nfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ stacked at twice the width of XMN
XMN_HE     nh    halfb vss   vss  sky130_fd_pr__nfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ on at full rate
XMP_H      y     a     ph    vdd  sky130_fd_pr__pfet_01v8 W=2     L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ stacked, with XMP near-equal edges at full rate
XMP_HE     ph    half  vdd   vdd  sky130_fd_pr__pfet_01v8 W=2     L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ on at full rate
.ends

* ----------------------------------------------------------------------------
* Switched fine load
* ----------------------------------------------------------------------------
* units is passed to the kit devices, because m on a subcircuit line does
* not scale their charge in transient.
.subckt dqs_delay_load x f fb vdd vss units=1
XMN_SW     x     f     s     vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 m={units} ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ smallest switch
XMP_SW     x     fb    s     vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 m={units} ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ full swing on s, so both edges see the load
XMN_CAP    vss   s     vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.3  nf=1 m={units} ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ gate load, its edge skew cancels between n1 and n2
.ends

* ----------------------------------------------------------------------------
* Strobe delay
* ----------------------------------------------------------------------------
.subckt dqs_delay in inb c0 c1 c2 c3 f0 f1 f2 f3 half clk clkb vdd vss

* input, with a copy on inb to balance the gate outputs
* The load-only gates on inb and x1 keep separate open drain nets. On one
* net the two inverters fight, and the operating point fails at ss_cold.
XIN        in    a0    vdd vss dqs_delay_stack
XMN_INB    open_inb  inb   vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ load only
XMP_INB    open_inb  inb   vdd   vdd  sky130_fd_pr__pfet_01v8 W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ load only

* code complements
XMN_C0B    c0b   c0    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static, smallest
XMP_C0B    c0b   c0    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static, smallest
XMN_C1B    c1b   c1    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static, smallest
XMP_C1B    c1b   c1    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static, smallest
XMN_C2B    c2b   c2    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static, smallest
XMP_C2B    c2b   c2    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static, smallest
XMN_C3B    c3b   c3    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static, smallest
XMP_C3B    c3b   c3    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static, smallest
XMN_F0B    f0b   f0    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static, smallest
XMP_F0B    f0b   f0    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static, smallest
XMN_F1B    f1b   f1    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static, smallest
XMP_F1B    f1b   f1    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static, smallest
XMN_F2B    f2b   f2    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static, smallest
XMP_F2B    f2b   f2    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static, smallest
XMN_F3B    f3b   f3    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static, smallest
XMP_F3B    f3b   f3    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static, smallest
XMN_HALFB  halfb half  vss   vss  sky130_fd_pr__nfet_01v8 W=2     L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ carries the channel charge of 36 varactors in half mode
XMP_HALFB  halfb half  vdd   vdd  sky130_fd_pr__pfet_01v8 W=2     L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ holds halfb against the overlap charge at full rate
XMN_HALFP  halfp halfb vss   vss  sky130_fd_pr__nfet_01v8 W=1     L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ holds halfp against the overlap charge at full rate
XMP_HALFP  halfp halfb vdd   vdd  sky130_fd_pr__pfet_01v8 W=4     L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ carries the channel charge of 36 varactors in half mode
* Each varactor line takes the switching charge of 36 varactors, so it is
* decoupled locally rather than by its driver alone.
XC_HALFB   halfb vss   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF
XC_HALFP   halfp vss   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF

* coarse sections of 1, 2, 4 and 8 units
XU0_0      a0    b0    halfb halfp vdd vss dqs_delay_unit
XM0        a0    b0    a1    c0 c0b vdd vss dqs_delay_mux
XMV_NA0    halfb a0    halfb vss  sky130_fd_pr__nfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ as in a unit, so a0 is a chain node
XMV_PA0    halfp a0    halfp vdd  sky130_fd_pr__pfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ as in a unit

XU1_0      a1    u1_1  halfb halfp vdd vss dqs_delay_unit
XU1_1      u1_1  b1    halfb halfp vdd vss dqs_delay_unit
XM1        a1    b1    a2    c1 c1b vdd vss dqs_delay_mux
XMV_NA1    halfb a1    halfb vss  sky130_fd_pr__nfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ as in a unit, so a1 is a chain node
XMV_PA1    halfp a1    halfp vdd  sky130_fd_pr__pfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ as in a unit

XU2_0      a2    u2_1  halfb halfp vdd vss dqs_delay_unit
XU2_1      u2_1  u2_2  halfb halfp vdd vss dqs_delay_unit
XU2_2      u2_2  u2_3  halfb halfp vdd vss dqs_delay_unit
XU2_3      u2_3  b2    halfb halfp vdd vss dqs_delay_unit
XM2        a2    b2    a3    c2 c2b vdd vss dqs_delay_mux
XMV_NA2    halfb a2    halfb vss  sky130_fd_pr__nfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ as in a unit, so a2 is a chain node
XMV_PA2    halfp a2    halfp vdd  sky130_fd_pr__pfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ as in a unit

XU3_0      a3    u3_1  halfb halfp vdd vss dqs_delay_unit
XU3_1      u3_1  u3_2  halfb halfp vdd vss dqs_delay_unit
XU3_2      u3_2  u3_3  halfb halfp vdd vss dqs_delay_unit
XU3_3      u3_3  u3_4  halfb halfp vdd vss dqs_delay_unit
XU3_4      u3_4  u3_5  halfb halfp vdd vss dqs_delay_unit
XU3_5      u3_5  u3_6  halfb halfp vdd vss dqs_delay_unit
XU3_6      u3_6  u3_7  halfb halfp vdd vss dqs_delay_unit
XU3_7      u3_7  b3    halfb halfp vdd vss dqs_delay_unit
XM3        a3    b3    a4    c3 c3b vdd vss dqs_delay_mux
XMV_NA3    halfb a3    halfb vss  sky130_fd_pr__nfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ as in a unit, so a3 is a chain node
XMV_PA3    halfp a3    halfp vdd  sky130_fd_pr__pfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ as in a unit

XMV_NA4    halfb a4    halfb vss  sky130_fd_pr__nfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ as on a3, so XM3 drives like XM2
XMV_PA4    halfp a4    halfp vdd  sky130_fd_pr__pfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ as on a3

* fine stage, two loaded nodes of opposite polarity, each driven by a sharp edge
XF1        a4    n1    half halfb vdd vss dqs_delay_fine
XMN_R1     x1    n1    vss   vss  sky130_fd_pr__nfet_01v8 W=1.2   L=0.15 nf=1 ad=0.348  as=0.348  pd=2.98  ps=2.98  $ restores n1, equal to XMN_R2
XMP_R1     x1    n1    vdd   vdd  sky130_fd_pr__pfet_01v8 W=3     L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ restores n1, equal to XMP_R2
XX2        x1    x2    vdd vss dqs_delay_stack
XMV_NX2    halfb x2    halfb vss  sky130_fd_pr__nfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ as on a4, so XF2 sees the edge of XF1
XMV_PX2    halfp x2    halfp vdd  sky130_fd_pr__pfet_01v8 W=1.7   L=0.5  nf=1 ad=0.493  as=0.493  pd=3.98  ps=3.98  $ as on a4
XMN_DX     open_x1  x1    vss   vss  sky130_fd_pr__nfet_01v8 W=1.02  L=0.15 nf=1 ad=0.2958 as=0.2958 pd=2.62  ps=2.62  $ gate load only, with XX2 x1 loads like r
XMP_DX     open_x1  x1    vdd   vdd  sky130_fd_pr__pfet_01v8 W=2.4   L=0.15 nf=1 ad=0.696  as=0.696  pd=5.38  ps=5.38  $ gate load only
XF2        x2    n2    half halfb vdd vss dqs_delay_fine
XMN_R2     r     n2    vss   vss  sky130_fd_pr__nfet_01v8 W=1.2   L=0.15 nf=1 ad=0.348  as=0.348  pd=2.98  ps=2.98  $ restores n2, drives the split
XMP_R2     r     n2    vdd   vdd  sky130_fd_pr__pfet_01v8 W=3     L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ as XMN_R2
XL1_0      n1    f0 f0b vdd vss dqs_delay_load
XL1_1      n1    f1 f1b vdd vss dqs_delay_load units=2
XL1_2      n1    f2 f2b vdd vss dqs_delay_load units=4
XL1_3      n1    f3 f3b vdd vss dqs_delay_load units=8
XL2_0      n2    f0 f0b vdd vss dqs_delay_load
XL2_1      n2    f1 f1b vdd vss dqs_delay_load units=2
XL2_2      n2    f2 f2b vdd vss dqs_delay_load units=4
XL2_3      n2    f3 f3b vdd vss dqs_delay_load units=8

* split into clk and clkb
XMN_A1     p     r     vss   vss  sky130_fd_pr__nfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ with XMN_B1 loads r as XX2 and XMN_DX load x1
XMP_A1     p     r     vdd   vdd  sky130_fd_pr__pfet_01v8 W=2     L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ as XMN_A1
XMN_A2     clk   p     vss   vss  sky130_fd_pr__nfet_01v8 W=6.1   L=0.15 nf=1 ad=1.769  as=1.769  pd=12.78 ps=12.78 $ about 190 fF, 6.1 centres the duty cycle over the corners
XMP_A2     clk   p     vdd   vdd  sky130_fd_pr__pfet_01v8 W=14    L=0.15 nf=1 ad=4.06   as=4.06   pd=28.58 ps=28.58 $ near-equal edges
XMN_B1     pb1   r     vss   vss  sky130_fd_pr__nfet_01v8 W=0.6   L=0.15 nf=1 ad=0.174  as=0.174  pd=1.78  ps=1.78  $ light load on r
XMP_B1     pb1   r     vdd   vdd  sky130_fd_pr__pfet_01v8 W=1.4   L=0.15 nf=1 ad=0.406  as=0.406  pd=3.38  ps=3.38  $ as XMN_B1
XMN_B2     pb    pb1   vss   vss  sky130_fd_pr__nfet_01v8 W=1.5   L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ one more stage than clk, sized to arrive with p
XMP_B2     pb    pb1   vdd   vdd  sky130_fd_pr__pfet_01v8 W=3.5   L=0.15 nf=1 ad=1.015  as=1.015  pd=7.58  ps=7.58  $ as XMN_B2
XMN_B3     clkb  pb    vss   vss  sky130_fd_pr__nfet_01v8 W=5.9   L=0.15 nf=1 ad=1.711  as=1.711  pd=12.38 ps=12.38 $ clkb falls with the rise of clk
XMP_B3     clkb  pb    vdd   vdd  sky130_fd_pr__pfet_01v8 W=14    L=0.15 nf=1 ad=4.06   as=4.06   pd=28.58 ps=28.58 $ equal to XMP_A2

* wire loads
Cw_c0      c0    vss   15f $ wire est. 100 um
Cw_c1      c1    vss   15f $ wire est. 100 um
Cw_c2      c2    vss   15f $ wire est. 100 um
Cw_c3      c3    vss   15f $ wire est. 100 um
Cw_f0      f0    vss   15f $ wire est. 100 um
Cw_f1      f1    vss   15f $ wire est. 100 um
Cw_f2      f2    vss   15f $ wire est. 100 um
Cw_f3      f3    vss   15f $ wire est. 100 um
Cw_half    half  vss   15f $ wire est. 100 um
Cw_halfb   halfb vss   22f $ wire est. 150 um along the units
Cw_halfp   halfp vss   22f $ wire est. 150 um along the units
Cw_a2      a2    vss   3f  $ wire est. 20 um, bypass of four units
Cw_a3      a3    vss   6f  $ wire est. 40 um, bypass of eight units
Cw_clk     clk   vss   8f  $ wire est. 50 um
Cw_clkb    clkb  vss   8f  $ wire est. 50 um
.ends
