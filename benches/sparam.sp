Leota S-parameters in the TX, RX and isolate states
* ------------------------------------------------------------------------------
* sparam.sp   S-parameters of the whole switch, enables held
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
set noaskquit

* Each state needs its own operating point, so the enables change by alterparam.
sp lin 121 1e9 7e9
wrdata sp_tx.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

alterparam en_tx = 0
alterparam en_rx = 1
reset
sp lin 121 1e9 7e9
wrdata sp_rx.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

alterparam en_rx = 0
reset
sp lin 121 1e9 7e9
wrdata sp_iso.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
