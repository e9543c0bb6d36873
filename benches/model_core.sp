Leota core admittances at 5.8 GHz for the model fit
* ------------------------------------------------------------------------------
* model_core.sp   Core and spiral AC runs for the model fit
* ------------------------------------------------------------------------------
.include ../spice/leota_core.spice
.include ../spice/leota_wells.spice
.include ../spice/leota_ind.spice

* ==============================================================================
* Core with gate drives held
* ==============================================================================
* The model bench sets vg_low after the template: the TX series gate 0.3 V
* below VDDH, where the fall in channel conductance gives the threshold.
.param vg_low = {vdd - 0.3}
.csparam vhigh = {vdd}
.csparam vlow  = {vg_low}

vvddh  vddh  0  {vdd}
vdts   dts   0  0
vdtsh  dtsh  0  {vdd}
vdrs   drs   0  0
vdrsh  drsh  0  {vdd}
xdut   txp rxp antp dts dtsh drs drsh vb vddh 0
+      w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh  leota_core
xwells w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh 0  leota_wells
* Each port is a source behind 50 ohm, driven one at a time.
vst   st   0  dc 0  ac 0
vsa   sa   0  dc 0  ac 0
vsr   sr   0  dc 0  ac 0
rst   st   txp   50
rsa   sa   antp  50
rsr   sr   rxp   50

* ==============================================================================
* Spiral alone
* ==============================================================================
vsi   si   0  dc 0  ac 0
vso   so   0  dc 0  ac 0
rsi   si   ia  50
rso   so   ib  50
xind  ia  ib  0  leota_ind  rsh={tm2_rsh}

* ==============================================================================
* Runs
* ==============================================================================
* One table per state and driven port, each with every probed node.
.control
set wr_singlescale
set wr_vecnames
op
let vbias = v(vb)
echo "vbias_v = $&vbias"

* iso
foreach port st sa sr
  alter v$port ac = 1
  ac lin 1 5.8g 5.8g
  wrdata core_iso_{$port}.txt v(st) v(sa) v(sr) v(txp) v(antp) v(rxp) v(xdut.txi) v(xdut.anti) v(xdut.rxi)
  alter v$port ac = 0
end
* tx
alter vdts dc = $&vhigh
alter vdtsh dc = 0
foreach port st sa sr
  alter v$port ac = 1
  ac lin 1 5.8g 5.8g
  wrdata core_tx_{$port}.txt v(st) v(sa) v(sr) v(txp) v(antp) v(rxp) v(xdut.txi) v(xdut.anti) v(xdut.rxi)
  alter v$port ac = 0
end
* txlow
alter vdts dc = $&vlow
foreach port st sa sr
  alter v$port ac = 1
  ac lin 1 5.8g 5.8g
  wrdata core_txlow_{$port}.txt v(st) v(sa) v(sr) v(txp) v(antp) v(rxp) v(xdut.txi) v(xdut.anti) v(xdut.rxi)
  alter v$port ac = 0
end
* rx
alter vdts dc = 0
alter vdtsh dc = $&vhigh
alter vdrs dc = $&vhigh
alter vdrsh dc = 0
foreach port st sa sr
  alter v$port ac = 1
  ac lin 1 5.8g 5.8g
  wrdata core_rx_{$port}.txt v(st) v(sa) v(sr) v(txp) v(antp) v(rxp) v(xdut.txi) v(xdut.anti) v(xdut.rxi)
  alter v$port ac = 0
end
* Spiral
foreach port si so
  alter v$port ac = 1
  ac lin 1 5.8g 5.8g
  wrdata spiral_{$port}.txt v(si) v(so) v(ia) v(ib)
  alter v$port ac = 0
end
.endc
.end
