* ============================================================================
* trace.spice : interposer trace, 32-segment RLGC ladder with coupling
* ============================================================================

* ----------------------------------------------------------------------------
* Segment values
* ----------------------------------------------------------------------------
* Each segment is 5 ps of line.  Capacitance follows the 30-segment trace of
* the RC-delay receiver article (section 2).  The skin branch adds about 80 pH
* of internal inductance at 3 GHz, so the outer inductance is cut from 250 pH
* to 170 pH to keep the line near 50 ohm across the edge spectrum.
.param trace_l      = 170p     $ outer inductance, 250 pH less skin internal L
.param trace_c      = 97.5f    $ shunt C, 100 fF less dielectric branch C
.param trace_rdc    = 0.35     $ DC resistance, 11.2 ohm over 32 segments

* Skin branch: three parallel R-L sections with corners at 250 MHz, 1.2 GHz
* and 6 GHz, so series resistance rises as sqrt(f) from 100 MHz to 5 GHz.
* The R values set 3.0 dB of insertion loss at 800 MHz between 50 ohm ports.
.param trace_rs1    = 0.55     $ corner 250 MHz
.param trace_ls1    = 350p
.param trace_rs2    = 1.2      $ corner 1.2 GHz
.param trace_ls2    = 160p
.param trace_rs3    = 2.7      $ corner 6 GHz
.param trace_ls3    = 72p

* Dielectric branch: two series R-C sections with corners at 1 GHz and
* 8 GHz, so conductance rises with frequency (loss tangent about 0.017).
.param trace_rd1    = 53k      $ corner 1 GHz
.param trace_cd1    = 3f
.param trace_rd2    = 8k       $ corner 8 GHz
.param trace_cd2    = 2.5f

* Coupling to each neighbour, set for 5 to 10 percent far-end crosstalk on a
* quiet victim when both neighbours switch together.  Mutual C sets most of
* it.  K couples only the outer inductances, so the inductive coefficient is
* about 0.1 of the total at 3 GHz and falls below the capacitive 0.08 where
* the skin branch's internal inductance grows.  Ground C is reduced by the
* mutual C, so a line's total capacitance stays at trace_c.
.param trace_cm     = 8f       $ mutual C to one neighbour
.param trace_km     = 0.15     $ K between outer inductances of neighbours

* ----------------------------------------------------------------------------
* One line, one segment
* ----------------------------------------------------------------------------
.subckt trace_seg1 in out vss
R_DC    in  n1  {trace_rdc}
L_OUT   n1  n2  {trace_l}

* skin effect
R_S1    n2  n3  {trace_rs1}
L_S1    n2  n3  {trace_ls1}
R_S2    n3  n4  {trace_rs2}
L_S2    n3  n4  {trace_ls2}
R_S3    n4  out {trace_rs3}
L_S3    n4  out {trace_ls3}

* shunt and dielectric loss
C_G     out vss {trace_c}
R_D1    out d1  {trace_rd1}
C_D1    d1  vss {trace_cd1}
R_D2    out d2  {trace_rd2}
C_D2    d2  vss {trace_cd2}
.ends trace_seg1

* ----------------------------------------------------------------------------
* Three coupled lines, one segment
* ----------------------------------------------------------------------------
* K can only name inductors of its own subcircuit, so the three lines of a
* segment are written out here instead of using trace_seg1.
.subckt trace_seg3 in_v in_a in_b out_v out_a out_b vss
.param cg_v = {trace_c - 2*trace_cm}
.param cg_n = {trace_c - trace_cm}

* victim
R_DC_V  in_v  v1  {trace_rdc}
L_OUT_V v1    v2  {trace_l}
R_S1_V  v2    v3  {trace_rs1}
L_S1_V  v2    v3  {trace_ls1}
R_S2_V  v3    v4  {trace_rs2}
L_S2_V  v3    v4  {trace_ls2}
R_S3_V  v4    out_v {trace_rs3}
L_S3_V  v4    out_v {trace_ls3}
C_G_V   out_v vss {cg_v}
R_D1_V  out_v dv1 {trace_rd1}
C_D1_V  dv1   vss {trace_cd1}
R_D2_V  out_v dv2 {trace_rd2}
C_D2_V  dv2   vss {trace_cd2}

* neighbour a
R_DC_A  in_a  a1  {trace_rdc}
L_OUT_A a1    a2  {trace_l}
R_S1_A  a2    a3  {trace_rs1}
L_S1_A  a2    a3  {trace_ls1}
R_S2_A  a3    a4  {trace_rs2}
L_S2_A  a3    a4  {trace_ls2}
R_S3_A  a4    out_a {trace_rs3}
L_S3_A  a4    out_a {trace_ls3}
C_G_A   out_a vss {cg_n}
R_D1_A  out_a da1 {trace_rd1}
C_D1_A  da1   vss {trace_cd1}
R_D2_A  out_a da2 {trace_rd2}
C_D2_A  da2   vss {trace_cd2}

* neighbour b
R_DC_B  in_b  b1  {trace_rdc}
L_OUT_B b1    b2  {trace_l}
R_S1_B  b2    b3  {trace_rs1}
L_S1_B  b2    b3  {trace_ls1}
R_S2_B  b3    b4  {trace_rs2}
L_S2_B  b3    b4  {trace_ls2}
R_S3_B  b4    out_b {trace_rs3}
L_S3_B  b4    out_b {trace_ls3}
C_G_B   out_b vss {cg_n}
R_D1_B  out_b db1 {trace_rd1}
C_D1_B  db1   vss {trace_cd1}
R_D2_B  out_b db2 {trace_rd2}
C_D2_B  db2   vss {trace_cd2}

