* Write driver pair
.subckt write_driver bl blb wen d d_n vss

* a 1 um stack pulls its bitline below 10% of vdd 0.31 ns after wen at ss, 1.62 V, -40 C, against
* the 0.3 ns budget, and the far cell still writes in 0.36 ns (column_write bench, extracted)
* wen sits next to the bitline because it arrives last, after the data
Xwbl  bl   wen mid  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xdbl  mid  d_n vss  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
Xwblb blb  wen midb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xdblb midb d   vss  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends write_driver
