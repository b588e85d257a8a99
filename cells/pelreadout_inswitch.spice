.subckt pelreadout_inswitch vdd vss inp inn cal cal_b inp_int inn_int

* inp series switch, open during calibration
XM1 inp cal_b inp_int vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=42.32 ps=50.78 $ carries the 0.2 to 0.55 v common mode, under 100 ohm at ss_hot
XM2 inp cal inp_int vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=27.48 ps=36.64 $ only helps at the top of the range

* inn series switch, always on to match the inp path
XM3 inn vdd inn_int vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=42.32 ps=50.78 $ copy of xm1
XM4 inn vss inn_int vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=27.48 ps=36.64 $ copy of xm2

* shunt from the preamp + input to the inn side during calibration, through about 700 ohm so
* that the chopper at the preamp's inputs sees the detector's source imbalance in the search too
XRSH inn shunt vss sky130_fd_pr__res_high_po w=2.85 l=4.8 $ 690 ohm at tt with its heads, so that with the 10 ohm inn source it stands for the detector's 700 ohm
XM5 shunt cal inp_int vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=42.32 ps=50.78 $ same as the series switch
XM6 shunt cal_b inp_int vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=27.48 ps=36.64 $ same as the series switch

Cw_inp_int inp_int vss 30f $ wire load estimate
Cw_inn_int inn_int vss 30f $ wire load estimate
Cw_shunt shunt vss 10f $ wire load estimate
.ends pelreadout_inswitch
