Leota core TX to ANT under a rising 5.8 GHz tone for the model's compression fit
* ------------------------------------------------------------------------------
* model_ramp.sp   Core power ramp in the TX state
* ------------------------------------------------------------------------------
.include ../spice/leota_core.spice
.include ../spice/leota_wells.spice
.include ../spice/leota_ind.spice

* ==============================================================================
* Core in the TX state with pads, spirals and wire loads
* ==============================================================================
cpad_tx   tx    0  30f
cpad_rx   rx    0  30f
cpad_ant  ant   0  30f
xind_tx   tx    txp   0  leota_ind  rsh={tm2_rsh}
xind_rx   rx    rxp   0  leota_ind  rsh={tm2_rsh}
xind_ant  ant   antp  0  leota_ind  rsh={tm2_rsh}
cw_txp    txp   0  15f
cw_rxp    rxp   0  15f
cw_antp   antp  0  15f

vvddh  vddh  0  {vdd}
vdts   dts   0  {vdd}
vdtsh  dtsh  0  0
vdrs   drs   0  0
vdrsh  drsh  0  {vdd}
xdut   txp rxp antp dts dtsh drs drsh vb vddh 0
+      w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh  leota_core
xwells w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh 0  leota_wells
* ==============================================================================
* Ramp
* ==============================================================================
* Available power rises linearly in dB from p_start to p_stop over tramp.  The
* ramp starts from the operating point and is over long before the divider
* behind vb (microseconds) can move, so vb stays at its small-signal level and
* only the RF nodes follow the rectified junction current, within their own
* R_B*C_B.  The curve is the one at the start of a burst, not the settled one
* of the p1db bench, whose bias has risen with power.
* The ramp stops at 25 dBm.  Above about 25.5 dBm at tt the n-well ring of
* M_TS, which follows its well, forward-biases to the substrate and the
* time step collapses.  The fit extrapolates where the ramp compresses
* less than 1 dB (tt, sf_cold, ff_cold).
.param p_start=-6 p_stop=25 tramp=40n
.param a_stop={sqrt(0.4*10**(p_stop/10))}
.param growth={log(10)*(p_stop - p_start)/20/tramp}
bsrc  src  0  v = {a_stop}*exp({growth}*(time - {tramp}))*sin(2*3.14159265358979*5.8g*time)
rsrc  src  tx   50
rant  ant  0    50
rrx   rx   0    50

.options trtol=70
.tran 5p {tramp} 0 6p

.control
set wr_singlescale
set wr_vecnames
save src ant
run
wrdata ramp.txt src ant
.endc
.end
