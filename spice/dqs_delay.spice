* ============================================================================
* dqs_delay.spice : strobe delay line, 8 coarse taps, 16 fine steps
* ============================================================================

* ----------------------------------------------------------------------------
* Coarse stage inverter
* ----------------------------------------------------------------------------
.subckt dqs_delay_stage a y vdd vss
XMN        y     a     vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.22 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.22 sets about 62 ps a stage at ff
XMP        y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 W=1.05  L=0.22 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 2.5 x NMOS, residual skew cancels in the pair
.ends

* ----------------------------------------------------------------------------
* Buffers
* ----------------------------------------------------------------------------
.subckt dqs_delay_tap a y vdd vss
XMN        y     a     vss   vss  sky130_fd_pr__nfet_01v8 W=0.7   L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ drives two mux inputs and 20 um of wire
XMP        y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 W=1.5   L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ edges matched to the NMOS at tt
.ends

.subckt dqs_delay_tree a y vdd vss
XMN        y     a     vss   vss  sky130_fd_pr__nfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives three pass gates in series
XMP        y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 W=2.4   L=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ balances the rising edge through the pass gates
.ends

.subckt dqs_delay_fine a y vdd vss
XMN        y     a     vss   vss  sky130_fd_pr__nfet_01v8 W=1.05  L=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ drive sets the fine step with the unit load
XMP        y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 W=3.15  L=0.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ 3 x NMOS centres the threshold for slow edges
.ends

.subckt dqs_delay_keep a y vdd vss
XMN        y     a     vss   vss  sky130_fd_pr__nfet_01v8 W=0.84  L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls p and pb to cross together
XMP        y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges matched to the NMOS
.ends

.subckt dqs_delay_keepout a y vdd vss
XMN        y     a     vss   vss  sky130_fd_pr__nfet_01v8 W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the driver, holds clk and clkb complementary
XMP        y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 W=2.5   L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ edges matched to the NMOS
.ends

.subckt dqs_delay_out a y vdd vss
XMN        y     a     vss   vss  sky130_fd_pr__nfet_01v8 W=4     L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 150 fF of clock load in about 60 ps
XMP        y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 W=11    L=0.15 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ W sets the duty cycle of clk
.ends

* ----------------------------------------------------------------------------
* Tap multiplexer cell
* ----------------------------------------------------------------------------
.subckt dqs_delay_mux a b y s sb vdd vss
XMN_A      y     sb    a     vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest
XMP_A      y     s     a     vdd  sky130_fd_pr__pfet_01v8 W=1.26  L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3 x NMOS so both edges pass alike
XMN_B      y     s     b     vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMN_A
XMP_B      y     sb    b     vdd  sky130_fd_pr__pfet_01v8 W=1.26  L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XMP_A
.ends

.subckt dqs_delay_dummy a vdd vss
XMN        vss   vss   a     vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off copy of a mux input, evens the tap loads
XMP        vss   vdd   a     vdd  sky130_fd_pr__pfet_01v8 W=1.26  L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XMN
.ends

* ----------------------------------------------------------------------------
* Switched load of one fine node
* ----------------------------------------------------------------------------
.subckt dqs_delay_load x f f_b vdd vss
XMN_SW     x     f     s     vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest switch, one unit
XMP_SW     x     f_b   s     vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ full swing on the load, so both edges see it
XMN_CAP    vss   s     vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate capacitance above the NMOS threshold
XMP_CAP    vdd   s     vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate capacitance below the PMOS threshold
.ends

* ----------------------------------------------------------------------------
* One delay line
* ----------------------------------------------------------------------------
.subckt dqs_delay_line in out c0 c0b c1 c1b c2 c2b half halfb f0 f1 f2 f3 fb0 fb1 fb2 fb3 h0 h1 h2 h3 hn0 hn1 hn2 hn3 vdd vss
XIN1       in    i1    vdd vss dqs_delay_stage
XMD0       i1    q0    vdd vss dqs_delay_tap
XIN2       i1    t0    vdd vss dqs_delay_stage

