* sink, extracted by Magic
.subckt sink out g tail vss
X0 out g tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1.5
X1 tail g out vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=0.5 ps=3 w=10 l=1.5
X2 tail vss vss sky130_fd_pr__res_high_po_5p73 l=8.9
Cw0 out vss 2.1e-15
Cw1 g tail 3.3e-16
.ends sink
