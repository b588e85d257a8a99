.subckt pelreadout_chopclk vdd vss ib en run c3 c2 c1 c0 ph1 ph1_b ph2 ph2_b cclk

* enable inverter
XNEN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum logic
XPEN en_b en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, standard pfets leak 20 na/um at ff_hot

* reference, cut off while en is low
XMSW pg en ib vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 30 mv at 10 ua, so the bias block's sink stays saturated
XMD pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sixteen unit fingers of 0.5/2, 0.625 ua each
XMPU pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only holds pg at vdd

* base current and binary trim into the nfet diode
XMB nsum pg vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=2 nf=18 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ eighteen units, so one code is 1/18 of the lowest frequency's current
XMT0 t0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit finger
XNC0 c0_b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XPC0 c0_b c0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, standard pfets leak 20 na/um at ff_hot
XMS0 nsum c0_b t0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pfet on the drain side, because an nfet would not pass the 0.8 v of nsum at ss_cold
XMT1 t1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 unit fingers
XNC1 c1_b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XPC1 c1_b c1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, standard pfets leak 20 na/um at ff_hot
XMS1 nsum c1_b t1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pfet on the drain side, because an nfet would not pass the 0.8 v of nsum at ss_cold
XMT2 t2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 unit fingers
XNC2 c2_b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XPC2 c2_b c2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, standard pfets leak 20 na/um at ff_hot
XMS2 nsum c2_b t2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pfet on the drain side, because an nfet would not pass the 0.8 v of nsum at ss_cold
XMT3 t3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 unit fingers
XNC3 c3_b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XPC3 c3_b c3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, standard pfets leak 20 na/um at ff_hot
XMS3 nsum c3_b t3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pfet on the drain side, because an nfet would not pass the 0.8 v of nsum at ss_cold
XMND nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 11 to 21 ua, twice the starve devices
XMPD nsum en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only holds nsum at vss

* pfet starve bias
XMNR pgr nsum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmnd
XMPR pgr pgr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same size as the pfet starve devices
XMPRU pgr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only holds pgr at vdd

* current-starved ring
* the loads are gate capacitance, not mim, so that they follow the thresholds that set each stage's delay.
* with mim loads ss_cold ran 1.35 times slower than ff_cold at every code.
XRPS1 ra1 pgr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the summed current
XRP1 r1 r5 ra1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong beside the starve current, so the edge is set by the starve device
XRN1 r1 r5 rb1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ strong beside the starve current
XRNS1 rb1 nsum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmnd
XCN1 vss r1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ load for 22 to 26 mhz near mid-code
XCP1 vdd r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xcn, covers the upper half of the swing
XRPS2 ra2 pgr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the summed current
XRP2 r2 r1 ra2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong beside the starve current, so the edge is set by the starve device
XRN2 r2 r1 rb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ strong beside the starve current
XRNS2 rb2 nsum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmnd
XCN2 vss r2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ load for 22 to 26 mhz near mid-code
XCP2 vdd r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xcn, covers the upper half of the swing
XRPS3 ra3 pgr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the summed current
XRP3 r3 r2 ra3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong beside the starve current, so the edge is set by the starve device
XRN3 r3 r2 rb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ strong beside the starve current
XRNS3 rb3 nsum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmnd
XCN3 vss r3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ load for 22 to 26 mhz near mid-code
XCP3 vdd r3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xcn, covers the upper half of the swing
XRPS4 ra4 pgr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the summed current
XRP4 r4 r3 ra4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong beside the starve current, so the edge is set by the starve device
XRN4 r4 r3 rb4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ strong beside the starve current
XRNS4 rb4 nsum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmnd
XCN4 vss r4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ load for 22 to 26 mhz near mid-code
XCP4 vdd r4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xcn, covers the upper half of the swing
XRPS5 ra5 pgr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the summed current
XRP5 r5 r4 ra5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong beside the starve current, so the edge is set by the starve device
XRN5 r5 r4 rb5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ strong beside the starve current
XRNS5 rb5 nsum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmnd
XCN5 vss r5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ load for 22 to 26 mhz near mid-code
XCP5 vdd r5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xcn, covers the upper half of the swing
XMRST r5 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the ring with cclk low

