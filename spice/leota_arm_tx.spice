* ------------------------------------------------------------------------------
* leota_arm_tx.spice   Transmit series-shunt arm
* ------------------------------------------------------------------------------
* Both devices use 2.5 um fingers at the minimum HV length.  The kit model
* puts a body resistance of 0.002/W_finger behind every junction and the
* channel, and at 5.8 GHz narrower fingers push that network past its loss
* peak: 5 um fingers cost 0.30 dB more at ss_hot, and 10 um fingers 0.7 dB.

.subckt leota_arm_tx TXI ANTI GS GSH SS VSS

* ==============================================================================
* Series device
* ==============================================================================
* 400 um gives R_on 10.8 ohm at ss_hot (R_on*W 4.30 kohm*um at k = 0.42).
XM_TS   TXI  GS   ANTI  VSS  sg13_hv_nmos  w=400u  l=0.45u  ng=160

* ==============================================================================
* Shunt device
* ==============================================================================
* 200 um gives R_on 21.5 ohm at ss_hot, under 30 ohm, so a 14 dBm PA into
* an isolated or receiving switch leaves txi short of V_B + V_F.
XM_TSH  TXI  GSH  SS    VSS  sg13_hv_nmos  w=200u  l=0.45u  ng=80

.ends leota_arm_tx
