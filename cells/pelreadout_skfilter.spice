.subckt pelreadout_skfilter vdd vss in plus out f1 f0 f1_b f0_b

* input resistors
XR1 in n1 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ 18 kohm, r c1 = 144 ns with 8 pf
XR2 n1 plus vss sky130_fd_pr__res_high_po w=1 l=54.6 $ equal to r1 for zeta from c2/c1 alone

* c1 bank, feedback to the follower output
XC1 n1 out sky130_fd_pr__cap_mim_m3_1 w=56.36 l=56.36 $ 6.4 pf, 0.80 of nominal
XC1L n1 c1l sky130_fd_pr__cap_mim_m3_1 w=25.61 l=25.61 $ 1.33 pf, 1/6 of nominal
XC1M n1 c1m sky130_fd_pr__cap_mim_m3_1 w=36.30 l=36.30 $ 2.67 pf, 1/3 of nominal

* the out side swings 0.6 to 1.2 v, so both devices are needed
XM1LN c1l f0 out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ about 1.3 kohm with the pfet at ss_cold, 0.9 v
XM1LP c1l f0_b out vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ carries the top of the swing
XM1MN c1m f1 out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ same switch as the lsb, zero at 1/(ron c) stays above 70 mhz
XM1MP c1m f1_b out vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ carries the top of the swing

* c2 bank to ground, switched at the plus side
* a switch at the vss side left an unselected plate following plus below ground, into the switch's junction
XC2 plus vss sky130_fd_pr__cap_mim_m3_1 w=48.78 l=48.78 $ 4.8 pf, c2/c1 = 0.75
XC2L c2l vss sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15 $ 1.0 pf
XC2M c2m vss sky130_fd_pr__cap_mim_m3_1 w=31.41 l=31.41 $ 2.0 pf
XM2LN plus f0 c2l vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ the c1 bank's switch, plus swings 0.6 to 1.2 v
XM2LP plus f0_b c2l vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ carries the top of the swing
XM2MN plus f1 c2m vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ zero at 1/(ron c) near 60 mhz with 2 pf
XM2MP plus f1_b c2m vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ carries the top of the swing

Cw_n1 n1 vss 20f $ wire load estimate
Cw_plus plus vss 25f $ wire load estimate, with the c2 switches
Cw_out out vss 20f $ wire load estimate
.ends pelreadout_skfilter
