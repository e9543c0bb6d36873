* ------------------------------------------------------------------------------
* leota_core.spice   SPDT switch core with bias and blocking capacitors
* ------------------------------------------------------------------------------
.include leota_arm_tx.spice
.include leota_arm_rx.spice
.include leota_bias.spice

* The well and ring nets are ports because their isolbox diodes are placed
* one level up (spice/leota_wells.spice), where LVS does not reach.
.subckt leota_core TXP RXP ANTP DTS DTSH DRS DRSH VB VDDH VSS
+ W_TS W_TSH W_RS W_RSH N_TS N_TSH N_RS N_RSH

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
xarm_tx  txi  anti  g_ts  g_tsh  tss  W_TS  W_TSH  leota_arm_tx
xarm_rx  rxi  anti  g_rs  g_rsh  rss  W_RS  W_RSH  leota_arm_rx
xbias    txi  anti  rxi  tss  rss  VB  g_ts  g_tsh  g_rs  g_rsh
+        DTS  DTSH  DRS  DRSH  VDDH  VSS  leota_bias

* ==============================================================================
* Well and ring bias
* ==============================================================================
* Each p-well sits on VSS through 30 kohm, some 400 times the 80 ohm of its
* own capacitance at 5.8 GHz (about 0.35 pF of isolbox and finger junctions
* for a series well), so the body follows the signal.  R*C is about 15 ns
* at ss_cold (wcs and cold), so a gate edge's kick into the well decays
* well within the 50 ns settling row.
XR_WTS  W_TS   VSS   VSS  rhigh   w=1u  l=20u             $ 30 kohm
XR_WTSH W_TSH  VSS   VSS  rhigh   w=1u  l=20u
XR_WRS  W_RS   VSS   VSS  rhigh   w=1u  l=20u
XR_WRSH W_RSH  VSS   VSS  rhigh   w=1u  l=20u
* Each n-well ring and its nBuLay reach VDDH through 30 kohm as well, so
* the ring follows the well at 5.8 GHz and the well's diode loads it less.
XR_NTS  N_TS   VDDH  VSS  rhigh   w=1u  l=20u             $ 30 kohm
XR_NTSH N_TSH  VDDH  VSS  rhigh   w=1u  l=20u
XR_NRS  N_RS   VDDH  VSS  rhigh   w=1u  l=20u
XR_NRSH N_RSH  VDDH  VSS  rhigh   w=1u  l=20u

.ends leota_core
