* ------------------------------------------------------------------------------
* leota_ls.spice   Level shifter and gate drivers of one arm
* ------------------------------------------------------------------------------
* Every device that sees VDDH has L >= 0.6 um (NMOS) or 0.5 um (PMOS), the
* kit's condition for its 3.3 V gate rating. Only the input inverter runs
* from VDDL.

.subckt leota_ls IN VDDL VDDH VSS SER SHU

* ==============================================================================
* VDDL-absent detector
* ==============================================================================
* absent is high while VDDL is below about 0.7 V. The load's gate sits on VDDL,
* so it is weak (0.4 uA at tt) while VDDL is up and strong once VDDL has gone.
* The MIM capacitor holds absent up while VDDH ramps, because the channel of
* the long load would otherwise pull charge out of it.
XMDP  absent     VDDL   VDDH  VDDH  sg13_hv_pmos w=0.3u l=24u ng=1   $ static current
XCDT  VDDH       absent cap_cmim    w=7u   l=7u
XMDN  absent     VDDL   VSS   VSS   sg13_hv_nmos w=1u   l=1u  ng=1   $ 0.6 to 0.76 V trip

XMAP1 absent_bar absent VDDH  VDDH  sg13_hv_pmos w=1u   l=0.5u ng=1
XMAN1 absent_bar absent VSS   VSS   sg13_hv_nmos w=0.5u l=0.6u ng=1
XMAP2 force      absent_bar VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1
XMAN2 force      absent_bar VSS  VSS  sg13_hv_nmos w=1u l=0.6u ng=1

* ==============================================================================
* Input inverter
* ==============================================================================
XMIP  in_bar     IN     VDDL  VDDL  sg13_lv_pmos w=1u   l=0.13u ng=1
XMIN  in_bar     IN     VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1

* ==============================================================================
* Cross-coupled shifter
* ==============================================================================
* At sf_cold the pull-downs get 1.08 V on a slow NMOS against a fast PMOS with
* 3.6 V on its gate. 8 um is four times the width at which the latch stops
* flipping there (2 um flips slowly, 1 um never).
XMLN1 latch_bar  IN     VSS   VSS   sg13_hv_nmos w=8u   l=0.6u ng=2
XMLN2 latch      in_bar VSS   VSS   sg13_hv_nmos w=8u   l=0.6u ng=2
XMLP1 latch_bar  latch  VDDH  VDDH  sg13_hv_pmos w=0.5u l=1u  ng=1   $ weak for the ratio
XMLP2 latch      latch_bar VDDH VDDH sg13_hv_pmos w=0.5u l=1u ng=1   $ weak for the ratio

* Forcing the latch rather than the outputs keeps make-before-break when VDDL
* is lost in TX, since SER then falls through the delay as on any edge.
XMLF  latch      force  VSS   VSS   sg13_hv_nmos w=2u   l=0.6u ng=1

* q follows the falling latch_bar and q_bar the falling latch, the fast edges.
* force also clears q directly, because below about 0.5 V of VDDH the weak
* latch PMOS loses to the pull-down leakage and latch_bar stays low.
XMQP  q_mid      latch_bar VDDH VDDH sg13_hv_pmos w=4u  l=0.5u ng=1
XMQF  q          force  q_mid VDDH  sg13_hv_pmos w=4u   l=0.5u ng=1
XMQN  q          latch_bar VSS  VSS  sg13_hv_nmos w=1u  l=0.6u ng=1
XMQG  q          force  VSS   VSS   sg13_hv_nmos w=1u   l=0.6u ng=1
XMRP  q_bar      latch  VDDH  VDDH  sg13_hv_pmos w=2u   l=0.5u ng=1
XMRN  q_bar      latch  VSS   VSS   sg13_hv_nmos w=1u   l=0.6u ng=1

