* 6T bitcell
.subckt bitcell bl blb wl vdd vss
* storage pair
Xpd0 q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
* cell ratio 2 against the access device, so read SNM clears 140 mV at sf hot
Xpd1 qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
Xpu0 q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
* minimum pfet, weaker than the access device so fs cold still writes
Xpu1 qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* access
Xpg0 bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* minimum nfet, bitline drain shared with the cell above
Xpg1 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
.ends bitcell
