.subckt pelreadout_ladder vdd vss top vref fb s2 s4 s6 s8 s2_b s4_b s6_b s8_b

* string, 24 units from vref to top
XR1 vref t1 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR2 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR3 t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR4 t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR5 t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR6 t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR7 t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR8 t7 t8 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR9 t8 t9 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR10 t9 t10 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR11 t10 t11 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR12 t11 t12 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR13 t12 t13 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR14 t13 t14 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR15 t14 t15 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR16 t15 t16 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR17 t16 t17 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR18 t17 t18 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR19 t18 t19 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR20 t19 t20 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR21 t20 t21 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR22 t21 t22 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR23 t22 t23 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit
XR24 t23 top vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kohm unit

* taps to fb
XMN2 t12 s2 fb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ no current; ron near 1 kohm at tt keeps its noise under the string's
XMP2 t12 s2_b fb vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ carries the top of the range at ss_cold
XMN4 t6 s4 fb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ no current; ron near 1 kohm at tt keeps its noise under the string's
XMP4 t6 s4_b fb vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ carries the top of the range at ss_cold
XMN6 t4 s6 fb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ no current; ron near 1 kohm at tt keeps its noise under the string's
XMP6 t4 s6_b fb vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ carries the top of the range at ss_cold
XMN8 t3 s8 fb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ no current; ron near 1 kohm at tt keeps its noise under the string's
XMP8 t3 s8_b fb vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ carries the top of the range at ss_cold

Cw_fb fb vss 10f $ wire load estimate
.ends pelreadout_ladder
