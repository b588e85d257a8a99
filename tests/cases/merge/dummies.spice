* units, extracted by Magic
.subckt units vdd ib c0
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=30.624 ps=298.2 w=0.5 l=16
X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=16
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=16
X3 vdd ib c0 vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=16
.ends units
