* ------------------------------------------------------------------------------
* tones.inc   Two small tones for the mode benches
* ------------------------------------------------------------------------------
* 0 dBm available each: 5.8 GHz into TX, 5.6 GHz into ANT, RX into 50 ohm.
.param tone_v=0.6325
vtx   src_tx   0  sin(0 {tone_v} 5.8g)
vant  src_ant  0  sin(0 {tone_v} 5.6g)
rtx   src_tx   tx   50
rant  src_ant  ant  50
rrx   rx       0    50
