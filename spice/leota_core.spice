* ------------------------------------------------------------------------------
* leota_core.spice   SPDT switch core with bias and blocking capacitors
* ------------------------------------------------------------------------------
.include leota_arm_tx.spice
.include leota_arm_rx.spice
.include leota_bias.spice

.subckt leota_core TXP RXP ANTP DTS DTSH DRS DRSH VB VDDH VSS

* ==============================================================================
* Blocking capacitors
* ==============================================================================
* The bottom plate (MINUS) faces the port, where its substrate capacitance
* joins the pad and is absorbed by the spiral.
XC_BT   txi   TXP   cap_cmim  w=51.6u  l=51.6u          $ 4 pF
XC_BA   anti  ANTP  cap_cmim  w=51.6u  l=51.6u
XC_BR   rxi   RXP   cap_cmim  w=51.6u  l=51.6u

* ==============================================================================
* Arms and bias
* ==============================================================================
xarm_tx  txi  anti  g_ts  g_tsh  tss  VSS  leota_arm_tx
xarm_rx  rxi  anti  g_rs  g_rsh  rss  VSS  leota_arm_rx
xbias    txi  anti  rxi  tss  rss  VB  g_ts  g_tsh  g_rs  g_rsh
+        DTS  DTSH  DRS  DRSH  VDDH  VSS  leota_bias

.ends leota_core
