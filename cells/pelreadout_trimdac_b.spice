.subckt pelreadout_trimdac_b vdd vss ib e4 e3 e2 e1 e0 e4_b e3_b e2_b e1_b e0_b srch srch_b out_p out_n

* reference
XMREF ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=16 nf=10 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ 10 uA at the unit length, unit near 1/136 of it, three quarters of the first dac's unit for a finer step

* bit 4
XU4_0 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_1 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_2 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_3 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_4 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_5 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_6 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_7 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_8 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_9 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_10 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_11 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_12 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_13 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_14 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU4_15 c4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XSP4 out_p e4_b c4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the bit, as in the first dac
XSN4 out_n e4 c4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the bit, as in the first dac

* bit 3
XU3_0 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU3_1 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU3_2 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU3_3 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU3_4 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU3_5 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU3_6 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU3_7 c3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XSP3 out_p e3_b c3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the bit, as in the first dac
XSN3 out_n e3 c3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the bit, as in the first dac

* bit 2
XU2_0 c2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU2_1 c2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU2_2 c2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU2_3 c2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XSP2 out_p e2_b c2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the bit, as in the first dac
XSN2 out_n e2 c2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the bit, as in the first dac

* bit 1
XU1_0 c1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XU1_1 c1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XSP1 out_p e1_b c1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the bit, as in the first dac
XSN1 out_n e1 c1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the bit, as in the first dac

* bit 0
XU0_0 c0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching, the first dac's
XSP0 out_p e0_b c0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with the bit, as in the first dac
XSN0 out_n e0 c0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with the bit, as in the first dac

* half unit, to out_n during this dac's own search, so that its truncation is centred before
* the first dac's search starts
XUH_0 half_mid ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, two in series make half a unit
XUH_1 half ib half_mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, two in series make half a unit
XSPH out_p srch half vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest lvt, as in the first dac
XSNH out_n srch_b half vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest lvt, as in the first dac

Cw_ib ib vss 40f $ wire load estimate, the gate line along the unit array
Cw_out_p out_p vss 30f $ wire load estimate, to the preamp's cascode source
Cw_out_n out_n vss 30f $ wire load estimate, to the preamp's cascode source
Cw_c0 c0 vss 3f $ wire load estimate
Cw_c1 c1 vss 4f $ wire load estimate
Cw_c2 c2 vss 6f $ wire load estimate
Cw_c3 c3 vss 10f $ wire load estimate
Cw_c4 c4 vss 18f $ wire load estimate
.ends pelreadout_trimdac_b
