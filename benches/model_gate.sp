Leota level shifter and gate edges for the model fit
* ------------------------------------------------------------------------------
* model_gate.sp   Level shifter driving the core, one TX pulse
* ------------------------------------------------------------------------------
.include ../spice/leota_core.spice
.include ../spice/leota_wells.spice
.include ../spice/leota_ls.spice

* ==============================================================================
* Supplies, enables and level shifters
* ==============================================================================
* The kit buffers give the enables real edges.  The RX shifter holds its arm
* off, so the core carries the same gate loads as in the TX to isolate edges.
vvddh    vddh    0  {vdd}
vvddl    vddl    0  {vddl}
vctl_tx  ctl_tx  0  pwl(0 0 5n 0 5.1n {vddl} 45n {vddl} 45.1n 0)
vctl_rx  ctl_rx  0  0
xbuf_tx  en_tx  ctl_tx  vddl  0  sg13g2_buf_1
xbuf_rx  en_rx  ctl_rx  vddl  0  sg13g2_buf_1
xls_tx   en_tx  vddl vddh 0  dts  dtsh  leota_ls
xls_rx   en_rx  vddl vddh 0  drs  drsh  leota_ls

* ==============================================================================
* Core with wire loads and resistive ports
* ==============================================================================
cw_dts    dts   0  10f
cw_dtsh   dtsh  0  10f
cw_drs    drs   0  10f
cw_drsh   drsh  0  10f
xdut   txp rxp antp dts dtsh drs drsh vb vddh 0
+      w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh  leota_core
xwells w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh 0  leota_wells
rtx    txp   0  50
rant   antp  0  50
rrx    rxp   0  50

.tran 10p 85n 0 20p

.control
set wr_singlescale
set wr_vecnames
save en_tx dts dtsh xdut.g_ts xdut.g_tsh vb
run
let g_ts = v(xdut.g_ts)
let g_tsh = v(xdut.g_tsh)
wrdata gate.txt en_tx dts dtsh g_ts g_tsh vb
.endc
.end
