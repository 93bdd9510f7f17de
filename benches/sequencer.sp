* Nunvex sequencer slot timing and supply current, kit cells as transistors

.include ../build/kitcells.spice
.include ../build/sequencer.spice

.param vdd=1.8

* Supplies
Vdut vdd 0 {vdd}
Vbench vbench 0 {vdd}

* Clocks, first clk rise at 10 ns, phase_clk running from 2.5 ns
Vclk clk_src 0 PULSE({vdd} 0 9.95n 100p 100p 4.9n 10n)
Vphase phase_src 0 PULSE({vdd} 0 2.45n 100p 100p 1.15n 2.5n)
Vrst rst_src 0 PWL(0 {vdd} 16.95n {vdd} 17.05n 0)

* Requests, changed 3 ns before each clk rise
* C1 read half 0, C2 write half 1, C3 idle with we high, then read and write alternate
Vce ce_src 0 PWL(0n {vdd} 17n {vdd} 17.1n 0 37n 0 37.1n {vdd} 47n {vdd} 47.1n 0 107n 0 107.1n {vdd})
Vwe we_src 0 PWL(0n {vdd} 27n {vdd} 27.1n 0 47n 0 47.1n {vdd} 57n {vdd} 57.1n 0 67n 0 67.1n {vdd} 77n {vdd} 77.1n 0 87n 0 87.1n {vdd} 97n {vdd} 97.1n 0 107n 0 107.1n {vdd})
Va0 a0_src 0 PWL(0n {vdd} 27n {vdd} 27.1n 0 37n 0 37.1n {vdd} 47n {vdd} 47.1n 0 57n 0 57.1n {vdd} 67n {vdd} 67.1n 0 77n 0 77.1n {vdd} 97n {vdd} 97.1n 0 107n 0 107.1n {vdd})
Va1 a1_src 0 PWL(0n {vdd} 17n {vdd} 17.1n 0 37n 0 37.1n {vdd} 67n {vdd} 67.1n 0 87n 0 87.1n {vdd})
Va2 a2_src 0 PWL(0n {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd} 57n {vdd} 57.1n 0 107n 0 107.1n {vdd})
Va3 a3_src 0 PWL(0n {vdd} 27n {vdd} 27.1n 0 37n 0 37.1n {vdd} 57n {vdd} 57.1n 0 67n 0 67.1n {vdd} 77n {vdd} 77.1n 0 87n 0 87.1n {vdd} 97n {vdd} 97.1n 0 107n 0 107.1n {vdd})
Va4 a4_src 0 PWL(0n {vdd} 47n {vdd} 47.1n 0 67n 0 67.1n {vdd} 77n {vdd} 77.1n 0 97n 0 97.1n {vdd})
Vdin0 din0_src 0 PWL(0n {vdd} 17n {vdd} 17.1n 0 37n 0 37.1n {vdd} 47n {vdd} 47.1n 0 57n 0 57.1n {vdd} 77n {vdd} 77.1n 0 97n 0 97.1n {vdd})
Vdin1 din1_src 0 PWL(0n {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd} 47n {vdd} 47.1n 0 67n 0 67.1n {vdd} 77n {vdd} 77.1n 0 107n 0 107.1n {vdd})
Vdin2 din2_src 0 PWL(0n {vdd} 17n {vdd} 17.1n 0 57n 0 57.1n {vdd} 97n {vdd} 97.1n 0 107n 0 107.1n {vdd})
Vdin3 din3_src 0 PWL(0n {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0 67n 0 67.1n {vdd})
Vdin4 din4_src 0 PWL(0n {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0 47n 0 47.1n {vdd} 57n {vdd} 57.1n 0 77n 0 77.1n {vdd} 87n {vdd} 87.1n 0 107n 0 107.1n {vdd})
Vdin5 din5_src 0 PWL(0n {vdd} 17n {vdd} 17.1n 0 47n 0 47.1n {vdd} 67n {vdd} 67.1n 0 77n 0 77.1n {vdd} 87n {vdd} 87.1n 0 97n 0 97.1n {vdd})
Vdin6 din6_src 0 PWL(0n {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd} 57n {vdd} 57.1n 0 87n 0 87.1n {vdd})
Vdin7 din7_src 0 PWL(0n {vdd} 17n {vdd} 17.1n 0 37n 0 37.1n {vdd} 67n {vdd} 67.1n 0 87n 0 87.1n {vdd} 97n {vdd} 97.1n 0 107n 0 107.1n {vdd})

* Input drivers on the bench supply
Xdrv_clk   clk_src   0 0 vbench vbench clk       sky130_fd_sc_hd__inv_4
Xdrv_phase phase_src 0 0 vbench vbench phase_clk sky130_fd_sc_hd__inv_4
Xdrv_rst   rst_src   0 0 vbench vbench rst_n     sky130_fd_sc_hd__inv_2
Xdrv_ce    ce_src    0 0 vbench vbench ce        sky130_fd_sc_hd__inv_2
Xdrv_we    we_src    0 0 vbench vbench we        sky130_fd_sc_hd__inv_2
Xdrv_a0    a0_src    0 0 vbench vbench a0        sky130_fd_sc_hd__inv_2
Xdrv_a1    a1_src    0 0 vbench vbench a1        sky130_fd_sc_hd__inv_2
Xdrv_a2    a2_src    0 0 vbench vbench a2        sky130_fd_sc_hd__inv_2
Xdrv_a3    a3_src    0 0 vbench vbench a3        sky130_fd_sc_hd__inv_2
Xdrv_a4    a4_src    0 0 vbench vbench a4        sky130_fd_sc_hd__inv_2
Xdrv_din0  din0_src  0 0 vbench vbench din0      sky130_fd_sc_hd__inv_2
Xdrv_din1  din1_src  0 0 vbench vbench din1      sky130_fd_sc_hd__inv_2
Xdrv_din2  din2_src  0 0 vbench vbench din2      sky130_fd_sc_hd__inv_2
Xdrv_din3  din3_src  0 0 vbench vbench din3      sky130_fd_sc_hd__inv_2
Xdrv_din4  din4_src  0 0 vbench vbench din4      sky130_fd_sc_hd__inv_2
Xdrv_din5  din5_src  0 0 vbench vbench din5      sky130_fd_sc_hd__inv_2
Xdrv_din6  din6_src  0 0 vbench vbench din6      sky130_fd_sc_hd__inv_2
Xdrv_din7  din7_src  0 0 vbench vbench din7      sky130_fd_sc_hd__inv_2

Xdut clk phase_clk rst_n ce we a0 a1 a2 a3 a4 din0 din1 din2 din3 din4 din5 din6 din7
+ pre_n sel0 sel0_n sel1 sel1_n wen0 wen1 wl_en row_en sae ra1 ra2 ra3 ra4
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd0_n wd1_n wd2_n wd3_n wd4_n wd5_n wd6_n wd7_n
+ vdd 0 sequencer

* Line loads
Cpre_n pre_n 0 100f
Csel0 sel0 0 45f
Csel0_n sel0_n 0 45f
Csel1 sel1 0 45f
Csel1_n sel1_n 0 45f
Cwen0 wen0 0 45f
Cwen1 wen1 0 45f
Csae sae 0 60f
Cwl_en wl_en 0 10f
Crow_en row_en 0 10f
Cra1 ra1 0 10f
Cra2 ra2 0 10f
Cra3 ra3 0 10f
Cra4 ra4 0 10f
Cwd0 wd0 0 8f
Cwd1 wd1 0 8f
Cwd2 wd2 0 8f
Cwd3 wd3 0 8f
Cwd4 wd4 0 8f
Cwd5 wd5 0 8f
Cwd6 wd6 0 8f
Cwd7 wd7 0 8f
Cwd0_n wd0_n 0 8f
Cwd1_n wd1_n 0 8f
Cwd2_n wd2_n 0 8f
Cwd3_n wd3_n 0 8f
Cwd4_n wd4_n 0 8f
Cwd5_n wd5_n 0 8f
Cwd6_n wd6_n 0 8f
Cwd7_n wd7_n 0 8f

.control
set num_threads=1
save v(vdd) v(clk) v(wl_en) v(sae) v(pre_n) v(row_en) v(wen0) v(wen1) v(sel0) v(sel1) v(wd0) i(Vdut)
tran 10p 110n 0 20p

let half = 0.5*v(vdd)[1]

* Read of half 0, clk rise at 20 ns
meas tran t_read_wl_rise trig v(clk) val=$&half td=19n rise=1 targ v(wl_en) val=$&half td=19n rise=1
meas tran t_read_wl_fall trig v(clk) val=$&half td=19n rise=1 targ v(wl_en) val=$&half td=19n fall=1
meas tran t_read_sae_rise trig v(clk) val=$&half td=19n rise=1 targ v(sae) val=$&half td=19n rise=1
meas tran t_read_sae_fall trig v(clk) val=$&half td=19n rise=1 targ v(sae) val=$&half td=19n fall=1
meas tran t_read_pre_rise trig v(clk) val=$&half td=19n rise=1 targ v(pre_n) val=$&half td=19n rise=1
meas tran t_read_pre_fall trig v(clk) val=$&half td=19n rise=1 targ v(pre_n) val=$&half td=19n fall=1
meas tran t_read_sel_rise trig v(clk) val=$&half td=19n rise=1 targ v(sel0) val=$&half td=19n rise=1
meas tran read_wl_early max v(wl_en) from=19.8n to=21.2n
meas tran read_sae_early max v(sae) from=20n to=22.45n
meas tran read_sae_low min v(sae) from=23.4n to=24.6n
meas tran read_wen_high max v(wen0) from=20n to=30n
meas tran read_wd0 find v(wd0) at=29n

* Write of half 1, clk rise at 30 ns
meas tran t_write_wl_rise trig v(clk) val=$&half td=29n rise=1 targ v(wl_en) val=$&half td=29n rise=1
meas tran t_write_wl_fall trig v(clk) val=$&half td=29n rise=1 targ v(wl_en) val=$&half td=29n fall=1
meas tran t_write_wen_rise trig v(clk) val=$&half td=29n rise=1 targ v(wen1) val=$&half td=29n rise=1
meas tran t_write_wen_fall trig v(clk) val=$&half td=29n rise=1 targ v(wen1) val=$&half td=29n fall=1
meas tran t_write_pre_rise trig v(clk) val=$&half td=29n rise=1 targ v(pre_n) val=$&half td=29n rise=1
meas tran t_write_pre_fall trig v(clk) val=$&half td=29n rise=1 targ v(pre_n) val=$&half td=29n fall=1
meas tran write_wl_low min v(wl_en) from=31.9n to=33.6n
meas tran write_sae_high max v(sae) from=30n to=40n
meas tran write_sel_high max v(sel1) from=30.8n to=40n

* Idle cycle with we high, clk rise at 40 ns
meas tran t_idle_wl_rise trig v(clk) val=$&half td=39n rise=1 targ v(wl_en) val=$&half td=39n rise=1
meas tran idle_row_high max v(row_en) from=40.8n to=50n
meas tran idle_pre_high max v(pre_n) from=40.8n to=50n
meas tran idle_sae_high max v(sae) from=40n to=50n
meas tran idle_wen_high max v(wen0) from=40n to=50n
meas tran idle_wd0 find v(wd0) at=49n

* Read and write alternating from 50 ns to 110 ns
meas tran i_alternate avg i(Vdut) from=50n to=110n

let read_wl_rise_ns = t_read_wl_rise*1e9
let read_wl_fall_ns = t_read_wl_fall*1e9
let read_sae_rise_ns = t_read_sae_rise*1e9
let read_sae_fall_ns = t_read_sae_fall*1e9
let read_pre_rise_ns = t_read_pre_rise*1e9
let read_pre_fall_ns = t_read_pre_fall*1e9
let read_sel_rise_ns = t_read_sel_rise*1e9
let read_wl_early_v = read_wl_early
let read_sae_early_v = read_sae_early
let read_sae_min_v = read_sae_low
let read_wen_max_v = read_wen_high
let read_wd0_v = read_wd0
let write_wl_rise_ns = t_write_wl_rise*1e9
let write_wl_fall_ns = t_write_wl_fall*1e9
let write_wen_rise_ns = t_write_wen_rise*1e9
let write_wen_fall_ns = t_write_wen_fall*1e9
let write_pre_rise_ns = t_write_pre_rise*1e9
let write_pre_fall_ns = t_write_pre_fall*1e9
let write_wl_min_v = write_wl_low
let write_sae_max_v = write_sae_high
let write_sel_max_v = write_sel_high
let idle_wl_rise_ns = t_idle_wl_rise*1e9
let idle_row_en_max_v = idle_row_high
let idle_pre_max_v = idle_pre_high
let idle_sae_max_v = idle_sae_high
let idle_wen_max_v = idle_wen_high
let idle_wd0_v = idle_wd0
let idd_ua = -i_alternate*1e6

print read_wl_rise_ns read_wl_fall_ns read_sae_rise_ns read_sae_fall_ns
print read_pre_rise_ns read_pre_fall_ns read_sel_rise_ns read_wd0_v
print read_wl_early_v read_sae_early_v read_sae_min_v read_wen_max_v
print write_wl_rise_ns write_wl_fall_ns write_wen_rise_ns write_wen_fall_ns
print write_pre_rise_ns write_pre_fall_ns write_wl_min_v write_sae_max_v write_sel_max_v
print idle_wl_rise_ns idle_row_en_max_v idle_pre_max_v idle_sae_max_v idle_wen_max_v idle_wd0_v
print idd_ua
.endc

.end
