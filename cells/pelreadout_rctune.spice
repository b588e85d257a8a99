.subckt pelreadout_rctune vdd vss vref rst rst_b chg chg_b f1 f0 f1_b f0_b ramp half

* nine filter units in series
XR1 vref s1 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit, 18 kohm
XR2 s1 s2 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XR3 s2 s3 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XR4 s3 s4 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XR5 s4 s5 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XR6 s5 s6 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XR7 s6 s7 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XR8 s7 s8 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XR9 s8 tail vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit, 162 kohm in all

* hold switch at the capacitor end
* it opens after the charge clock so the ramp is frozen while the latch decides.
XMHN tail chg ramp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 kohm below 0.5 v, small beside 162 kohm
XMHP tail chg_b ramp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps the switch on if the ramp runs high

* reset
XMR ramp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears 10 pf well inside one clock

* copy of the c1 bank
XC1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=56.36 l=56.36 $ 6.4 pf, as in the filter
XC1L ramp c1l sky130_fd_pr__cap_mim_m3_1 w=25.61 l=25.61 $ 1.33 pf, as in the filter
XC1M ramp c1m sky130_fd_pr__cap_mim_m3_1 w=36.30 l=36.30 $ 2.67 pf, as in the filter
XM1LN c1l f0 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ filter switch copied for its parasitics
XM1LP c1l f0_b vss vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ filter switch copied for its parasitics
XM1MN c1m f1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ filter switch copied for its parasitics
XM1MP c1m f1_b vss vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ filter switch copied for its parasitics

* vref/2 divider, always on
XD1 vref d1 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit, 12 units draw 4.2 ua
XD2 d1 d2 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XD3 d2 d3 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XD4 d3 d4 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XD5 d4 d5 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XD6 d5 half vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XD7 half d7 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XD8 d7 d8 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XD9 d8 d9 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XD10 d9 d10 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XD11 d10 d11 vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
XD12 d11 vss vss sky130_fd_pr__res_high_po w=1 l=54.6 $ filter unit
* half gets about the ramp's capacitance so the latch kickback lands equally on both inputs.
XCH half vss sky130_fd_pr__cap_mim_m3_1 w=66.11 l=66.11 $ 8.8 pf, the ramp capacitance at codes 01 to 11

Cw_ramp ramp vss 15f $ wire load estimate
Cw_tail tail vss 5f $ wire load estimate
Cw_half half vss 10f $ wire load estimate
.ends pelreadout_rctune
