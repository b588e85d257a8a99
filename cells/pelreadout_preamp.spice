.subckt pelreadout_preamp vdd vss inp inn vref out ib sum_p sum_n sense

* bias
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA reference, vdsat near 0.2 V
XMPN vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 20 uA into the sink reference
XMNB vbn vbn rnb vss sky130_fd_pr__nfet_01v8 w=14.5 l=2 nf=2 ad=4.2 as=4.2 pd=29.58 ps=29.58 $ sink density, 1.38 uA/um
XRNB rnb vss vss sky130_fd_pr__res_high_po w=1.41 l=37.4 $ 8.9 kohm, scaled sink resistor
XMPC vcas ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA for the cascode bias
XMCB vcas vcas ycas vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.5 nf=1 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ cascode density
XRCB ycas vss vss sky130_fd_pr__res_high_po w=0.69 l=76 $ 37 kohm, summing nodes near 0.35 V

* input pair tails
XMT1a s1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=114 l=2 nf=6 ad=33.06 as=33.06 pd=228.58 ps=228.58 $ half of the 180 uA tail
XMT1b s1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=114 l=2 nf=6 ad=33.06 as=33.06 pd=228.58 ps=228.58 $ half of the 180 uA tail
XMT2a s2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=114 l=2 nf=6 ad=33.06 as=33.06 pd=228.58 ps=228.58 $ half of the 180 uA tail
XMT2b s2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=114 l=2 nf=6 ad=33.06 as=33.06 pd=228.58 ps=228.58 $ half of the 180 uA tail

* input pair, well at the middle of r1
XM1a sum_p inp s1 w1 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ quarter of 400 um2, 2.2 mS a side at l = 1
XM1b sum_p inp s1 w1 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ quarter of 400 um2
XM1c sum_p inp s1 w1 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ quarter of 400 um2
XM1d sum_p inp s1 w1 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ quarter of 400 um2
XM2a sum_n inn s2 w1 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ quarter of 400 um2
XM2b sum_n inn s2 w1 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ quarter of 400 um2
XM2c sum_n inn s2 w1 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ quarter of 400 um2
XM2d sum_n inn s2 w1 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ quarter of 400 um2
XR1a s1 w1 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 $ unit near 250 ohm
XR1b w1 s2 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 $ unit near 250 ohm

* feedback dividers, k = 1/2
* the output divider senses out at its own port, so a loop probe can break it
XRDo1 sense fbo vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm
XRDo2 fbo vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm
XRDr1 vref fbr vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm
XRDr2 fbr vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm

* feedback pair tails
XMT3 s3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=114 l=2 nf=6 ad=33.06 as=33.06 pd=228.58 ps=228.58 $ 90 uA, half the input tail
XMT4 s4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=114 l=2 nf=6 ad=33.06 as=33.06 pd=228.58 ps=228.58 $ 90 uA, half the input tail

* feedback pair, half-size replica, drains crossed
XM3a sum_n fbo s3 w2 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ half of the input device
XM3b sum_n fbo s3 w2 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ half of the input device
XM4a sum_p fbr s4 w2 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ half of the input device
XM4b sum_p fbr s4 w2 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ half of the input device
XR2a s3 r2a vss sky130_fd_pr__res_high_po w=5.73 l=3.1 $ same unit as r1
XR2b r2a w2 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 $ same unit as r1
XR2c w2 r2c vss sky130_fd_pr__res_high_po w=5.73 l=3.1 $ same unit as r1
XR2d r2c s4 vss sky130_fd_pr__res_high_po w=5.73 l=3.1 $ same unit as r1

* summing node sinks
* current into sum_n moves out up, into sum_p down
XMSpa sum_p vbn rsp vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ half of 330 uA, vdsat near 0.12 V
XMSpb sum_p vbn rsp vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ half of 330 uA, vdsat near 0.12 V
XMSna sum_n vbn rsn vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ half of 330 uA, vdsat near 0.12 V
XMSnb sum_n vbn rsn vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ half of 330 uA, vdsat near 0.12 V
XRSp rsp vss vss sky130_fd_pr__res_high_po w=5.73 l=8.24 $ 540 ohm, 0.18 V drop sets the sink noise
XRSn rsn vss vss sky130_fd_pr__res_high_po w=5.73 l=8.24 $ 540 ohm, 0.18 V drop sets the sink noise

* folded cascodes and mirror load
XMCp h vcas sum_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 45 uA, short for the fold pole
XMCn d vcas sum_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 45 uA, short for the fold pole
XMLd d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 45 uA, small gate keeps the mirror pole near 50 MHz
XMLh h d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 45 uA, small gate keeps the mirror pole near 50 MHz

* output stage
XM6 out h vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 195 uA at low overdrive for gain
XM7 out vbn r7 vss sky130_fd_pr__nfet_01v8 w=76 l=2 nf=8 ad=22.04 as=22.04 pd=152.58 ps=152.58 $ 105 uA, the divider takes the rest
XR7 r7 vss vss sky130_fd_pr__res_high_po w=1.41 l=6.17 $ 1.7 kohm, scaled sink resistor
XRZ h cz vss sky130_fd_pr__res_high_po w=1.41 l=5 $ zero nulling near 1.4 kohm
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ 2.3 pF, loop crossover near 18 MHz

Cw_sum_p sum_p vss 20f $ wire load estimate
Cw_sum_n sum_n vss 20f $ wire load estimate
Cw_h h vss 10f $ wire load estimate
Cw_d d vss 10f $ wire load estimate
Cw_fbo fbo vss 5f $ wire load estimate
Cw_fbr fbr vss 5f $ wire load estimate
Cw_s1 s1 vss 10f $ wire load estimate
Cw_s2 s2 vss 10f $ wire load estimate
Cw_s3 s3 vss 10f $ wire load estimate
Cw_s4 s4 vss 10f $ wire load estimate
.ends pelreadout_preamp
