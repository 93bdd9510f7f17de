* Bitline precharge and equaliser
.subckt precharge bl blb pre_n vdd

* 0.5 um pull-ups bring a full-swing pair within 10 mV of vdd 1.1 ns after pre_n falls
* (column_write bench, extracted, ss, 1.62 V, -40 C), well inside the 5 ns before the next access
Xpbl  bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0725 as=0.145 pd=0.79 ps=1.58
Xpblb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.0725 as=0.145 pd=0.79 ps=1.58

* equaliser shares the drains of the pull-ups, 0.42 um evens the pair to 10 mV in 0.74 ns (same run)
Xpeq  bl  pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
.ends precharge
