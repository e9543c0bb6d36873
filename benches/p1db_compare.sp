Leota P1dB against an identical copy whose RF nodes sit at ground
* ------------------------------------------------------------------------------
* p1db_compare.sp   Compression gained by biasing the RF nodes
* ------------------------------------------------------------------------------
.include enables.inc
.param en_tx=1 en_rx=0

* ==============================================================================
* Ramps over 1.2 us: -4 to 24 dBm into the switch, -4 to 21 dBm into the copy
* ==============================================================================
.param p_start=-4 p_stop=24 p_stop_gnd=21 tramp=1.2u
bsrc  src_tx   0  v = sqrt(0.4 * exp(0.2302585 * ({p_start} + ({p_stop} - {p_start}) * time / {tramp}))) * sin(2*pi*5.8e9*time)
* The copy stops at 21 dBm, since its run stalled with the time step too
* small near 23 dBm.
bgnd  src_gnd  0  v = sqrt(0.4 * exp(0.2302585 * ({p_start} + ({p_stop_gnd} - {p_start}) * time / {tramp}))) * sin(2*pi*5.8e9*time)
rtx   src_tx   tx      50
rant  ant      0       50
rrx   rx       0       50
rtx2  src_gnd  tx_gnd  50
rant2 ant_gnd  0       50
rrx2  rx_gnd   0       50

* The copy's VB port is tied to ground, which pulls every RF node to 0 V.
xdut  tx rx ant en_tx en_rx vb vddh vddl 0  leota
xgnd  tx_gnd rx_gnd ant_gnd en_tx en_rx 0 vddh vddl 0  leota

* reltol 1e-3 made vb drift with nothing conducting, so reltol stays at 1e-4,
* and trtol 70 keeps the time step of 1e-3.
.options reltol=1e-4 trtol=70
.tran 5p {tramp} 0 6p

.control
set wr_singlescale
set wr_vecnames
save src_tx ant src_gnd ant_gnd
run
wrdata p1db_compare.txt src_tx ant src_gnd ant_gnd
.endc
.end
