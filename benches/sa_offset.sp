* Nunvex sense amplifier input-referred offset by bisection on the data-line difference

.include ../cells/column_mux.spice
.include ../cells/output_latch.spice

* supplies
Vdd    vdd   0 {vdd}
Vbench bench 0 {vdd}

* The data lines sit at vcm + dv/2 and vcm - dv/2, with dv = v(dl) - v(dlb). vcm is
* 100 mV below the precharge level, the middle of a split that clears the offset budget.
* offset_mv is signed: the dv at which the read turns from 0 to 1.
.param dv=0
.param vcm={vdd - 0.1}
.param tsae=1n
.param tedge=100p

* each bitline is a 25 fF line held by a 2 kOhm poly resistor from its source
Vbl  src_bl  0 {vcm + dv/2}
Vblb src_blb 0 {vcm - dv/2}
Xrbl  src_bl  bl  sky130_fd_pr__res_generic_po w=0.33 l=13.8
Xrblb src_blb blb sky130_fd_pr__res_generic_po w=0.33 l=13.8
Cbl  bl  0 25f
Cblb blb 0 25f

* selected mux half and about 12 um of data line to the sense amplifier
Vsel_s a_sel 0 0
Xdsel  a_sel 0 0 bench bench sel   sky130_fd_sc_hd__inv_2
Xdseln sel   0 0 bench bench sel_n sky130_fd_sc_hd__inv_2
Xmux bl blb dl dlb sel sel_n vdd 0 column_mux
Cdl  dl  0 1.8f
Cdlb dlb 0 1.8f

* sense enable through a kit inverter, the source sets its input so it has the opposite sense
Vsae_s a_sae 0 PWL(0 {vdd} {tsae-tedge/2} {vdd} {tsae+tedge/2} 0)
Xdsae a_sae 0 0 bench bench sae sky130_fd_sc_hd__inv_4

Xdut dl dlb sae out out_n vdd 0 sense_amp
Xol  out out_n sae dout vdd 0 output_latch
Cdout dout 0 10f

.control
set num_threads=1
save vdd sae out out_n

* A run reads 1 when out rises and 0 when out_n rises, 1.2 ns after sense enable.
* Within about 0.3 mV of the offset the latch has not fully resolved by then, so a
* bisection step takes the side whose output is higher. The bracket runs must resolve fully.
let range = 0.08
let steps = 12
let tread = 2.2e-9
let ok = 1

* the search must start from a bracket: 0 at -range, 1 at +range
let dv_try = -range
alterparam dv = $&dv_try
reset
tran 5p 2.3n
let half = 0.5*v(vdd)[0]
meas tran vout find v(out) at=$&tread
meas tran voutn find v(out_n) at=$&tread
if (voutn < half) | (vout > half)
  let ok = 0
  echo "no 0 read at dv = -$&range V"
end
let dv_try = range
alterparam dv = $&dv_try
reset
tran 5p 2.3n
let half = 0.5*v(vdd)[0]
meas tran vout find v(out) at=$&tread
meas tran voutn find v(out_n) at=$&tread
if (vout < half) | (voutn > half)
  let ok = 0
  echo "no 1 read at dv = $&range V"
end
set ok = "$&ok"
set lo = "-$&range"
set hi = "$&range"
set steps = "$&steps"
destroy all

* bisection, the latch's own mismatch draw is kept across reset
repeat $steps
  let mid = ($lo + $hi)/2
  alterparam dv = $&mid
  reset
  tran 5p 2.3n
  meas tran vout find v(out) at=2.2n
  meas tran voutn find v(out_n) at=2.2n
  if vout > voutn
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end

let offset = 500*($lo + $hi)
let width = 1000*($hi - $lo)
if $ok = 1
  echo "offset_mv = $&offset"
  echo "offset_bracket_mv = $&width"
end

* decision time with 100 mV on the data lines, both polarities
let dv_try = 0.1
alterparam dv = $&dv_try
reset
tran 5p 2.3n
let half = 0.5*v(vdd)[0]
meas tran tsae when v(sae)=$&half rise=1
meas tran tout when v(out)=$&half rise=1
let decision = 1e9*(tout - tsae)
echo "decision_ns = $&decision"
let dv_try = -0.1
alterparam dv = $&dv_try
reset
tran 5p 2.3n
let half = 0.5*v(vdd)[0]
meas tran tsae when v(sae)=$&half rise=1
meas tran tout when v(out_n)=$&half rise=1
let decision = 1e9*(tout - tsae)
echo "decision_ns = $&decision"
.endc

.end
