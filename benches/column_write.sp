* Nunvex bit column write, far cell (row 0), 0 then 1

.include ../cells/column.spice
.include ../build/kitcells.spice

* supplies
Vdd    vdd   0 {vdd}
Vbench bench 0 {vdd}

* cycle timing as the sequencer places it, edges at the driver inputs
.param tcyc=10n
.param tedge=100p
.param tstart=1n
.param trel=0.5n
.param tdata=0.3n
.param ton=1.25n
.param toff=3.75n
.param tpre=5n
.param half={tedge/2}

* bench drivers: each source sets the inverter input, so it has the opposite sense of its pin
Vpre a_pre 0 PWL(0 {vdd}
+ {tstart+trel-half} {vdd} {tstart+trel+half} 0 {tstart+tpre-half} 0 {tstart+tpre+half} {vdd}
+ {tstart+tcyc+trel-half} {vdd} {tstart+tcyc+trel+half} 0 {tstart+tcyc+tpre-half} 0 {tstart+tcyc+tpre+half} {vdd})
Vwl a_wl 0 PWL(0 {vdd}
+ {tstart+ton-half} {vdd} {tstart+ton+half} 0 {tstart+toff-half} 0 {tstart+toff+half} {vdd}
+ {tstart+tcyc+ton-half} {vdd} {tstart+tcyc+ton+half} 0 {tstart+tcyc+toff-half} 0 {tstart+tcyc+toff+half} {vdd})

* write 0 in the first cycle, 1 in the second
Vd a_d 0 PWL(0 {vdd} {tstart+tcyc+tdata-half} {vdd} {tstart+tcyc+tdata+half} 0)
Vdn a_dn 0 PWL(0 0 {tstart+tcyc+tdata-half} 0 {tstart+tcyc+tdata+half} {vdd})

Xdpre a_pre 0 0 bench bench pre_n sky130_fd_sc_hd__inv_4
Xdwl  a_wl  0 0 bench bench wl0   sky130_fd_sc_hd__inv_4
Xdwen a_wl  0 0 bench bench wen   sky130_fd_sc_hd__inv_4
Xdd   a_d   0 0 bench bench d     sky130_fd_sc_hd__inv_2
Xddn  a_dn  0 0 bench bench d_n   sky130_fd_sc_hd__inv_2

* idle rows low, mux half off as in every write
Xdoff bench 0 0 bench bench off sky130_fd_sc_hd__inv_4
Xdon  off   0 0 bench bench on  sky130_fd_sc_hd__inv_1

* loads of the rest of the array, from the drawn column's pitch
* wl0: 15 more columns, each 1.4 fF of extracted word line and two access gates of about 0.8 fF
Cwl wl0 0 45f
* pre_n: 15 more precharge gates (1.42 um, about 2.6 fF) with 1.5 fF of extracted line each, and 30 um of feed
Cpre pre_n 0 66f
* wen: 7 more columns of the same half, each two 1 um gates (about 3.6 fF) and 1.1 fF of extracted line,
* and the 106.8 um line along the array with its feed that cells/array.spice estimates
Cwen wen 0 49f
* d, d_n: the pair partner's 1 um gate and 0.4 fF of extracted line, and 29.6 um of wire
Cd  d   0 6.7f
Cdn d_n 0 6.7f
* data lines: the pair partner's 1.5 fF inside its column, and 14.8 um to the sense amplifier
Cdl  dl  0 3.7f
Cdlb dlb 0 3.7f

Xcol bl blb wl0 off off off off off off off off off off off off off off off
+ pre_n off on wen d d_n dl dlb vdd 0 column

* row 0 holds 1, every other row 0
.ic v(xcol.xr0.q)={vdd} v(xcol.xr0.qb)=0
.ic v(xcol.xr1.q)=0  v(xcol.xr1.qb)={vdd}  v(xcol.xr2.q)=0  v(xcol.xr2.qb)={vdd}
.ic v(xcol.xr3.q)=0  v(xcol.xr3.qb)={vdd}  v(xcol.xr4.q)=0  v(xcol.xr4.qb)={vdd}
.ic v(xcol.xr5.q)=0  v(xcol.xr5.qb)={vdd}  v(xcol.xr6.q)=0  v(xcol.xr6.qb)={vdd}
.ic v(xcol.xr7.q)=0  v(xcol.xr7.qb)={vdd}  v(xcol.xr8.q)=0  v(xcol.xr8.qb)={vdd}
.ic v(xcol.xr9.q)=0  v(xcol.xr9.qb)={vdd}  v(xcol.xr10.q)=0 v(xcol.xr10.qb)={vdd}
.ic v(xcol.xr11.q)=0 v(xcol.xr11.qb)={vdd} v(xcol.xr12.q)=0 v(xcol.xr12.qb)={vdd}
.ic v(xcol.xr13.q)=0 v(xcol.xr13.qb)={vdd} v(xcol.xr14.q)=0 v(xcol.xr14.qb)={vdd}
.ic v(xcol.xr15.q)=0 v(xcol.xr15.qb)={vdd}

.control
set num_threads=1
save vdd wl0 bl blb xcol.xr0.q xcol.xr0.qb
tran 5p 17n
let threshold = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* a failed measure keeps the value set before it, so each result starts negative
let wl1 = -1
let flip1 = -1
let wl2 = -1
let flip2 = -1
meas tran wl1 when v(wl0)=$&threshold rise=1
meas tran flip1 when v(xcol.xr0.q)=v(xcol.xr0.qb) cross=1 td=$&wl1
meas tran wl2 when v(wl0)=$&threshold rise=2
meas tran flip2 when v(xcol.xr0.q)=v(xcol.xr0.qb) cross=1 td=$&wl2
meas tran q1 find v(xcol.xr0.q) at=9n
meas tran q2 find v(xcol.xr0.q) at=16.9n

if wl1 > 0
  if flip1 > wl1
    let write0 = 1e9*(flip1 - wl1)
    echo "write_ns = $&write0"
  end
end
if wl2 > 0
  if flip2 > wl2
    let write1 = 1e9*(flip2 - wl2)
    echo "write_ns = $&write1"
  end
end

* the cell must also hold what was written
let ok = 1
if q1 > low
  let ok = 0
end
if q2 < high
  let ok = 0
end
echo "stored_ok = $&ok"
.endc

.end
