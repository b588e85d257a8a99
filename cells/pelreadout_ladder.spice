.subckt pelreadout_ladder vdd vss top vref fb s2 s4 s6 s8 s2_b s4_b s6_b s8_b

* string, 24 units from vref to top
XR1 vref t1 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR2 t1 t2 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR3 t2 t3 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR4 t3 t4 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR5 t4 t5 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR6 t5 t6 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR7 t6 t7 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR8 t7 t8 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR9 t8 t9 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR10 t9 t10 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR11 t10 t11 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR12 t11 t12 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR13 t12 t13 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR14 t13 t14 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR15 t14 t15 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR16 t15 t16 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR17 t16 t17 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR18 t17 t18 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR19 t18 t19 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR20 t19 t20 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR21 t20 t21 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR22 t21 t22 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR23 t22 t23 vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit
XR24 t23 top vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm unit

* taps to fb
XMN2 t12 s2 fb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ no current; ron near 500 ohm at tt keeps its noise under the string's
XMP2 t12 s2_b fb vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ carries the top of the range at ss_cold
XMN4 t6 s4 fb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ no current; ron near 500 ohm at tt keeps its noise under the string's
XMP4 t6 s4_b fb vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ carries the top of the range at ss_cold
XMN6 t4 s6 fb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ no current; ron near 500 ohm at tt keeps its noise under the string's
XMP6 t4 s6_b fb vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ carries the top of the range at ss_cold
XMN8 t3 s8 fb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ no current; ron near 500 ohm at tt keeps its noise under the string's
XMP8 t3 s8_b fb vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ carries the top of the range at ss_cold

Cw_fb fb vss 10f $ wire load estimate
.ends pelreadout_ladder
