* Column mux half
.subckt column_mux bl blb dl dlb sel sel_n vdd vss

* 1 um nfet passes the falling side of the split to the data line within a few mV
Xnbl  bl  sel   dl  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xnblb blb sel   dlb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29

* 1 um pfet lets the bitline precharge restore the data line to vdd after sensing
Xpbl  bl  sel_n dl  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xpblb blb sel_n dlb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
.ends column_mux
