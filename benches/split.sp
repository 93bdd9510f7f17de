* Nunvex bitline split and read through one bit pair

.include ../cells/column.spice
.include ../build/kitcells.spice

* supplies
Vdd   vdd   0 {vdd}
Vbench bench 0 {vdd}

* cycle timing at the slow corner, edges at the driver inputs
.param tcyc=10n
.param tedge=100p
.param trel=0.5n
.param twl_on=2.45n
.param twl_off=3.7n
.param tsplit=0.85n
.param tpre=5.5n
.param tsae_fix=0
.csparam split_time={tsplit}

* bench drivers: each source sets the inverter input, so it has the opposite sense of its pin
.param ton={tedge/2}
Vpre a_pre 0 PWL(0 {vdd}
+ {trel-ton} {vdd} {trel+ton} 0 {tpre-ton} 0 {tpre+ton} {vdd}
+ {tcyc+trel-ton} {vdd} {tcyc+trel+ton} 0 {tcyc+tpre-ton} 0 {tcyc+tpre+ton} {vdd}
+ {2*tcyc+trel-ton} {vdd} {2*tcyc+trel+ton} 0 {2*tcyc+tpre-ton} 0 {2*tcyc+tpre+ton} {vdd})
Vwl a_wl 0 PWL(0 {vdd}
+ {twl_on-ton} {vdd} {twl_on+ton} 0 {twl_off-ton} 0 {twl_off+ton} {vdd}
+ {tcyc+twl_on-ton} {vdd} {tcyc+twl_on+ton} 0 {tcyc+twl_off-ton} 0 {tcyc+twl_off+ton} {vdd}
+ {2*tcyc+twl_on-ton} {vdd} {2*tcyc+twl_on+ton} 0 {2*tcyc+twl_off-ton} 0 {2*tcyc+twl_off+ton} {vdd})
.param tsae={twl_on+tsplit+tsae_fix}
Vsae a_sae 0 PWL(0 {vdd}
+ {tsae-ton} {vdd} {tsae+ton} 0 {tpre-ton} 0 {tpre+ton} {vdd}
+ {tcyc+tsae-ton} {vdd} {tcyc+tsae+ton} 0 {tcyc+tpre-ton} 0 {tcyc+tpre+ton} {vdd}
+ {2*tcyc+tsae-ton} {vdd} {2*tcyc+tsae+ton} 0 {2*tcyc+tpre-ton} 0 {2*tcyc+tpre+ton} {vdd})

* column 0 is read in the first and third cycles, column 1 in the second
Vsel0 a_sel0 0 PWL(0 {vdd}
+ {trel-ton} {vdd} {trel+ton} 0 {tcyc+trel-ton} 0 {tcyc+trel+ton} {vdd}
+ {2*tcyc+trel-ton} {vdd} {2*tcyc+trel+ton} 0)
Vsel1 a_sel1 0 PWL(0 {vdd}
+ {tcyc+trel-ton} {vdd} {tcyc+trel+ton} 0 {2*tcyc+trel-ton} 0 {2*tcyc+trel+ton} {vdd})

Xdpre a_pre   0 0 bench bench pre_n  sky130_fd_sc_hd__inv_4
Xdwl  a_wl    0 0 bench bench wl0    sky130_fd_sc_hd__inv_4
Xdsae a_sae   0 0 bench bench sae    sky130_fd_sc_hd__inv_4
Xds0  a_sel0  0 0 bench bench sel0   sky130_fd_sc_hd__inv_2
Xds0n sel0    0 0 bench bench sel0_n sky130_fd_sc_hd__inv_2
Xds1  a_sel1  0 0 bench bench sel1   sky130_fd_sc_hd__inv_2
Xds1n sel1    0 0 bench bench sel1_n sky130_fd_sc_hd__inv_2

* idle rows, write drivers and the load flip-flop clock are held low
Xdoff bench   0 0 bench bench off    sky130_fd_sc_hd__inv_4

* the 14 other columns of the row, 28 access gates at about 0.8 fF and 1.43 fF of extracted word line each
Cwl wl0 0 42f

* bit pair
Xc0 bl0 blb0 wl0 off off off off off off off off off off off off off off off
+ pre_n sel0 sel0_n off off off dl dlb vdd 0 column
Xc1 bl1 blb1 wl0 off off off off off off off off off off off off off off off
+ pre_n sel1 sel1_n off off off dl dlb vdd 0 column

* data lines, one column pitch and 10 um of metal to the sense amplifier
Cdl  dl  0 2.2f
Cdlb dlb 0 2.2f

Xsa  dl dlb sae out out_n vdd 0 sense_amp
Xol  out out_n sae dout vdd 0 output_latch

* dout load
Xff off dout 0 0 bench bench q_ff sky130_fd_sc_hd__dfxtp_1
Cdout dout 0 10f

