* sink, extracted by Magic
.subckt sink out g tail vss
X0 out g tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1.5
X1 tail g out vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=0.5 ps=3 w=10 l
Cw0 out vss 2.1e-15
.ends sink
