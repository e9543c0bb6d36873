* ------------------------------------------------------------------------------
* leota_wires.spice   Wiring capacitance of the drawn core
* ------------------------------------------------------------------------------
* Totals per net to ground from the core's extraction, minus the devices'
* own junctions and the capacitors' plates, which the schematic models.
.subckt leota_wires TXI ANTI RXI TSS RSS TXP RXP ANTP VSS
cw_txi   TXI   VSS  30f
cw_anti  ANTI  VSS  30f
cw_rxi   RXI   VSS  30f
cw_tss   TSS   VSS  10f
cw_rss   RSS   VSS  10f
cw_txp   TXP   VSS  1f
cw_rxp   RXP   VSS  1f
cw_antp  ANTP  VSS  1f
.ends leota_wires
