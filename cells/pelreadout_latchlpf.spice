.subckt pelreadout_latchlpf vdd vss inp inn lp lp_b outp outn

* filters, always charged through their resistors so that no source ever sees the capacitor directly
XRP inp fp vss sky130_fd_pr__res_high_po w=0.69 l=311.6 $ 147 kohm, r c near 300 ns, so 1% settling in 1.9 us at the slowest corner and at most 700 khz at the fastest
XCP fp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pf, takes the latch's kickback charge
XRN inn fn vss sky130_fd_pr__res_high_po w=0.69 l=311.6 $ matches xrp
XCN fn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ matches xcp

* filtered side while lp is high
XNFP outp lp fp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only gate charge flows, so small
XPFP outp lp_b fp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the 0.6 to 1.2 v range with the nfet
XNFN outn lp fn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xnfp
XPFN outn lp_b fn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpfp

* direct side while lp is low
XNDP outp lp_b inp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, so that the gate is still well on at mid-rail at ss_cold and 1.62 v, where the latch's kickback would otherwise move its input before it decides
XPDP outp lp inp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt, whose shortest length is 0.35 um
XNDN outn lp_b inn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xndp
XPDN outn lp inn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xpdp

Cw_fp fp vss 10f $ wire load estimate
Cw_fn fn vss 10f $ wire load estimate
Cw_outp outp vss 5f $ wire load estimate
Cw_outn outn vss 5f $ wire load estimate
.ends pelreadout_latchlpf
