.subckt pelreadout_preamp vdd vss inp inn vref out ib sum_p sum_n sense cas_p cas_n ph1 ph1_b ph2 ph2_b

* bias
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 10 uA reference at the tails' density
* xmpn's one 48 um finger is near the tails' 27 um, so the sink and tail currents shift alike
* against the 24 um reference and the fold current holds
XMPN vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 20 uA into the sink reference
XMNB vbn vbn rnb vss sky130_fd_pr__nfet_01v8 w=37.5 l=1.5 nf=1 ad=10.88 as=10.88 pd=75.58 ps=75.58 $ sink density, 0.53 uA/um, leaves 45 uA for the fold
XRNB rnb vss vss sky130_fd_pr__res_high_po w=1.41 l=27 $ 6.5 kohm, 0.13 V at 20 uA like the sink resistors
XMPC vcas ib vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 10 uA for the cascode bias
XMCB vcas vcas ycas vss sky130_fd_pr__nfet_01v8 w=17.8 l=2 nf=1 ad=5.16 as=5.16 pd=36.18 ps=36.18 $ cascode density
* the summing nodes hang from vref, not from a resistor times the bias current: that product
* rose to 0.43 V with hot high resistors and pushed the input pair out of saturation at vcm 0.2 V
XRCA vref ycas vss sky130_fd_pr__res_high_po w=1.41 l=65 $ 15 kohm, with xrcb sets ycas near 0.26 V
XRCB ycas vss vss sky130_fd_pr__res_high_po w=1.41 l=19.2 $ 4.7 kohm

* input pair tails
XMT1a s1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=324 l=2 nf=12 ad=46.98 as=54.81 pd=324.58 ps=378.58 $ half of the 270 uA tail, wide for a low vdsat, since the pair sits high at ss_cold and vcm 0.5 V
XMT1b s1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=324 l=2 nf=12 ad=46.98 as=54.81 pd=324.58 ps=378.58 $ half of the 270 uA tail
XMT2a s2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=324 l=2 nf=12 ad=46.98 as=54.81 pd=324.58 ps=378.58 $ half of the 270 uA tail
XMT2b s2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=324 l=2 nf=12 ad=46.98 as=54.81 pd=324.58 ps=378.58 $ half of the 270 uA tail

* input pair, well held above the middle of r1
XM1a sum_p inp s1 nw1 sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=5 ad=34.8 as=34.8 pd=241.74 ps=241.74 $ quarter of a side, near weak inversion for gm
XM1b sum_p inp s1 nw1 sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=5 ad=34.8 as=34.8 pd=241.74 ps=241.74 $ quarter of a side
XM1c sum_p inp s1 nw1 sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=5 ad=34.8 as=34.8 pd=241.74 ps=241.74 $ quarter of a side
XM1d sum_p inp s1 nw1 sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=5 ad=34.8 as=34.8 pd=241.74 ps=241.74 $ quarter of a side
XM2a sum_n inn s2 nw1 sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=5 ad=34.8 as=34.8 pd=241.74 ps=241.74 $ quarter of a side
XM2b sum_n inn s2 nw1 sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=5 ad=34.8 as=34.8 pd=241.74 ps=241.74 $ quarter of a side
XM2c sum_n inn s2 nw1 sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=5 ad=34.8 as=34.8 pd=241.74 ps=241.74 $ quarter of a side
XM2d sum_n inn s2 nw1 sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=5 ad=34.8 as=34.8 pd=241.74 ps=241.74 $ quarter of a side

* r1, four units in parallel each side of its midpoint w1
XR1a s1 w1 vss sky130_fd_pr__res_high_po w=5.73 l=8 $ unit near 525 ohm, shared with r2
XR1b s1 w1 vss sky130_fd_pr__res_high_po w=5.73 l=8 $ unit
XR1c s1 w1 vss sky130_fd_pr__res_high_po w=5.73 l=8 $ unit
XR1d s1 w1 vss sky130_fd_pr__res_high_po w=5.73 l=8 $ unit
XR1e w1 s2 vss sky130_fd_pr__res_high_po w=5.73 l=8 $ unit
XR1f w1 s2 vss sky130_fd_pr__res_high_po w=5.73 l=8 $ unit
XR1g w1 s2 vss sky130_fd_pr__res_high_po w=5.73 l=8 $ unit
XR1h w1 s2 vss sky130_fd_pr__res_high_po w=5.73 l=8 $ unit

