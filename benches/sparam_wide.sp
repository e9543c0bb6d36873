Leota S-parameters from 1 to 12 GHz in the TX, RX and isolate states
* ------------------------------------------------------------------------------
* sparam_wide.sp   Wide-band S-parameters and the port spiral's Q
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

* ==============================================================================
* Lone port spiral, B grounded, for its Q
* ==============================================================================
* The spiral shares only ground with the switch, so it leaves the S-parameters
* alone. Its impedance is read by an AC run at 5.8 GHz after the sweeps.
iq      0    lq   dc 0  ac 1
xind_q  lq   0    0     leota_ind  rsh={tm2_rsh}

.control
set wr_singlescale
set wr_vecnames
set noaskquit

sp lin 111 1e9 12e9
wrdata wide_tx.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

alterparam en_tx = 0
alterparam en_rx = 1
reset
sp lin 111 1e9 12e9
wrdata wide_rx.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

alterparam en_rx = 0
reset
sp lin 111 1e9 12e9
wrdata wide_iso.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

ac lin 1 5.8e9 5.8e9
wrdata spiral.txt v(lq)
.endc
.end
