* power deck, cut down
.include cells.spice
.control
save v(vdd) i(vdd) v(dout0)
tran 100p 221.0n
meas tran supply avg i(vdd) from=20.000n to=220.000n
let idd_ua = -supply * 1e6
print idd_ua
meas tran vsupply find v(vdd) at=1n
.endc
.end
