Leota level shifter make-before-break within one arm
* ------------------------------------------------------------------------------
* ls_overlap.sp   Series and shunt gate overlap of one arm, both edges
* ------------------------------------------------------------------------------
.include ../spice/leota_ls.spice
.include ../spice/leota_arm_tx.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vb = {0.42*vdd}
.csparam vbp = {0.42*vdd}

* ==============================================================================
* Supplies and enable
* ==============================================================================
vvddh  vddh   0  {vdd}
vvddl  vddl   0  {vddl}
vbias  vb     0  {vb}
ven    en     0  pwl(0 0 10n 0 10.1n {vddl} 50n {vddl} 50.1n 0)
xbuf   ctl    en    vddl  0  sg13g2_buf_1

xdut   ctl  vddl  vddh  0  ser  shu  leota_ls

* ==============================================================================
* Arm load: R_G into the series and shunt devices
* ==============================================================================
* Wire and rhigh as in leota_bias and leota.spice, every RF node at V_B.
cw_ser   ser    0     10f
cw_shu   shu    0     10f
xr_gs    ser    gs    0  rhigh  w=1u  l=2.4u
xr_gsh   shu    gsh   0  rhigh  w=1u  l=4.8u
xarm     vb  vb  gs  gsh  vb  0  0  leota_arm_tx

.control
save gs gsh
tran 20p 90n

* A failed measure leaves the vector as it was, so each starts at -1.
let shu_on_fall = -1
let ser_off_fall = -1
let ser_on_rise = -1
let shu_off_rise = -1
meas tran shu_on_fall  when v(gsh)=$&vbp rise=1 td=45n
meas tran ser_off_fall when v(gs)=$&vbp  fall=1 td=45n
meas tran ser_on_rise  when v(gs)=$&vbp  rise=1 td=5n
meas tran shu_off_rise when v(gsh)=$&vbp fall=1 td=5n

if shu_on_fall < 0 or ser_off_fall < 0 or ser_on_rise < 0 or shu_off_rise < 0
  echo "ls_overlap: a gate did not cross V_B"
  quit 1
end
let fall_ns = (ser_off_fall - shu_on_fall)*1e9
let rise_ns = (shu_off_rise - ser_on_rise)*1e9
let overlap_ns = min(fall_ns, rise_ns)
echo "fall_overlap_ns = $&fall_ns"
echo "rise_overlap_ns = $&rise_ns"
echo "overlap_ns = $&overlap_ns"
.endc
.end
