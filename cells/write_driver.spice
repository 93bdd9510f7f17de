* Write driver pair
.subckt write_driver bl blb wen d d_n vss

* 2 um stacks pull 25 fF below 10% of vdd in 0.12 ns at ss, 1.62 V, -40 C
* wen sits next to the bitline because it arrives last, after the data
Xwbl  bl   wen mid  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
Xdbl  mid  d_n vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xwblb blb  wen midb vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
Xdblb midb d   vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
.ends write_driver
