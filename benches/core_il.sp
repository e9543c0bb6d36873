Leota core insertion loss TX to ANT in the TX state
* ------------------------------------------------------------------------------
* core_il.sp   Core with pads and spirals, TX state
* ------------------------------------------------------------------------------
.include ../spice/leota_core.spice
.include core_ports.inc

xcore  txp rxp antp dts dtsh drs drsh vb vddh 0  leota_core
.end
