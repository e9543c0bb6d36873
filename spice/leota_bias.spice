* ------------------------------------------------------------------------------
* leota_bias.spice   RF node bias, gate resistors and shunt bypass
* ------------------------------------------------------------------------------
* rhigh lengths are for w = 1 um, about 1.49 kohm per um of length at tt,
* 1.45 times that at ss_cold (wcs and cold) and 0.88 times at ff_cold.

.subckt leota_bias TXI ANTI RXI TSS RSS VB GTS GTSH GRS GRSH
+ DTS DTSH DRS DRSH VDDH VSS

* ==============================================================================
* V_B divider, k = 0.42
* ==============================================================================
* Both legs are the same rhigh width, so k does not move with the sheet
* resistance.  470 kohm in all draws 7.1 uA at tt.
XR_T    VDDH  VB    VSS  rhigh   w=1u  l=181.5u           $ 272 kohm
XR_D    VB    VSS   VSS  rhigh   w=1u  l=131.5u           $ 197 kohm
XC_VB   VB    VSS        cap_cmim  w=36.4u  l=36.4u       $ 2 pF

* ==============================================================================
* RF node bias
* ==============================================================================
* R_B*C_B stays under 40 ns at ss_cold so the gate-edge kick decays in time.
* txi, anti and rxi each hold a 4 pF blocking capacitor (4.6 pF with wcs
* and the devices), so 7.4 kohm there gives 34 ns.  tss and rss hold 5 pF
* bypass capacitors (5.55 pF), so 6.0 kohm gives 33 ns.
XR_BTX  TXI   VB    VSS  rhigh   w=1u  l=3.35u            $ 5.0 kohm
XR_BA   ANTI  VB    VSS  rhigh   w=1u  l=3.35u
XR_BRX  RXI   VB    VSS  rhigh   w=1u  l=3.35u
XR_BTS  TSS   VB    VSS  rhigh   w=1u  l=2.7u             $ 4.0 kohm
XR_BRS  RSS   VB    VSS  rhigh   w=1u  l=2.7u

* ==============================================================================
* Gate resistors
* ==============================================================================
* Series gates (0.84 pF at 504 um, on): 5.2 kohm at ss_cold keeps R_G*C_G
* at 4.4 ns, and 3.2 kohm at ff_cold stays above 20/(omega*C_G) = 0.65 kohm.
XR_GTS  DTS   GTS   VSS  rhigh   w=1u  l=2.4u             $ 3.6 kohm
XR_GRS  DRS   GRS   VSS  rhigh   w=1u  l=2.4u
* Shunt gates (0.50 pF at 302 um, on): 10.4 kohm at ss_cold, 5.2 ns.
XR_GTSH DTSH  GTSH  VSS  rhigh   w=1u  l=4.8u             $ 7.2 kohm
XR_GRSH DRSH  GRSH  VSS  rhigh   w=1u  l=4.8u

* ==============================================================================
* Shunt source bypass
* ==============================================================================
* 5 pF is 5.5 ohm at 5.8 GHz, small against the 21 ohm shunt at ss_hot.
XC_ST   TSS   VSS        cap_cmim  w=57.7u  l=57.7u       $ 5 pF
XC_SR   RSS   VSS        cap_cmim  w=57.7u  l=57.7u

.ends leota_bias
