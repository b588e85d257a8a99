.subckt pelreadout_bias vdd vss ibias ib_pre ib_dac ib_post ib_filt ib_drv ib_dacb ib_clk

* reference diode and one-to-one mirrors
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long channel for output resistance, 0.15 v overdrive keeps 0.6 v outputs saturated
XM1 ib_pre ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of xm0, about 1% sigma
XM2 ib_dac ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of xm0
XM3 ib_post ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of xm0
XM4 ib_filt ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of xm0
XM5 ib_drv ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of xm0
XM6 ib_dacb ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of xm0, for the chopped mode's second trim dac
XM7 ib_clk ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of xm0, for the chopping clock

Cw_ibias ibias vss 50f $ wire load estimate
.ends pelreadout_bias
