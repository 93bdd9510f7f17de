* Bit column
.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sel sel_n wen d d_n dl dlb vdd vss

* precharge at the top, next to row 0
Xpre bl blb pre_n vdd precharge

* rows 0 to 15, top to bottom
Xr0  bl blb wl0  vdd vss bitcell
Xr1  bl blb wl1  vdd vss bitcell
Xr2  bl blb wl2  vdd vss bitcell
Xr3  bl blb wl3  vdd vss bitcell
Xr4  bl blb wl4  vdd vss bitcell
Xr5  bl blb wl5  vdd vss bitcell
Xr6  bl blb wl6  vdd vss bitcell
Xr7  bl blb wl7  vdd vss bitcell
Xr8  bl blb wl8  vdd vss bitcell
Xr9  bl blb wl9  vdd vss bitcell
Xr10 bl blb wl10 vdd vss bitcell
Xr11 bl blb wl11 vdd vss bitcell
Xr12 bl blb wl12 vdd vss bitcell
Xr13 bl blb wl13 vdd vss bitcell
Xr14 bl blb wl14 vdd vss bitcell
Xr15 bl blb wl15 vdd vss bitcell

* write driver and mux half at the bottom, next to row 15
Xwd  bl blb wen d d_n vss write_driver
Xmux bl blb dl dlb sel sel_n vdd vss column_mux
.ends column