* well bias
* each well sits 0.22 V above the middle of its own degeneration resistor. The reverse bias raises
* the lvt threshold so that the input pair keeps its drain-source voltage at fs, 85 C and vcm 0.2 V
* xmw1 and xmw2 are drawn as the two fingers of one cell about a shared source, half of it each
XMW1 nw1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=1.74 pd=24.58 ps=12.29 $ 5 uA, enters the pair's sources as common mode
XRW1 nw1 w1 vss sky130_fd_pr__res_high_po w=0.35 l=48 $ 44 kohm, 0.22 V
XMW2 nw2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=1.74 pd=24.58 ps=12.29 $ same bias, so both pairs keep one slope factor
XRW2 nw2 w2 vss sky130_fd_pr__res_high_po w=0.35 l=48 $ 44 kohm

* feedback dividers, k = 1/2
* the output divider senses out at its own port, so a loop probe can break it
XRDo1 sense fbo vss sky130_fd_pr__res_high_po w=5.73 l=42.30 $ 2.45 kohm, wide for matching, 0.7% long, centres the chain's gain error with the wells' currents in the pairs
XRDo2 fbo vss vss sky130_fd_pr__res_high_po w=5.73 l=42 $ 2.45 kohm
XRDr1 vref fbr vss sky130_fd_pr__res_high_po w=5.73 l=42.30 $ 2.45 kohm, as xrdo1
XRDr2 fbr vss vss sky130_fd_pr__res_high_po w=5.73 l=42 $ 2.45 kohm

* ch2, feedback gates chopped, straight while ph1 is high
XCH2a fbo ph1 fbo_gate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ about 100 ohm at 0.525 V and ss_hot, small against the taps' 1.23 kohm
XCH2a_da fbo ph1_b fbo vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half of xch2a, on fbo
XCH2a_db fbo_gate ph1_b fbo_gate vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half of xch2a, on fbo_gate
XCH2b fbr ph1 fbr_gate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ as xch2a
XCH2b_da fbr ph1_b fbr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half of xch2b, on fbr
XCH2b_db fbr_gate ph1_b fbr_gate vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half of xch2b, on fbr_gate
XCH2c fbo ph2 fbr_gate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ as xch2a
XCH2c_da fbo ph2_b fbo vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half of xch2c, on fbo
XCH2c_db fbr_gate ph2_b fbr_gate vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half of xch2c, on fbr_gate
XCH2d fbr ph2 fbo_gate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ as xch2a
XCH2d_da fbr ph2_b fbr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half of xch2d, on fbr
XCH2d_db fbo_gate ph2_b fbo_gate vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half of xch2d, on fbo_gate

* feedback pair tails
XMT3 s3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=324 l=2 nf=12 ad=46.98 as=54.81 pd=324.58 ps=378.58 $ 135 uA, half the input tail
XMT4 s4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=324 l=2 nf=12 ad=46.98 as=54.81 pd=324.58 ps=378.58 $ 135 uA, half the input tail

* feedback pair, half-size replica, drains crossed, well held as the input pair's
XM3a sum_n fbo_gate s3 nw2 sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=5 ad=34.8 as=34.8 pd=241.74 ps=241.74 $ same device as the input pair
XM3b sum_n fbo_gate s3 nw2 sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=5 ad=34.8 as=34.8 pd=241.74 ps=241.74 $ same device as the input pair
XM4a sum_p fbr_gate s4 nw2 sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=5 ad=34.8 as=34.8 pd=241.74 ps=241.74 $ same device as the input pair
XM4b sum_p fbr_gate s4 nw2 sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=5 ad=34.8 as=34.8 pd=241.74 ps=241.74 $ same device as the input pair

* r2, two units in parallel each side of its midpoint w2
XR2a s3 w2 vss sky130_fd_pr__res_high_po w=5.73 l=8 $ same unit as r1
XR2b s3 w2 vss sky130_fd_pr__res_high_po w=5.73 l=8 $ same unit as r1
XR2c w2 s4 vss sky130_fd_pr__res_high_po w=5.73 l=8 $ same unit as r1
XR2d w2 s4 vss sky130_fd_pr__res_high_po w=5.73 l=8 $ same unit as r1

