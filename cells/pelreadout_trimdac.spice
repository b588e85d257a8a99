.subckt pelreadout_trimdac vdd vss ib d5 d4 d3 d2 d1 d0 d5_b d4_b d3_b d2_b d1_b d0_b cal cal_b out_p out_n

* reference
XMREF ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=51 l=16 nf=10 ad=14.79 as=14.79 pd=102.58 ps=102.58 $ 10 uA at the unit length, unit near 1/102 of it, sets the span

* bit 5
XU5_0 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_1 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_2 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_3 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_4 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_5 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_6 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_7 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_8 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_9 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_10 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_11 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_12 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_13 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_14 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_15 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_16 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_17 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_18 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_19 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_20 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_21 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_22 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_23 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_24 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_25 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_26 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_27 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_28 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_29 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_30 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU5_31 c5 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XSP5 out_p d5_b c5 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ scaled with the bit so every tail node sits alike
XSN5 out_n d5 c5 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ scaled with the bit so every tail node sits alike

* bit 4
XU4_0 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_1 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_2 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_3 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_4 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_5 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_6 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_7 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_8 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_9 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_10 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_11 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_12 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_13 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_14 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU4_15 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XSP4 out_p d4_b c4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the bit so every tail node sits alike
XSN4 out_n d4 c4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the bit so every tail node sits alike

* bit 3
XU3_0 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU3_1 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU3_2 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU3_3 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU3_4 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU3_5 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU3_6 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU3_7 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XSP3 out_p d3_b c3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the bit so every tail node sits alike
XSN3 out_n d3 c3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the bit so every tail node sits alike

* bit 2
XU2_0 c2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU2_1 c2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU2_2 c2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU2_3 c2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XSP2 out_p d2_b c2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the bit so every tail node sits alike
XSN2 out_n d2 c2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the bit so every tail node sits alike

* bit 1
XU1_0 c1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU1_1 c1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XSP1 out_p d1_b c1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the bit so every tail node sits alike
XSN1 out_n d1 c1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the bit so every tail node sits alike

* bit 0
XU0_0 c0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XSP0 out_p d0_b c0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with the bit so every tail node sits alike
XSN0 out_n d0 c0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with the bit so every tail node sits alike

* half unit, to out_n while cal is high so that the search's truncation is centred
XUH_0 half_mid ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, two in series make half a unit
XUH_1 half ib half_mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, two in series make half a unit
XSPH out_p cal half vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest lvt, nearest the bit-0 switch's current density
XSNH out_n cal_b half vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest lvt, nearest the bit-0 switch's current density
.ends pelreadout_trimdac
