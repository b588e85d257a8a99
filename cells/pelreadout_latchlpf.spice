.subckt pelreadout_latchlpf vdd vss inp inn lp lp_b outp outn

* low-pass on each side, the resistor always between the source and its capacitor
XRp inp fp vss sky130_fd_pr__res_high_po w=0.35 l=76 $ 70 kohm, with 5 pF a corner near 450 kHz that settles in the 2 us before a decision
XCp fp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, takes the latch's kickback about thirty times down
XRn inn fn vss sky130_fd_pr__res_high_po w=0.35 l=76 $ as xrp, so both inputs see the same filter and kickback
XCn fn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xcp

* direct path while lp is low
XTpn inp lp_b outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm into the latch's gates is fast enough at 1 MHz
XTpp inp lp outp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the top of the 0.6 to 1.2 V range
XTnn inn lp_b outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xtpn
XTnp inn lp outn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtpp

* filtered path while lp is high
XFpn fp lp outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xtpn
XFpp fp lp_b outp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtpp
XFnn fn lp outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xtpn
XFnp fn lp_b outn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtpp

Cw_inp inp vss 15f $ wire load estimate
Cw_inn inn vss 15f $ wire load estimate
Cw_fp fp vss 10f $ wire load estimate
Cw_fn fn vss 10f $ wire load estimate
Cw_outp outp vss 10f $ wire load estimate, to the latch's gate
Cw_outn outn vss 10f $ wire load estimate, to the latch's gate
.ends pelreadout_latchlpf