* coarse chain, one tap a pair
XS1A       t0    m1    vdd vss dqs_delay_stage
XS1B       m1    t1    vdd vss dqs_delay_stage
XS2A       t1    m2    vdd vss dqs_delay_stage
XS2B       m2    t2    vdd vss dqs_delay_stage
XS3A       t2    m3    vdd vss dqs_delay_stage
XS3B       m3    t3    vdd vss dqs_delay_stage
XS4A       t3    m4    vdd vss dqs_delay_stage
XS4B       m4    t4    vdd vss dqs_delay_stage
XS5A       t4    m5    vdd vss dqs_delay_stage
XS5B       m5    t5    vdd vss dqs_delay_stage
XS6A       t5    m6    vdd vss dqs_delay_stage
XS6B       m6    t6    vdd vss dqs_delay_stage
XS7A       t6    m7    vdd vss dqs_delay_stage
XS7B       m7    t7    vdd vss dqs_delay_stage
XS8A       t7    m8    vdd vss dqs_delay_stage
XS8B       m8    t8    vdd vss dqs_delay_stage
XS9A       t8    m9    vdd vss dqs_delay_stage
XS9B       m9    t9    vdd vss dqs_delay_stage
XS10A      t9    m10   vdd vss dqs_delay_stage
XS10B      m10   t10   vdd vss dqs_delay_stage
XS11A      t10   m11   vdd vss dqs_delay_stage
XS11B      m11   t11   vdd vss dqs_delay_stage
XS12A      t11   m12   vdd vss dqs_delay_stage
XS12B      m12   t12   vdd vss dqs_delay_stage
XS13A      t12   m13   vdd vss dqs_delay_stage
XS13B      m13   t13   vdd vss dqs_delay_stage
XS14A      t13   m14   vdd vss dqs_delay_stage
XS14B      m14   t14   vdd vss dqs_delay_stage
XSEND      t14   m15   vdd vss dqs_delay_stage

* tap buffers, and their copies on the other nodes so both stages of a pair see the same load
XTB0       t0    r0    vdd vss dqs_delay_tap
XTB1       t1    r1    vdd vss dqs_delay_tap
XTB2       t2    r2    vdd vss dqs_delay_tap
XTB3       t3    r3    vdd vss dqs_delay_tap
XTB4       t4    r4    vdd vss dqs_delay_tap
XTB5       t5    r5    vdd vss dqs_delay_tap
XTB6       t6    r6    vdd vss dqs_delay_tap
XTB7       t7    r7    vdd vss dqs_delay_tap
XTB8       t8    r8    vdd vss dqs_delay_tap
XTD9       t9    o9    vdd vss dqs_delay_tap
XTB10      t10   r10   vdd vss dqs_delay_tap
XTD11      t11   o11   vdd vss dqs_delay_tap
XTB12      t12   r12   vdd vss dqs_delay_tap
XTD13      t13   o13   vdd vss dqs_delay_tap
XTB14      t14   r14   vdd vss dqs_delay_tap
XMD1       m1    q1    vdd vss dqs_delay_tap
XMD2       m2    q2    vdd vss dqs_delay_tap
XMD3       m3    q3    vdd vss dqs_delay_tap
XMD4       m4    q4    vdd vss dqs_delay_tap
XMD5       m5    q5    vdd vss dqs_delay_tap
XMD6       m6    q6    vdd vss dqs_delay_tap
XMD7       m7    q7    vdd vss dqs_delay_tap
XMD8       m8    q8    vdd vss dqs_delay_tap
XMD9       m9    q9    vdd vss dqs_delay_tap
XMD10      m10   q10   vdd vss dqs_delay_tap
XMD11      m11   q11   vdd vss dqs_delay_tap
XMD12      m12   q12   vdd vss dqs_delay_tap
XMD13      m13   q13   vdd vss dqs_delay_tap
XMD14      m14   q14   vdd vss dqs_delay_tap