* ==============================================================================
* Falling-edge delay
* ==============================================================================
* Two sections of rhigh and NMOS gate capacitance, the materials of R_G and
* C_G, so the delay follows the gate time constant over corners. One section
* rises while the other falls on each edge, which cancels the inverter
* threshold to first order. About 1.9 ns at tt, 2.4 ns at ss_cold.
XRD1  q_bar      slow1  VSS   rhigh w=2u l=25u b=0                    $ 17 kohm, wide for matching
XCD1  VSS        slow1  VSS   VSS   sg13_hv_nmos w=2.5u l=4u  ng=1
XMSP1 fast1      slow1  VDDH  VDDH  sg13_hv_pmos w=2u   l=0.5u ng=1
XMSN1 fast1      slow1  VSS   VSS   sg13_hv_nmos w=1u   l=0.6u ng=1
XRD2  fast1      slow2  VSS   rhigh w=2u l=25u b=0                    $ 17 kohm, wide for matching
XCD2  VSS        slow2  VSS   VSS   sg13_hv_nmos w=2.5u l=4u  ng=1
XMSP2 late_bar   slow2  VDDH  VDDH  sg13_hv_pmos w=2u   l=0.5u ng=1
XMSN2 late_bar   slow2  VSS   VSS   sg13_hv_nmos w=1u   l=0.6u ng=1
XMSP3 late       late_bar VDDH VDDH sg13_hv_pmos w=2u   l=0.5u ng=1
XMSN3 late       late_bar VSS  VSS  sg13_hv_nmos w=1u   l=0.6u ng=1

* ==============================================================================
* Output gates
* ==============================================================================
* SER = q + late and SHU = q_bar + late_bar + force. Each output rises at once
* and falls only after the delay, so the other gate is above V_B first.
XMAP3 ser_mid    q      VDDH  VDDH  sg13_hv_pmos w=6u   l=0.5u ng=1
XMAP4 ser_bar    late   ser_mid VDDH sg13_hv_pmos w=6u  l=0.5u ng=1
XMAN3 ser_bar    q      VSS   VSS   sg13_hv_nmos w=1u   l=0.6u ng=1
XMAN4 ser_bar    late   VSS   VSS   sg13_hv_nmos w=1u   l=0.6u ng=1

XMBP3 shu_mid1   q_bar  VDDH  VDDH  sg13_hv_pmos w=9u   l=0.5u ng=1
XMBP4 shu_mid2   late_bar shu_mid1 VDDH sg13_hv_pmos w=9u l=0.5u ng=1
XMBP5 shu_bar    force  shu_mid2 VDDH sg13_hv_pmos w=9u l=0.5u ng=1
XMBN3 shu_bar    q_bar  VSS   VSS   sg13_hv_nmos w=1u   l=0.6u ng=1
XMBN4 shu_bar    late_bar VSS VSS   sg13_hv_nmos w=1u   l=0.6u ng=1
XMBN5 shu_bar    force  VSS   VSS   sg13_hv_nmos w=1u   l=0.6u ng=1

* ==============================================================================
* Drivers
* ==============================================================================
* Output stages give 185 ohm up and 110 ohm down at ss_hot, under a tenth of
* the smallest R_G (2 kohm).
XMCP1 ser_a      ser_bar VDDH VDDH  sg13_hv_pmos w=4u   l=0.5u ng=1
XMCN1 ser_a      ser_bar VSS  VSS   sg13_hv_nmos w=2u   l=0.6u ng=1
XMCP2 ser_b      ser_a  VDDH  VDDH  sg13_hv_pmos w=12u  l=0.5u ng=2
XMCN2 ser_b      ser_a  VSS   VSS   sg13_hv_nmos w=6u   l=0.6u ng=1
XMCP3 SER        ser_b  VDDH  VDDH  sg13_hv_pmos w=48u  l=0.5u ng=8
XMCN3 SER        ser_b  VSS   VSS   sg13_hv_nmos w=24u  l=0.6u ng=4

XMDP1 shu_a      shu_bar VDDH VDDH  sg13_hv_pmos w=4u   l=0.5u ng=1
XMDN1 shu_a      shu_bar VSS  VSS   sg13_hv_nmos w=2u   l=0.6u ng=1
XMDP2 shu_b      shu_a  VDDH  VDDH  sg13_hv_pmos w=12u  l=0.5u ng=2
XMDN2 shu_b      shu_a  VSS   VSS   sg13_hv_nmos w=6u   l=0.6u ng=1
XMDF  shu_b      force  VSS   VSS   sg13_hv_nmos w=1u   l=0.6u ng=1   $ holds SHU up at low VDDH
XMDP3 SHU        shu_b  VDDH  VDDH  sg13_hv_pmos w=48u  l=0.5u ng=8
XMDN3 SHU        shu_b  VSS   VSS   sg13_hv_nmos w=24u  l=0.6u ng=4

.ends leota_ls
