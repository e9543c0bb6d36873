Leota core with each ring's body resistance split in three, TX state
* ------------------------------------------------------------------------------
* il_body_margin.sp   Loss with the body network nearer the loss peak
* ------------------------------------------------------------------------------
.include ../spice/leota_core_wired.spice
.include core_ports.inc

xcore  txp rxp antp dts dtsh drs drsh vb vddh 0  leota_core_margin
.end
