* ------------------------------------------------------------------------------
* leota.spice   Leota top level with estimated wire loads
* ------------------------------------------------------------------------------
.include leota_core.spice
.include leota_ls.spice
.include leota_ind.spice
.include leota_wells.spice

.subckt leota TX RX ANT EN_TX EN_RX VB VDDH VDDL VSS

* ==============================================================================
* Pads and port spirals
* ==============================================================================
cpad_tx   TX   VSS  30f
cpad_rx   RX   VSS  30f
cpad_ant  ANT  VSS  30f

xind_tx   TX   txp   VSS  leota_ind  rsh={tm2_rsh}
xind_rx   RX   rxp   VSS  leota_ind  rsh={tm2_rsh}
xind_ant  ANT  antp  VSS  leota_ind  rsh={tm2_rsh}

* ==============================================================================
* Switch core, well diodes and gate drive
* ==============================================================================
xcore     txp rxp antp dts dtsh drs drsh VB VDDH VSS
+         w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh  leota_core
xwells    w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh VSS  leota_wells
xls_tx    EN_TX  VDDL VDDH VSS  dts  dtsh  leota_ls
xls_rx    EN_RX  VDDL VDDH VSS  drs  drsh  leota_ls

* ==============================================================================
* Estimated wire loads
* ==============================================================================
* Each outer plate carries 15 fF of top-level wiring to its spiral. The
* blocking-capacitor bottom plates are in the drawn core's extraction.
cw_txp    txp   VSS  15f
cw_rxp    rxp   VSS  15f
cw_antp   antp  VSS  15f
cw_dts    dts   VSS  10f
cw_dtsh   dtsh  VSS  10f
cw_drs    drs   VSS  10f
cw_drsh   drsh  VSS  10f

.ends leota
