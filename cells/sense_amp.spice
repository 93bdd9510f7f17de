* Latch sense amplifier with PMOS isolation
.subckt sense_amp dl dlb sae out out_n vdd vss

* isolation, on while sae is low, 1 um so the latch nodes follow the data lines during the split
Xisl  s  sae dl  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xislb sb sae dlb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch pair at 2/0.3 um sets the offset, 8.5 mV sigma in 40 mismatch samples at tt, extracted
Xnl  s  sb tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.29 pd=4.58 ps=2.29
Xnlb sb s  tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.29 pd=4.58 ps=2.29

* loads only restore the high side, 1/0.3 um keeps their share of the offset small
Xpl  s  sb vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.145 pd=2.58 ps=1.29
Xplb sb s  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.145 pd=2.58 ps=1.29

* tail at 2 um gives a decision within 0.30 ns of sae at ss, -40 C, extracted
Xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

* The outputs are NOR gates with sae_n, because s and sb follow the data lines down to about
* 0.9 V while sae is low, and a plain inverter would pass that as a decision.
* sae_n inverter at 0.84/0.42 um drives the two NOR gates
Xpen  sae_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnen  sae_n sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 1.26 um series pfets against minimum nfets, so the rise into the output latch matches the fall
Xpo1  po    sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
Xpo2  out   sb    po  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
Xno1  out   sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xno2  out   sb    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xpob1 pob   sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
Xpob2 out_n s     pob vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
Xnob1 out_n sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
Xnob2 out_n s     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends sense_amp
