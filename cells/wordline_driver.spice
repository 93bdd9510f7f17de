* word-line driver, NOR of two predecode lines and an inverter pair
.subckt wordline_driver pa_n pb_n wl vdd vss
* nor2
Xpa mid  pa_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
* series pfets at 2 um match the 0.5 um nfets of the pull-down
Xpb sel  pb_n mid vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
Xna sel  pa_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb sel  pb_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* inverter pair
Xpi wl_n sel  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* fanout of about 3 into the output stage
Xni wl_n sel  vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xpo wl   wl_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 um pull-up gives a 10-90% rise near 100 ps into 30 fF of word line at tt
Xno wl   wl_n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wordline_driver
