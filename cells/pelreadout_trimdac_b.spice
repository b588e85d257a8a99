.subckt pelreadout_trimdac_b vdd vss ib e4 e3 e2 e1 e0 e4_b e3_b e2_b e1_b e0_b srch srch_b out_p out_n

* reference
XMREF ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=55 l=16 nf=11 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ the first dac's 5 um fingers and unit length, 110 units against its 102, so 31 units weigh 0.46 of its 63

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
XSP4 out_p e4_b c4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the bit so every tail node sits alike
XSN4 out_n e4 c4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the bit so every tail node sits alike

* bit 3
XU3_0 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU3_1 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU3_2 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU3_3 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU3_4 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU3_5 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU3_6 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU3_7 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XSP3 out_p e3_b c3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the bit so every tail node sits alike
XSN3 out_n e3 c3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the bit so every tail node sits alike

* bit 2
XU2_0 c2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU2_1 c2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU2_2 c2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU2_3 c2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XSP2 out_p e2_b c2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the bit so every tail node sits alike
XSN2 out_n e2 c2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the bit so every tail node sits alike

* bit 1
XU1_0 c1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XU1_1 c1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XSP1 out_p e1_b c1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the bit so every tail node sits alike
XSN1 out_n e1 c1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the bit so every tail node sits alike

* bit 0
XU0_0 c0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
XSP0 out_p e0_b c0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with the bit so every tail node sits alike
XSN0 out_n e0 c0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with the bit so every tail node sits alike

* half unit, to out_n while srch is high so that the search's truncation is centred
XUH_0 half_mid ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, two in series make half a unit
XUH_1 half ib half_mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, two in series make half a unit
XSPH out_p srch half vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest lvt, nearest the bit-0 switch's current density
XSNH out_n srch_b half vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest lvt, nearest the bit-0 switch's current density

Cw_ib ib vss 40f $ wire load estimate
Cw_c4 c4 vss 20f $ wire load estimate
Cw_c3 c3 vss 10f $ wire load estimate
Cw_c2 c2 vss 6f $ wire load estimate
Cw_c1 c1 vss 4f $ wire load estimate
Cw_c0 c0 vss 3f $ wire load estimate
Cw_half half vss 2f $ wire load estimate
Cw_half_mid half_mid vss 1f $ wire load estimate
Cw_out_p out_p vss 30f $ wire load estimate
Cw_out_n out_n vss 30f $ wire load estimate
.ends pelreadout_trimdac_b
