* ------------------------------------------------------------------------------
* core_ports.inc   Pads, spirals, TX-state drives and ports of a core
* ------------------------------------------------------------------------------
* The including deck places a core between txp, rxp, antp and the drives,
* with VB left to the core's own divider.
.include ../spice/leota_ind.spice

* ==============================================================================
* Pads, spirals and top-level wiring
* ==============================================================================
* The 15 fF per port is the top-level wiring estimate of the whole switch.
cpad_tx   tx    0  30f
cpad_rx   rx    0  30f
cpad_ant  ant   0  30f
xind_tx   tx    txp   0  leota_ind  rsh={tm2_rsh}
xind_rx   rx    rxp   0  leota_ind  rsh={tm2_rsh}
xind_ant  ant   antp  0  leota_ind  rsh={tm2_rsh}
cw_txp    txp   0  15f
cw_rxp    rxp   0  15f
cw_antp   antp  0  15f

* ==============================================================================
* TX state drives, as the level-shifter outputs ahead of R_G
* ==============================================================================
vvddh  vddh  0  {vdd}
vdts   dts   0  {vdd}
vdtsh  dtsh  0  0
vdrs   drs   0  0
vdrsh  drsh  0  {vdd}

* ==============================================================================
* Ports: TX 1, ANT 2, RX 3
* ==============================================================================
vp_tx   tx   0  dc 0  ac 1  portnum 1  z0 50
vp_ant  ant  0  dc 0  ac 1  portnum 2  z0 50
vp_rx   rx   0  dc 0  ac 1  portnum 3  z0 50

.control
set wr_singlescale
set wr_vecnames
set noaskquit
sp lin 21 5e9 6e9
wrdata sp_tx.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
