Leota core body forms against the spiral size, TX state
* ------------------------------------------------------------------------------
* body_forms.sp   Well and ring forms of the switch devices
* ------------------------------------------------------------------------------
.include ../spice/leota_core.spice
.include ../spice/leota_wells.spice
.include ../spice/leota_ind.spice

* ==============================================================================
* Forms
* ==============================================================================
* form  wells                        rings
*   1   none, every well net on VSS  left to their rhigh
*   2   leota_wells                  on VDDH
*   3   leota_wells                  through their rhigh, as drawn
*   4   leota_wells_margin           through their rhigh
*   5   leota_wells_margin           on VDDH
.param form=3 dout_um=215 tone_dbm=0
.param tone_v={sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}

xcore  txp rxp antp dts dtsh drs drsh vb vddh 0
+      w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh  leota_core

* The form number is carried as a node voltage, so the post script reads the
* form from the run's own table.
vform  form_id  0  {form}

* The ties are 0 V sources, so every form keeps the well and ring node names
* that the post script reads.
.if (form == 1)
vw_ts   w_ts   0  0
vw_tsh  w_tsh  0  0
vw_rs   w_rs   0  0
vw_rsh  w_rsh  0  0
.elseif (form == 2 || form == 3)
xwells  w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh 0  leota_wells
.else
xwells  w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh 0  leota_wells_margin
.endif

.if (form == 2 || form == 5)
vn_ts   n_ts   vddh  0
vn_tsh  n_tsh  vddh  0
vn_rs   n_rs   vddh  0
vn_rsh  n_rsh  vddh  0
.endif

* ==============================================================================
* Pads, spirals and top-level wiring
* ==============================================================================
cpad_tx   tx    0  30f
cpad_rx   rx    0  30f
cpad_ant  ant   0  30f
xind_tx   tx    txp   0  leota_ind  rsh={tm2_rsh}  dout={dout_um*1e-6}
xind_rx   rx    rxp   0  leota_ind  rsh={tm2_rsh}  dout={dout_um*1e-6}
xind_ant  ant   antp  0  leota_ind  rsh={tm2_rsh}  dout={dout_um*1e-6}
cw_txp    txp   0  15f
cw_rxp    rxp   0  15f
cw_antp   antp  0  15f

* ==============================================================================
* TX state drives, as the level-shifter outputs ahead of R_G
* ==============================================================================
vvddh  vddh  0  {vdd}
vdts   dts   0  {vdd}
vdtsh  dtsh  0  0
vdrs   drs   0  0
vdrsh  drsh  0  {vdd}

* ==============================================================================
* Ports: TX 1, ANT 2, RX 3
* ==============================================================================
* A port source keeps its 50 ohm in the transient, so the TX port is also
* the tone's source.
vp_tx   tx   0  dc 0  ac 1  sin(0 {tone_v} 5.8g)  portnum 1  z0 50
vp_ant  ant  0  dc 0  ac 1  portnum 2  z0 50
vp_rx   rx   0  dc 0  ac 1  portnum 3  z0 50

.control
set wr_singlescale
set wr_vecnames
set noaskquit

* ==============================================================================
* Spiral sweep
* ==============================================================================
* Index 16 of the 5 to 6 GHz sweep is 5.8 GHz. The best spiral has the least
* loss with ANT return loss of at least 10 dB. The post script makes the same
* choice from the tables and fails if the tones ran at another spiral.
let best_um = 0
let best_il = 1e3
foreach size 150 160 170 180 190 200 210 220 230 240 250 260 270 280 290 300 310 320
  alterparam dout_um = $size
  reset
  sp lin 21 5e9 6e9
  wrdata sp_dout_{$size}.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
  let il = -db(S_2_1[16])
  let rl = vecmin(-db(S_2_2))
  if rl >= 10
    if il < best_il
      let best_il = il
      let best_um = $size
    end
  end
end

* ==============================================================================
* Tones at the best spiral
* ==============================================================================
* Each tone starts from the operating point. The 0 dBm run is the small-signal
* reference of the compression, so both gains carry the same time step.
if best_um = 0
  echo "error: no spiral reaches 10 dB of ANT return loss"
  quit 1
end
alterparam dout_um = $&best_um
save form_id tx ant i(vp_tx) xcore.txi xcore.anti xcore.rxi xcore.tss xcore.rss
+ w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh
foreach level 0 17
  alterparam tone_dbm = $level
  reset
  tran 5p 30n 0 6p
  let form = v(form_id)
  let dout_um = 0*time + best_um
  let source = v(tx) - 50*i(vp_tx)
  let txi = v(xcore.txi)
  let anti = v(xcore.anti)
  let rxi = v(xcore.rxi)
  let tss = v(xcore.tss)
  let rss = v(xcore.rss)
  wrdata tone_{$level}dbm.txt form dout_um source ant txi anti rxi tss rss
  + w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh
end
.endc
.end