* coupling, a-v and v-b only
C_M_AV  out_a out_v {trace_cm}
C_M_VB  out_v out_b {trace_cm}
K_AV    L_OUT_A L_OUT_V {trace_km}
K_VB    L_OUT_V L_OUT_B {trace_km}
.ends trace_seg3

* ----------------------------------------------------------------------------
* Single line
* ----------------------------------------------------------------------------
.subckt trace1 in out vss
X_SEG1   in   n1   vss trace_seg1
X_SEG2   n1   n2   vss trace_seg1
X_SEG3   n2   n3   vss trace_seg1
X_SEG4   n3   n4   vss trace_seg1
X_SEG5   n4   n5   vss trace_seg1
X_SEG6   n5   n6   vss trace_seg1
X_SEG7   n6   n7   vss trace_seg1
X_SEG8   n7   n8   vss trace_seg1
X_SEG9   n8   n9   vss trace_seg1
X_SEG10  n9   n10  vss trace_seg1
X_SEG11  n10  n11  vss trace_seg1
X_SEG12  n11  n12  vss trace_seg1
X_SEG13  n12  n13  vss trace_seg1
X_SEG14  n13  n14  vss trace_seg1
X_SEG15  n14  n15  vss trace_seg1
X_SEG16  n15  n16  vss trace_seg1
X_SEG17  n16  n17  vss trace_seg1
X_SEG18  n17  n18  vss trace_seg1
X_SEG19  n18  n19  vss trace_seg1
X_SEG20  n19  n20  vss trace_seg1
X_SEG21  n20  n21  vss trace_seg1
X_SEG22  n21  n22  vss trace_seg1
X_SEG23  n22  n23  vss trace_seg1
X_SEG24  n23  n24  vss trace_seg1
X_SEG25  n24  n25  vss trace_seg1
X_SEG26  n25  n26  vss trace_seg1
X_SEG27  n26  n27  vss trace_seg1
X_SEG28  n27  n28  vss trace_seg1
X_SEG29  n28  n29  vss trace_seg1
X_SEG30  n29  n30  vss trace_seg1
X_SEG31  n30  n31  vss trace_seg1
X_SEG32  n31  out  vss trace_seg1
.ends trace1

* ----------------------------------------------------------------------------
* Victim between two neighbours
* ----------------------------------------------------------------------------
.subckt trace3 in_v in_a in_b out_v out_a out_b vss
X_SEG1   in_v  in_a  in_b  v1    a1    b1    vss trace_seg3
X_SEG2   v1    a1    b1    v2    a2    b2    vss trace_seg3
X_SEG3   v2    a2    b2    v3    a3    b3    vss trace_seg3
X_SEG4   v3    a3    b3    v4    a4    b4    vss trace_seg3
X_SEG5   v4    a4    b4    v5    a5    b5    vss trace_seg3
X_SEG6   v5    a5    b5    v6    a6    b6    vss trace_seg3
X_SEG7   v6    a6    b6    v7    a7    b7    vss trace_seg3
X_SEG8   v7    a7    b7    v8    a8    b8    vss trace_seg3
X_SEG9   v8    a8    b8    v9    a9    b9    vss trace_seg3
X_SEG10  v9    a9    b9    v10   a10   b10   vss trace_seg3
X_SEG11  v10   a10   b10   v11   a11   b11   vss trace_seg3
X_SEG12  v11   a11   b11   v12   a12   b12   vss trace_seg3
X_SEG13  v12   a12   b12   v13   a13   b13   vss trace_seg3
X_SEG14  v13   a13   b13   v14   a14   b14   vss trace_seg3
X_SEG15  v14   a14   b14   v15   a15   b15   vss trace_seg3
X_SEG16  v15   a15   b15   v16   a16   b16   vss trace_seg3
X_SEG17  v16   a16   b16   v17   a17   b17   vss trace_seg3
X_SEG18  v17   a17   b17   v18   a18   b18   vss trace_seg3
X_SEG19  v18   a18   b18   v19   a19   b19   vss trace_seg3
X_SEG20  v19   a19   b19   v20   a20   b20   vss trace_seg3
X_SEG21  v20   a20   b20   v21   a21   b21   vss trace_seg3
X_SEG22  v21   a21   b21   v22   a22   b22   vss trace_seg3
X_SEG23  v22   a22   b22   v23   a23   b23   vss trace_seg3
X_SEG24  v23   a23   b23   v24   a24   b24   vss trace_seg3
X_SEG25  v24   a24   b24   v25   a25   b25   vss trace_seg3
X_SEG26  v25   a25   b25   v26   a26   b26   vss trace_seg3
X_SEG27  v26   a26   b26   v27   a27   b27   vss trace_seg3
X_SEG28  v27   a27   b27   v28   a28   b28   vss trace_seg3
X_SEG29  v28   a28   b28   v29   a29   b29   vss trace_seg3
X_SEG30  v29   a29   b29   v30   a30   b30   vss trace_seg3
X_SEG31  v30   a30   b30   v31   a31   b31   vss trace_seg3
X_SEG32  v31   a31   b31   out_v out_a out_b vss trace_seg3
.ends trace3
