Nunvex bitcell read butterfly, word line on

* supplies
vbench bench 0 {vdd}
vcell vdd 0 {vdd}
vforce force 0 0

* Bitlines are held by inv_8 because a weaker driver lets them droop under the
* read current, which would add up to 10 mV of margin (inv_2).

* cell a: q forced, qb read
xbla 0 0 0 bench bench bla sky130_fd_sc_hd__inv_8
xblba 0 0 0 bench bench blba sky130_fd_sc_hd__inv_8
xwla 0 0 0 bench bench wla sky130_fd_sc_hd__inv_1
xa bla blba wla vdd 0 bitcell
vqa xa.q force 0

* cell b: qb forced, q read
xblb 0 0 0 bench bench blb sky130_fd_sc_hd__inv_8
xblbb 0 0 0 bench bench blbb sky130_fd_sc_hd__inv_8
xwlb 0 0 0 bench bench wlb sky130_fd_sc_hd__inv_1
xb blb blbb wlb vdd 0 bitcell
vqbb xb.qb force 0

.dc vforce 0 {vdd} 5m

* Each storage node is forced by an ideal source on the flattened node name, so the
* cell stays exactly as drawn. The eyes are taken from the table by the post script.
.control
set wr_singlescale
set wr_vecnames
run
wrdata butterfly.txt v(force) v(xa.qb) v(xb.q)
.endc

.end