* ring output squared
XNK1 k1 r5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the ring
XPK1 k1 r5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, standard pfets leak 20 na/um at ff_hot
XNK2 clk k1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ clocks the divider
XPK2 clk k1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ hvt, standard pfets leak 20 na/um at ff_hot
XNK3 cclk k1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives one buffer input in the core
XPK3 cclk k1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ hvt, standard pfets leak 20 na/um at ff_hot

* divide by two, a static master-slave flip-flop whose input is its own inverted output. The keepers
* are weak, so each latch's input always wins. q is held low (straight) while run is low
XNCN clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ the flip-flop's own clock pair, so its gates load the ring's squarer only once
XPCN clk_n clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, standard pfets leak 20 na/um at ff_hot
XNCP clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ the flip-flop's own clock pair
XPCP clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, standard pfets leak 20 na/um at ff_hot
XNRB run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum logic
XPRB run_b run vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, standard pfets leak 20 na/um at ff_hot
XNT1 s_d clk_n m vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ master input from the slave keeper, open while clk is low
XPT1 s_d clk_p m vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input, open while clk is low
XNMI m_b m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum logic
XPMI m_b m vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, standard pfets leak 20 na/um at ff_hot
XNMF m_f m_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak master keeper, long, so the input always wins
XPMF m_f m_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak master keeper, long, so the input always wins
XNT2 m_f clk_p m vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ master keeper, closed while clk is high
XPT2 m_f clk_n m vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master keeper, closed while clk is high
XNT3 m_b clk_p s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ slave input, open while clk is high
XPT3 m_b clk_n s vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input, open while clk is high
XNQA q s vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nor of s and run_b
XNQB q run_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nor of s and run_b
XPQA q_mid s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor of s and run_b
XPQB q run_b q_mid vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor of s and run_b
XNQI s_f q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ the slave's state into the delay to the master input
XPQI s_f q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the slave's state into the delay to the master input
XNSD1 s_e s_f vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ delay, so the master closes before the slave's new state reaches it; minimum logic, since the hvt pfet at w=0.42 l=0.5 leaks 0.39 ua at ss_hot
XPSD1 s_e s_f vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay
XNSD2 s_d s_e vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ delay
XPSD2 s_d s_e vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay
XNSK s_k q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak slave keeper, long, so the slave input always wins
XPSK s_k q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak slave keeper, long, so the slave input always wins
XNT4 s_k clk_n s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ slave keeper, closed while clk is low
XPT4 s_k clk_p s vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave keeper, closed while clk is low
XNQN q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum logic
XPQN q_b q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, standard pfets leak 20 na/um at ff_hot

* non-overlap, each phase rises only after the other has fallen through its driver and two slow inverters
XNG1A x1 q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XNG1B x1 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XPG1A g1_mid q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, standard pfets leak 20 na/um at ff_hot
XPG1B x1 fb2 g1_mid vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, standard pfets leak 20 na/um at ff_hot
XNG2A x2 q_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XNG2B x2 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XPG2A g2_mid q_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, standard pfets leak 20 na/um at ff_hot
XPG2B x2 fb1 g2_mid vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, standard pfets leak 20 na/um at ff_hot
XND1A d1 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
XPD1A d1 ph1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
XND1B fb1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
XPD1B fb1 d1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
XND2A d2 ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
XPD2A d2 ph2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
XND2B fb2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
XPD2B fb2 d2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap

* phase drivers, the complements one inverter later
XNA1 a1 x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the driver
XPA1 a1 x1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a quarter of the driver
XNB1 ph1 a1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.7 to 1.2 ns edges into 0.5 pf
XPB1 ph1 a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.7 to 1.2 ns edges into 0.5 pf
XNE1 e1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the driver
XPE1 e1 a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a quarter of the driver
XNF1 ph1_b e1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.7 to 1.2 ns edges into 0.5 pf
XPF1 ph1_b e1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.7 to 1.2 ns edges into 0.5 pf
XNA2 a2 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the driver
XPA2 a2 x2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a quarter of the driver
XNB2 ph2 a2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.7 to 1.2 ns edges into 0.5 pf
XPB2 ph2 a2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.7 to 1.2 ns edges into 0.5 pf
XNE2 e2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the driver
XPE2 e2 a2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a quarter of the driver
XNF2 ph2_b e2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.7 to 1.2 ns edges into 0.5 pf
XPF2 ph2_b e2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.7 to 1.2 ns edges into 0.5 pf