* tap wires and dummy inputs
Cw_r0      r0    vss 3f $ wire est. 20 um
Cw_r1      r1    vss 3f $ wire est. 20 um
Cw_r2      r2    vss 3f $ wire est. 20 um
Cw_r3      r3    vss 3f $ wire est. 20 um
Cw_r4      r4    vss 3f $ wire est. 20 um
Cw_r5      r5    vss 3f $ wire est. 20 um
Cw_r6      r6    vss 3f $ wire est. 20 um
Cw_r7      r7    vss 3f $ wire est. 20 um
Cw_r8      r8    vss 3f $ wire est. 20 um
Cw_r10     r10   vss 3f $ wire est. 20 um
Cw_r12     r12   vss 3f $ wire est. 20 um
Cw_r14     r14   vss 3f $ wire est. 20 um
XD1        r1    vdd vss dqs_delay_dummy
XD3        r3    vdd vss dqs_delay_dummy
XD5        r5    vdd vss dqs_delay_dummy
XD7        r7    vdd vss dqs_delay_dummy
XD8        r8    vdd vss dqs_delay_dummy
XD10       r10   vdd vss dqs_delay_dummy
XD12       r12   vdd vss dqs_delay_dummy
XD14       r14   vdd vss dqs_delay_dummy

* half selects every second tap
XMH0       r0    r0    u0    half halfb vdd vss dqs_delay_mux
XMH1       r1    r2    u1    half halfb vdd vss dqs_delay_mux
XMH2       r2    r4    u2    half halfb vdd vss dqs_delay_mux
XMH3       r3    r6    u3    half halfb vdd vss dqs_delay_mux
XMH4       r4    r8    u4    half halfb vdd vss dqs_delay_mux
XMH5       r5    r10   u5    half halfb vdd vss dqs_delay_mux
XMH6       r6    r12   u6    half halfb vdd vss dqs_delay_mux
XMH7       r7    r14   u7    half halfb vdd vss dqs_delay_mux

* selected tap buffered, so the tap load does not depend on the code
XBU0       u0    b0    vdd vss dqs_delay_tree
XBU1       u1    b1    vdd vss dqs_delay_tree
XBU2       u2    b2    vdd vss dqs_delay_tree
XBU3       u3    b3    vdd vss dqs_delay_tree
XBU4       u4    b4    vdd vss dqs_delay_tree
XBU5       u5    b5    vdd vss dqs_delay_tree
XBU6       u6    b6    vdd vss dqs_delay_tree
XBU7       u7    b7    vdd vss dqs_delay_tree

* coarse code tree
XMC0_0     b0    b1    v0    c0 c0b vdd vss dqs_delay_mux
XMC0_1     b2    b3    v1    c0 c0b vdd vss dqs_delay_mux
XMC0_2     b4    b5    v2    c0 c0b vdd vss dqs_delay_mux
XMC0_3     b6    b7    v3    c0 c0b vdd vss dqs_delay_mux
XMC1_0     v0    v1    x0    c1 c1b vdd vss dqs_delay_mux
XMC1_1     v2    v3    x1    c1 c1b vdd vss dqs_delay_mux
XMC2       x0    x1    z     c2 c2b vdd vss dqs_delay_mux

* fine stage, loads on every node
XF1        z     n1    vdd vss dqs_delay_fine
XF2        n1    n2    vdd vss dqs_delay_fine
XF3        n2    n3    vdd vss dqs_delay_fine
XF4        n3    out   vdd vss dqs_delay_fine

