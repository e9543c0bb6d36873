Leota core schematic with its drawn wiring, TX state
* ------------------------------------------------------------------------------
* core_wired.sp   Schematic core with the extraction's wiring capacitance
* ------------------------------------------------------------------------------
.include ../spice/leota_core_wired.spice
.include core_ports.inc

xcore  txp rxp antp dts dtsh drs drsh vb vddh 0  leota_core_wired
.end
