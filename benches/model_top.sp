Leota TX to ANT and TX to RX at 5.8 GHz in the TX state
* ------------------------------------------------------------------------------
* model_top.sp   Whole-switch S-parameters near 5.8 GHz, TX state
* ------------------------------------------------------------------------------
.include enables.inc
.param en_tx=1 en_rx=0

* ==============================================================================
* Ports: TX 1, ANT 2, RX 3
* ==============================================================================
vp_tx   tx   0  dc 0  ac 1  portnum 1  z0 50
vp_ant  ant  0  dc 0  ac 1  portnum 2  z0 50
vp_rx   rx   0  dc 0  ac 1  portnum 3  z0 50

xdut  tx rx ant en_tx en_rx vb vddh vddl 0  leota

.control
set wr_singlescale
set wr_vecnames
sp lin 3 5.7g 5.9g
wrdata top.txt S_2_1 S_3_1 S_2_2
.endc
.end
