.subckt pelreadout_opamp vdd vss inp inn out ib

* bias
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA reference, vdsat near 0.15 V
XMPN vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA into the sink reference
XMNB vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, 5 uA/um
XMNC vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA for the cascode bias
XMCB vcp vcp ycp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of the fold cascodes
XMCA ycp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in triode, holds the sources near 0.27 V vsd

* input pair
* l=0.9 moves the native threshold up by about 0.2 V; at 0.5 um the sources follow a 1.2 V input
* to within 50 mV of the fold nodes and the pair leaves saturation at ss_hot.
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 80 uA tail, 0.35 V left at a 0.6 V input, ss_cold
XM1a f1 inp tail vss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.9 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ half of the pair side, gm near 0.43 mS
XM1b f1 inp tail vss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.9 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ the model stops at 100 um, so two halves
XM2a f2 inn tail vss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.9 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ half of the pair side, gm near 0.43 mS
XM2b f2 inn tail vss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.9 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ the model stops at 100 um, so two halves

* folded cascode
XM3 f1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1 nf=14 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 65 uA, pair plus fold, vdsat 0.15 V
XM4 f2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1 nf=14 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 65 uA, pair plus fold, vdsat 0.15 V
XM5 x1 vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24 uA fold cascode, gm near 0.24 mS
XM6 x2 vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24 uA fold cascode, gm near 0.24 mS
XM7 x2 x2 y2 vss sky130_fd_pr__nfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ mirror diode
XM8 x1 x2 y1 vss sky130_fd_pr__nfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ mirror output

* mirror degeneration
* without it the mirror's 1/f noise was 240 nV/rtHz per device at 1 kHz, input-referred;
* the capacitors ground the sources above about 40 MHz so the mirror pole stays clear of the crossover.
XR7 y2 vss vss sky130_fd_pr__res_high_po w=0.69 l=16 $ 8 kohm, 0.2 V at 24 uA
XR8 y1 vss vss sky130_fd_pr__res_high_po w=0.69 l=16 $ 8 kohm, 0.2 V at 24 uA
XC7 y2 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF
XC8 y1 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF

* output stage
XM9 out x1 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 165 uA, gm near 2.4 mS
XM10 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=32 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ 165 uA load, l=1 for output resistance

* miller compensation
XRZ x1 xc vss sky130_fd_pr__res_high_po w=0.69 l=3 $ about 1.9 kohm, lhp zero near 100 MHz
XCC xc out sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ 1.1 pF, gbw near 95 MHz

Cw_f1 f1 vss 10f $ wire load estimate
Cw_f2 f2 vss 10f $ wire load estimate
Cw_x1 x1 vss 10f $ wire load estimate
Cw_x2 x2 vss 5f $ wire load estimate
Cw_tail tail vss 10f $ wire load estimate
Cw_out out vss 20f $ wire load estimate
.ends pelreadout_opamp
