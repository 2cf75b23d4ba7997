* ============================================================================
* devices_test.spice : one of each dq_rx device size
* ============================================================================

.subckt devices_test n0_d n0_g n0_s n1_d n1_g n1_s n2_d n2_g n2_s n3_d n3_g n3_s
+ n4_d n4_g n4_s n5_d n5_g n5_s n6_d n6_g n6_s n7_d n7_g n7_s
+ p0_d p0_g p0_s p1_d p1_g p1_s p2_d p2_g p2_s p3_d p3_g p3_s
+ p4_d p4_g p4_s p5_d p5_g p5_s p6_d p6_g p6_s
+ r0_a r0_b r1_a r1_b c0_top c0_bot c1_top c1_bot vdd vss

* ----------------------------------------------------------------------------
* nfet_01v8
* ----------------------------------------------------------------------------
XN0  n0_d n0_g n0_s vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16
XN1  n1_d n1_g n1_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XN2  n2_d n2_g n2_s vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XN3  n3_d n3_g n3_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XN4  n4_d n4_g n4_s vss sky130_fd_pr__nfet_01v8 w=12   l=0.25 nf=4 ad=1.74  as=2.61  pd=13.16 ps=19.74
XN5  n5_d n5_g n5_s vss sky130_fd_pr__nfet_01v8 w=12.2 l=0.25 nf=4 ad=1.769 as=2.653 pd=13.36 ps=20.04
XN6  n6_d n6_g n6_s vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XN7  n7_d n7_g n7_s vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58

* ----------------------------------------------------------------------------
* pfet_01v8
* ----------------------------------------------------------------------------
XP0  p0_d p0_g p0_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XP1  p1_d p1_g p1_s vdd sky130_fd_pr__pfet_01v8 w=1    l=0.35 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XP2  p2_d p2_g p2_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XP3  p3_d p3_g p3_s vdd sky130_fd_pr__pfet_01v8 w=40   l=0.25 nf=8 ad=5.8   as=7.25  pd=42.32 ps=52.9
XP4  p4_d p4_g p4_s vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
XP5  p5_d p5_g p5_s vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XP6  p6_d p6_g p6_s vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=4.58  ps=9.16

* ----------------------------------------------------------------------------
* res_high_po and cap_mim_m3_1
* ----------------------------------------------------------------------------
XR0  r0_a r0_b vss sky130_fd_pr__res_high_po w=0.69 l=3
XR1  r1_a r1_b vss sky130_fd_pr__res_high_po w=0.69 l=2.45
XC0  c0_top c0_bot sky130_fd_pr__cap_mim_m3_1 w=7   l=7
XC1  c1_top c1_bot sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

.ends devices_test
