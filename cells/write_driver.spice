* Write driver pair
.subckt write_driver bl blb wen d d_n vss
* wen sits next to the bitline because it arrives last
Xwbl  bl  wen  nbl  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
Xdbl  nbl d_n  vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xwblb blb wen  nblb vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
Xdblb nblb d   vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
.ends write_driver