* summing node sinks
* current into sum_n moves out up, into sum_p down
XMSpa sum_p vbn rsp vss sky130_fd_pr__nfet_01v8 w=500 l=1.5 nf=8 ad=72.5 as=90.62 pd=502.32 ps=627.9 $ half of 450 uA
XMSpb sum_p vbn rsp vss sky130_fd_pr__nfet_01v8 w=500 l=1.5 nf=8 ad=72.5 as=90.62 pd=502.32 ps=627.9 $ half of 450 uA
XMSna sum_n vbn rsn vss sky130_fd_pr__nfet_01v8 w=500 l=1.5 nf=8 ad=72.5 as=90.62 pd=502.32 ps=627.9 $ half of 450 uA
XMSnb sum_n vbn rsn vss sky130_fd_pr__nfet_01v8 w=500 l=1.5 nf=8 ad=72.5 as=90.62 pd=502.32 ps=627.9 $ half of 450 uA
XRSpa rsp vss vss sky130_fd_pr__res_high_po w=5.73 l=8.9 $ two units make 289 ohm, 0.13 V drop sets the sink noise
XRSpb rsp vss vss sky130_fd_pr__res_high_po w=5.73 l=8.9 $ unit
XRSna rsn vss vss sky130_fd_pr__res_high_po w=5.73 l=8.9 $ two units make 289 ohm
XRSnb rsn vss vss sky130_fd_pr__res_high_po w=5.73 l=8.9 $ unit

* ch3, summing nodes to the cascodes, chopped with ch1 and ch2. Each switch is on while the other
* phase is low, so both pairs overlap in the gap and the fold current never stops; straight while ph2 is low
XCH3a sum_p ph2_b cas_p vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ under 80 ohm at ss_hot, a tenth of the cascodes' 1/gm, in 3 um fingers to fit the room
XCH3a_da sum_p ph2 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ half of xch3a, on sum_p
XCH3a_db cas_p ph2 cas_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ half of xch3a, on cas_p
XCH3b sum_n ph2_b cas_n vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ as xch3a
XCH3b_da sum_n ph2 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ half of xch3b, on sum_n
XCH3b_db cas_n ph2 cas_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ half of xch3b, on cas_n
XCH3c sum_p ph1_b cas_n vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ as xch3a
XCH3c_da sum_p ph1 sum_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ half of xch3c, on sum_p
XCH3c_db cas_n ph1 cas_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ half of xch3c, on cas_n
XCH3d sum_n ph1_b cas_p vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ as xch3a
XCH3d_da sum_n ph1 sum_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ half of xch3d, on sum_n
XCH3d_db cas_p ph1 cas_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ half of xch3d, on cas_p

* folded cascodes and degenerated mirror load
XMCp h vcas cas_p vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ 45 uA, large for low flicker
XMCn d vcas cas_n vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ 45 uA, large for low flicker
XMLd d d yd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ 45 uA at low overdrive, so d keeps 0.75 V at ss_cold
XMLh h d yh vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ matches xmld
XRLd vdd yd vss sky130_fd_pr__res_high_po w=1.41 l=8.3 $ 2.2 kohm, 0.1 V drop takes the mirror flicker down
XRLh vdd yh vss sky130_fd_pr__res_high_po w=1.41 l=8.3 $ 2.2 kohm

* output stage
XM6 out h vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=1 nf=6 ad=20.88 as=27.84 pd=145.74 ps=194.32 $ 300 uA, the divider takes 180 of it
XM7 out vbn r7 vss sky130_fd_pr__nfet_01v8 w=250 l=1.5 nf=4 ad=36.25 as=54.38 pd=251.16 ps=376.74 $ 112 uA at the sink density
XR7 r7 vss vss sky130_fd_pr__res_high_po w=5.73 l=19.2 $ 1.16 kohm, scaled sink resistor
XRZ h cz vss sky130_fd_pr__res_high_po w=1.41 l=5 $ zero nulling near 1.4 kohm
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, loop crossover near 18 MHz
.ends pelreadout_preamp