* Bit 0 loads n1 and n2 only and the upper bits load all four nodes, so every bit sits
* on pairs of opposite polarity. Each bit is built from whole copies of one unit load.
XL1F0_0    n1    f0 fb0 vdd vss dqs_delay_load
XL1F1_0    n1    f1 fb1 vdd vss dqs_delay_load
XL1F2_0    n1    f2 fb2 vdd vss dqs_delay_load
XL1F2_1    n1    f2 fb2 vdd vss dqs_delay_load
XL1F3_0    n1    f3 fb3 vdd vss dqs_delay_load
XL1F3_1    n1    f3 fb3 vdd vss dqs_delay_load
XL1F3_2    n1    f3 fb3 vdd vss dqs_delay_load
XL1F3_3    n1    f3 fb3 vdd vss dqs_delay_load
XL1H0_0    n1    h0 hn0 vdd vss dqs_delay_load
XL1H1_0    n1    h1 hn1 vdd vss dqs_delay_load
XL1H2_0    n1    h2 hn2 vdd vss dqs_delay_load
XL1H2_1    n1    h2 hn2 vdd vss dqs_delay_load
XL1H3_0    n1    h3 hn3 vdd vss dqs_delay_load
XL1H3_1    n1    h3 hn3 vdd vss dqs_delay_load
XL1H3_2    n1    h3 hn3 vdd vss dqs_delay_load
XL1H3_3    n1    h3 hn3 vdd vss dqs_delay_load
XL2F0_0    n2    f0 fb0 vdd vss dqs_delay_load
XL2F1_0    n2    f1 fb1 vdd vss dqs_delay_load
XL2F2_0    n2    f2 fb2 vdd vss dqs_delay_load
XL2F2_1    n2    f2 fb2 vdd vss dqs_delay_load
XL2F3_0    n2    f3 fb3 vdd vss dqs_delay_load
XL2F3_1    n2    f3 fb3 vdd vss dqs_delay_load
XL2F3_2    n2    f3 fb3 vdd vss dqs_delay_load
XL2F3_3    n2    f3 fb3 vdd vss dqs_delay_load
XL2H0_0    n2    h0 hn0 vdd vss dqs_delay_load
XL2H1_0    n2    h1 hn1 vdd vss dqs_delay_load
XL2H2_0    n2    h2 hn2 vdd vss dqs_delay_load
XL2H2_1    n2    h2 hn2 vdd vss dqs_delay_load
XL2H3_0    n2    h3 hn3 vdd vss dqs_delay_load
XL2H3_1    n2    h3 hn3 vdd vss dqs_delay_load
XL2H3_2    n2    h3 hn3 vdd vss dqs_delay_load
XL2H3_3    n2    h3 hn3 vdd vss dqs_delay_load
XL3F1_0    n3    f1 fb1 vdd vss dqs_delay_load
XL3F2_0    n3    f2 fb2 vdd vss dqs_delay_load
XL3F2_1    n3    f2 fb2 vdd vss dqs_delay_load
XL3F3_0    n3    f3 fb3 vdd vss dqs_delay_load
XL3F3_1    n3    f3 fb3 vdd vss dqs_delay_load
XL3F3_2    n3    f3 fb3 vdd vss dqs_delay_load
XL3F3_3    n3    f3 fb3 vdd vss dqs_delay_load
XL3H1_0    n3    h1 hn1 vdd vss dqs_delay_load
XL3H2_0    n3    h2 hn2 vdd vss dqs_delay_load
XL3H2_1    n3    h2 hn2 vdd vss dqs_delay_load
XL3H3_0    n3    h3 hn3 vdd vss dqs_delay_load
XL3H3_1    n3    h3 hn3 vdd vss dqs_delay_load
XL3H3_2    n3    h3 hn3 vdd vss dqs_delay_load
XL3H3_3    n3    h3 hn3 vdd vss dqs_delay_load
XL4F1_0    out   f1 fb1 vdd vss dqs_delay_load
XL4F2_0    out   f2 fb2 vdd vss dqs_delay_load
XL4F2_1    out   f2 fb2 vdd vss dqs_delay_load
XL4F3_0    out   f3 fb3 vdd vss dqs_delay_load
XL4F3_1    out   f3 fb3 vdd vss dqs_delay_load
XL4F3_2    out   f3 fb3 vdd vss dqs_delay_load
XL4F3_3    out   f3 fb3 vdd vss dqs_delay_load
XL4H1_0    out   h1 hn1 vdd vss dqs_delay_load
XL4H2_0    out   h2 hn2 vdd vss dqs_delay_load
XL4H2_1    out   h2 hn2 vdd vss dqs_delay_load
XL4H3_0    out   h3 hn3 vdd vss dqs_delay_load
XL4H3_1    out   h3 hn3 vdd vss dqs_delay_load
XL4H3_2    out   h3 hn3 vdd vss dqs_delay_load
XL4H3_3    out   h3 hn3 vdd vss dqs_delay_load
.ends

* ----------------------------------------------------------------------------
* Strobe delay
* ----------------------------------------------------------------------------
.subckt dqs_delay in inb c0 c1 c2 f0 f1 f2 f3 half clk clkb vdd vss