Cw_pg pg vss 10f $ wire load estimate
Cw_nsum nsum vss 8f $ wire load estimate
Cw_pgr pgr vss 8f $ wire load estimate
Cw_en_b en_b vss 3f $ wire load estimate
Cw_t0 t0 vss 1f $ wire load estimate
Cw_t1 t1 vss 1f $ wire load estimate
Cw_t2 t2 vss 1f $ wire load estimate
Cw_t3 t3 vss 1f $ wire load estimate
Cw_c0_b c0_b vss 1f $ wire load estimate
Cw_c1_b c1_b vss 1f $ wire load estimate
Cw_c2_b c2_b vss 1f $ wire load estimate
Cw_c3_b c3_b vss 1f $ wire load estimate
Cw_r1 r1 vss 2f $ wire load estimate
Cw_r2 r2 vss 2f $ wire load estimate
Cw_r3 r3 vss 2f $ wire load estimate
Cw_r4 r4 vss 2f $ wire load estimate
Cw_r5 r5 vss 2f $ wire load estimate
Cw_ra1 ra1 vss 1f $ wire load estimate
Cw_ra2 ra2 vss 1f $ wire load estimate
Cw_ra3 ra3 vss 1f $ wire load estimate
Cw_ra4 ra4 vss 1f $ wire load estimate
Cw_ra5 ra5 vss 1f $ wire load estimate
Cw_rb1 rb1 vss 1f $ wire load estimate
Cw_rb2 rb2 vss 1f $ wire load estimate
Cw_rb3 rb3 vss 1f $ wire load estimate
Cw_rb4 rb4 vss 1f $ wire load estimate
Cw_rb5 rb5 vss 1f $ wire load estimate
Cw_k1 k1 vss 2f $ wire load estimate
Cw_clk clk vss 3f $ wire load estimate
Cw_q q vss 2f $ wire load estimate
Cw_m m vss 1f $ wire load estimate
Cw_m_b m_b vss 1f $ wire load estimate
Cw_s s vss 1f $ wire load estimate
Cw_s_k s_k vss 0.5f $ wire load estimate
Cw_clk_n clk_n vss 2f $ wire load estimate
Cw_clk_p clk_p vss 2f $ wire load estimate
Cw_s_e s_e vss 0.5f $ wire load estimate
Cw_s_d s_d vss 0.5f $ wire load estimate
Cw_run_b run_b vss 1f $ wire load estimate
Cw_q_b q_b vss 2f $ wire load estimate
Cw_g1_mid g1_mid vss 0.5f $ wire load estimate
Cw_g2_mid g2_mid vss 0.5f $ wire load estimate
Cw_x1 x1 vss 1f $ wire load estimate
Cw_x2 x2 vss 1f $ wire load estimate
Cw_d1 d1 vss 1f $ wire load estimate
Cw_d2 d2 vss 1f $ wire load estimate
Cw_fb1 fb1 vss 2f $ wire load estimate
Cw_fb2 fb2 vss 2f $ wire load estimate
Cw_a1 a1 vss 3f $ wire load estimate
Cw_a2 a2 vss 3f $ wire load estimate
Cw_e1 e1 vss 2f $ wire load estimate
Cw_e2 e2 vss 2f $ wire load estimate
Cw_ph1 ph1 vss 10f $ wire load estimate
Cw_ph1_b ph1_b vss 10f $ wire load estimate
Cw_ph2 ph2 vss 10f $ wire load estimate
Cw_ph2_b ph2_b vss 10f $ wire load estimate
Cw_cclk cclk vss 5f $ wire load estimate
.ends pelreadout_chopclk
