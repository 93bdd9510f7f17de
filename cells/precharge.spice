* Bitline precharge and equaliser
.subckt precharge bl blb pre_n vdd

* 1 um pull-ups bring a full-swing 25 fF pair within 10 mV in 0.49 ns at ss, 1.62 V, -40 C
Xpbl  bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
Xpblb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58

* equaliser shares the drains of the pull-ups, 0.84 um is enough to close the last tens of mV
Xpeq  bl  pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
.ends precharge