* code complements, and half AND f for the second load set
XMN_C0B    c0b   c0    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_C0B    c0b   c0    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_C1B    c1b   c1    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_C1B    c1b   c1    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_C2B    c2b   c2    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_C2B    c2b   c2    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_HALFB  halfb half  vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_HALFB  halfb half  vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_F0B    fb0   f0    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_F0B    fb0   f0    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_F1B    fb1   f1    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_F1B    fb1   f1    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_F2B    fb2   f2    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_F2B    fb2   f2    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_F3B    fb3   f3    vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_F3B    fb3   f3    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_H0A    hn0   f0    hs0   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_H0B    hs0   half  vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_H0A    hn0   f0    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_H0B    hn0   half  vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_H0I    h0    hn0   vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_H0I    h0    hn0   vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_H1A    hn1   f1    hs1   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_H1B    hs1   half  vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_H1A    hn1   f1    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_H1B    hn1   half  vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_H1I    h1    hn1   vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_H1I    h1    hn1   vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_H2A    hn2   f2    hs2   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_H2B    hs2   half  vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_H2A    hn2   f2    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_H2B    hn2   half  vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_H2I    h2    hn2   vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_H2I    h2    hn2   vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_H3A    hn3   f3    hs3   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_H3B    hs3   half  vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_H3A    hn3   f3    vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_H3B    hn3   half  vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMN_H3I    h3    hn3   vss   vss  sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest
XMP_H3I    h3    hn3   vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42  L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, smallest

* code wires to both lines
Cw_c0      c0     vss 15f $ wire est. 100 um
Cw_c0b     c0b    vss 15f $ wire est. 100 um
Cw_c1      c1     vss 15f $ wire est. 100 um
Cw_c1b     c1b    vss 15f $ wire est. 100 um
Cw_c2      c2     vss 15f $ wire est. 100 um
Cw_c2b     c2b    vss 15f $ wire est. 100 um
Cw_half    half   vss 15f $ wire est. 100 um
Cw_halfb   halfb  vss 15f $ wire est. 100 um
Cw_f0      f0     vss 15f $ wire est. 100 um
Cw_f1      f1     vss 15f $ wire est. 100 um
Cw_f2      f2     vss 15f $ wire est. 100 um
Cw_f3      f3     vss 15f $ wire est. 100 um
Cw_fb0     fb0    vss 15f $ wire est. 100 um
Cw_fb1     fb1    vss 15f $ wire est. 100 um
Cw_fb2     fb2    vss 15f $ wire est. 100 um
Cw_fb3     fb3    vss 15f $ wire est. 100 um
Cw_h0      h0     vss 15f $ wire est. 100 um
Cw_h1      h1     vss 15f $ wire est. 100 um
Cw_h2      h2     vss 15f $ wire est. 100 um
Cw_h3      h3     vss 15f $ wire est. 100 um
Cw_hn0     hn0    vss 15f $ wire est. 100 um
Cw_hn1     hn1    vss 15f $ wire est. 100 um
Cw_hn2     hn2    vss 15f $ wire est. 100 um
Cw_hn3     hn3    vss 15f $ wire est. 100 um

* matched lines
XLT        in    nt    c0 c0b c1 c1b c2 c2b half halfb f0 f1 f2 f3 fb0 fb1 fb2 fb3 h0 h1 h2 h3 hn0 hn1 hn2 hn3 vdd vss dqs_delay_line
XLC        inb   nc    c0 c0b c1 c1b c2 c2b half halfb f0 f1 f2 f3 fb0 fb1 fb2 fb3 h0 h1 h2 h3 hn0 hn1 hn2 hn3 vdd vss dqs_delay_line

* The two lines meet here. Cross-coupled keepers on p/pb and on clk/clkb average the
* edges of the two lines, which cancels the duty-cycle error that both lines share.
XPT        nt    p     vdd vss dqs_delay_fine
XPC        nc    pb    vdd vss dqs_delay_fine
XKT        p     pb    vdd vss dqs_delay_keep
XKC        pb    p     vdd vss dqs_delay_keep
XOT        p     clk   vdd vss dqs_delay_out
XOC        pb    clkb  vdd vss dqs_delay_out
XKOT       clk   clkb  vdd vss dqs_delay_keepout
XKOC       clkb  clk   vdd vss dqs_delay_keepout
Cw_clk     clk   vss 8f $ wire est. 50 um
Cw_clkb    clkb  vss 8f $ wire est. 50 um
.ends
