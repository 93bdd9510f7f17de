* Column mux half
.subckt column_mux bl blb dl dlb sel sel_n vdd vss
* nfet passes the low side of the split, pfet keeps the gate from clipping near vdd
Xnbl  bl  sel   dl  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xpbl  bl  sel_n dl  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xnblb blb sel   dlb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xpblb blb sel_n dlb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
.ends column_mux
