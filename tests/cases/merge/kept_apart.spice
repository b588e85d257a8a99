* pair, extracted by Magic
.subckt pair out_p out_n in_p in_n tail vdd vss
X0 out_p in_p tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1.5
X1 out_p in_p tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X2 out_n in_n tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1.5
X3 out_n in_p tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1.5
X4 out_n in_n tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1.5 mult=2
X5 out_n in_n tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1.5 sa=0.5 sb=0.5
X6 tail vss vss sky130_fd_pr__res_high_po_5p73 l=8.9
X7 tail vss vss sky130_fd_pr__res_high_po_5p73 l=8.9
X8 tail vdd out_p vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=16
X9 tail vdd out_p vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=16
X10 out_n vss tail vss sky130_fd_pr__nfet_20v0 w=10 l=2
X11 out_n vss tail vss sky130_fd_pr__nfet_20v0 w=10 l=2
.ends pair
