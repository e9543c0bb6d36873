Leota core with each well diode doubled, TX state
* ------------------------------------------------------------------------------
* il_body_margin.sp   Loss with twice the well capacitance
* ------------------------------------------------------------------------------
.include ../spice/leota_core.spice
.include ../spice/leota_wells.spice
.include core_ports.inc

xcore  txp rxp antp dts dtsh drs drsh vb vddh 0
+      w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh  leota_core
xwells w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh 0  leota_wells_margin
.end
