.subckt pelreadout_chopin vdd vss inp inn outp outn ph1 ph1_b ph2 ph2_b

* ch1, straight while ph1 is high
XCH1a inp ph1 outp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ under 40 ohm at 0.5 V and ss_cold, in series with the 700 ohm source
XCH1a_da inp ph1_b inp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half of xch1a, on inp
XCH1a_db outp ph1_b outp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half of xch1a, on outp
XCH1b inn ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ as xch1a
XCH1b_da inn ph1_b inn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half of xch1b, on inn
XCH1b_db outn ph1_b outn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half of xch1b, on outn
XCH1c inp ph2 outn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ as xch1a
XCH1c_da inp ph2_b inp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half of xch1c, on inp
XCH1c_db outn ph2_b outn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half of xch1c, on outn
XCH1d inn ph2 outp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ as xch1a
XCH1d_da inn ph2_b inn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half of xch1d, on inn
XCH1d_db outp ph2_b outp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half of xch1d, on outp

* the input pair's gates are recharged at every chopper edge through the 700 ohm source, and the
* feedback pair's through the dividers' 1.23 kohm taps. The added capacitance slows the input side
* to match, so that the chopped gain stays near the straight one.
XCIp outp vss sky130_fd_pr__cap_mim_m3_1 w=28.25 l=28.25 $ 1.59 pF, centres the channel's chopped gain error between the corners at both ends of the tuned band
XCIn outn vss sky130_fd_pr__cap_mim_m3_1 w=28.25 l=28.25 $ as xcip

Cw_inp inp vss 20f $ wire load estimate
Cw_inn inn vss 20f $ wire load estimate
Cw_outp outp vss 30f $ wire load estimate, to the preamp's input pair
Cw_outn outn vss 30f $ wire load estimate, to the preamp's input pair
Cw_ph1 ph1 vss 40f $ wire load estimate
Cw_ph1_b ph1_b vss 40f $ wire load estimate
Cw_ph2 ph2 vss 40f $ wire load estimate
Cw_ph2_b ph2_b vss 40f $ wire load estimate
.ends pelreadout_chopin