* row 0 holds 0 in column 0 and 1 in column 1, every other cell the opposite
.ic v(xc0.xr0.q)=0 v(xc0.xr0.qb)={vdd} v(xc1.xr0.q)={vdd} v(xc1.xr0.qb)=0
.ic v(xc0.xr1.q)={vdd}  v(xc0.xr1.qb)=0  v(xc1.xr1.q)=0  v(xc1.xr1.qb)={vdd}
.ic v(xc0.xr2.q)={vdd}  v(xc0.xr2.qb)=0  v(xc1.xr2.q)=0  v(xc1.xr2.qb)={vdd}
.ic v(xc0.xr3.q)={vdd}  v(xc0.xr3.qb)=0  v(xc1.xr3.q)=0  v(xc1.xr3.qb)={vdd}
.ic v(xc0.xr4.q)={vdd}  v(xc0.xr4.qb)=0  v(xc1.xr4.q)=0  v(xc1.xr4.qb)={vdd}
.ic v(xc0.xr5.q)={vdd}  v(xc0.xr5.qb)=0  v(xc1.xr5.q)=0  v(xc1.xr5.qb)={vdd}
.ic v(xc0.xr6.q)={vdd}  v(xc0.xr6.qb)=0  v(xc1.xr6.q)=0  v(xc1.xr6.qb)={vdd}
.ic v(xc0.xr7.q)={vdd}  v(xc0.xr7.qb)=0  v(xc1.xr7.q)=0  v(xc1.xr7.qb)={vdd}
.ic v(xc0.xr8.q)={vdd}  v(xc0.xr8.qb)=0  v(xc1.xr8.q)=0  v(xc1.xr8.qb)={vdd}
.ic v(xc0.xr9.q)={vdd}  v(xc0.xr9.qb)=0  v(xc1.xr9.q)=0  v(xc1.xr9.qb)={vdd}
.ic v(xc0.xr10.q)={vdd} v(xc0.xr10.qb)=0 v(xc1.xr10.q)=0 v(xc1.xr10.qb)={vdd}
.ic v(xc0.xr11.q)={vdd} v(xc0.xr11.qb)=0 v(xc1.xr11.q)=0 v(xc1.xr11.qb)={vdd}
.ic v(xc0.xr12.q)={vdd} v(xc0.xr12.qb)=0 v(xc1.xr12.q)=0 v(xc1.xr12.qb)={vdd}
.ic v(xc0.xr13.q)={vdd} v(xc0.xr13.qb)=0 v(xc1.xr13.q)=0 v(xc1.xr13.qb)={vdd}
.ic v(xc0.xr14.q)={vdd} v(xc0.xr14.qb)=0 v(xc1.xr14.q)=0 v(xc1.xr14.qb)={vdd}
.ic v(xc0.xr15.q)={vdd} v(xc0.xr15.qb)=0 v(xc1.xr15.q)=0 v(xc1.xr15.qb)={vdd}

* dout starts at 1 so that the first read must also move the latch
.ic v(xol.q)={vdd} v(xol.qb)=0

.control
set num_threads=1
save vdd wl0 sae dl dlb dout

* place sense enable 0.85 ns after the word line, through the drivers as they are at this corner
tran 5p 4.5n
let half = 0.5*v(vdd)[0]
meas tran twl_first when v(wl0)=$&half rise=1
meas tran tsae_first when v(sae)=$&half rise=1
let fix = twl_first + split_time - tsae_first
alterparam tsae_fix = $&fix
reset

tran 5p 30n
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* read 0 from column 0
meas tran twl1 when v(wl0)=$&half rise=1
meas tran tsae1 when v(sae)=$&half rise=1
meas tran vdl1 find v(dl) at=$&tsae1
meas tran vdlb1 find v(dlb) at=$&tsae1
meas tran dout1 find v(dout) at=9.5n

* read 1 from column 1
meas tran twl2 when v(wl0)=$&half rise=2
meas tran tsae2 when v(sae)=$&half rise=2
meas tran vdl2 find v(dl) at=$&tsae2
meas tran vdlb2 find v(dlb) at=$&tsae2
meas tran dout2 find v(dout) at=19.5n

* read 0 from column 0 again
meas tran twl3 when v(wl0)=$&half rise=3
meas tran tsae3 when v(sae)=$&half rise=3
meas tran vdl3 find v(dl) at=$&tsae3
meas tran vdlb3 find v(dlb) at=$&tsae3
meas tran dout3 find v(dout) at=29.5n

* the split is signed, so a read of the wrong side prints a negative figure
let split1 = 1000*(vdlb1 - vdl1)
let split2 = 1000*(vdl2 - vdlb2)
let split3 = 1000*(vdlb3 - vdl3)
let delay1 = 1e9*(tsae1 - twl1)
let delay2 = 1e9*(tsae2 - twl2)
let delay3 = 1e9*(tsae3 - twl3)
echo "sense_delay_ns = $&delay1"
echo "sense_delay_ns = $&delay2"
echo "sense_delay_ns = $&delay3"
echo "split_mv = $&split1"
echo "split_mv = $&split2"
echo "split_mv = $&split3"

let ok = 1
if dout1 > low
  let ok = 0
end
if dout2 < high
  let ok = 0
end
if dout3 > low
  let ok = 0
end
echo "read_ok = $&ok"
.endc

.end
