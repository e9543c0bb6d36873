Leota level shifter power-up and VDDL loss
* ------------------------------------------------------------------------------
* ls_powerup.sp   Level shifter with VDDL absent or lost
* ------------------------------------------------------------------------------
.include ../spice/leota_ls.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam vddp = {vdd}

* ==============================================================================
* Arm gates behind R_G, RF nodes at 0.45 of the local VDDH
* ==============================================================================
.subckt arm_gates ser shu vddh
EVB    vbias  0      vddh 0 0.45
XRS    ser    gser   0      rhigh w=1u l={4000/1360*1u} b=0
XMS    dser   gser   dser 0 sg13_hv_nmos w=400u l=0.45u ng=50
RSS    dser   vbias  2
XRH    shu    gshu   0      rhigh w=1u l={8000/1360*1u} b=0
XMH    dshu   gshu   dshu 0 sg13_hv_nmos w=200u l=0.45u ng=25
RSH    dshu   vbias  2
.ends arm_gates

* ==============================================================================
* VDDH ramps of 1 us and 1 ms with VDDL at 0, IN low and IN high
* ==============================================================================
VHF    vddhf  0      pwl(0 0 10u 0 11u {vdd})
VHS    vddhs  0      pwl(0 0 10u 0 1.01m {vdd})
* With VDDL at 0 a high buffer input still leaves IN at 0.
VL0    vddl0  0      0
VAH    ahigh  0      {vddl}

XB1    in1 0     vddl0 0  sg13g2_buf_1
X1     in1 vddl0 vddhf 0 ser1 shu1  leota_ls
XG1    ser1 shu1 vddhf    arm_gates
XB2    in2 ahigh vddl0 0  sg13g2_buf_1
X2     in2 vddl0 vddhf 0 ser2 shu2  leota_ls
XG2    ser2 shu2 vddhf    arm_gates
XB3    in3 0     vddl0 0  sg13g2_buf_1
X3     in3 vddl0 vddhs 0 ser3 shu3  leota_ls
XG3    ser3 shu3 vddhs    arm_gates
XB4    in4 ahigh vddl0 0  sg13g2_buf_1
X4     in4 vddl0 vddhs 0 ser4 shu4  leota_ls
XG4    ser4 shu4 vddhs    arm_gates

* ==============================================================================
* VDDL lost in TX: IN high, VDDL falls to 0 in 100 ns
* ==============================================================================
VH5    vddh5  0      {vdd}
VL5    vddl5  0      pwl(0 {vddl} 20u {vddl} 20.1u 0)
XB5    in5 vddl5 vddl5 0  sg13g2_buf_1
X5     in5 vddl5 vddh5 0 ser5 shu5  leota_ls
XG5    ser5 shu5 vddh5    arm_gates

.control
save vddhf vddhs vddl5 xg1.gser xg1.gshu xg2.gser xg2.gshu xg3.gser xg3.gshu xg4.gser xg4.gshu xg5.gser xg5.gshu
tran 10n 1.2m 0 200n

* worst series gate over each ramp, absolute and above its RF node bias, and
* how far each shunt gate trails VDDH once VDDH is above 1.5 V
let upf = v(vddhf) gt 1.5
let ups = v(vddhs) gt 1.5
let s1 = vecmax(v(xg1.gser))
let s2 = vecmax(v(xg2.gser))
let s3 = vecmax(v(xg3.gser))
let s4 = vecmax(v(xg4.gser))
let s12 = s1*(s1 ge s2) + s2*(s1 lt s2)
let s34 = s3*(s3 ge s4) + s4*(s3 lt s4)
let ser_ramp = s12*(s12 ge s34) + s34*(s12 lt s34)
let o1 = vecmax(v(xg1.gser) - 0.45*v(vddhf))
let o2 = vecmax(v(xg2.gser) - 0.45*v(vddhf))
let o3 = vecmax(v(xg3.gser) - 0.45*v(vddhs))
let o4 = vecmax(v(xg4.gser) - 0.45*v(vddhs))
let o12 = o1*(o1 ge o2) + o2*(o1 lt o2)
let o34 = o3*(o3 ge o4) + o4*(o3 lt o4)
let ser_over = o12*(o12 ge o34) + o34*(o12 lt o34)
let l1 = vecmax((v(vddhf) - v(xg1.gshu))*upf)
let l2 = vecmax((v(vddhf) - v(xg2.gshu))*upf)
let l3 = vecmax((v(vddhs) - v(xg3.gshu))*ups)
let l4 = vecmax((v(vddhs) - v(xg4.gshu))*ups)
let l12 = l1*(l1 ge l2) + l2*(l1 lt l2)
let l34 = l3*(l3 ge l4) + l4*(l3 lt l4)
let shu_lag = l12*(l12 ge l34) + l34*(l12 lt l34)

meas tran shu_end1 find v(xg1.gshu) at=1.19m
meas tran shu_end2 find v(xg2.gshu) at=1.19m
meas tran shu_end3 find v(xg3.gshu) at=1.19m
meas tran shu_end4 find v(xg4.gshu) at=1.19m
let e12 = shu_end1*(shu_end1 le shu_end2) + shu_end2*(shu_end1 gt shu_end2)
let e34 = shu_end3*(shu_end3 le shu_end4) + shu_end4*(shu_end3 gt shu_end4)
let shu_ramp = e12*(e12 le e34) + e34*(e12 gt e34)

* TX state before the loss, then 1 us after it
meas tran ser_tx    find v(xg5.gser) at=19u
meas tran shu_tx    find v(xg5.gshu) at=19u
meas tran ser_lost  max  v(xg5.gser) from=21u to=1.19m
meas tran shu_lost  min  v(xg5.gshu) from=21u to=1.19m
let vbv = 0.45*vddp
meas tran t_vddl_gone when v(vddl5)=0.7 fall=1
meas tran t_shu_up   when v(xg5.gshu)=$&vbv rise=1 from=19u
meas tran t_ser_down when v(xg5.gser)=$&vbv fall=1 from=19u

* An error is a series gate above 0.1 VDDH or a shunt gate more than 0.1 VDDH
* below VDDH, in any of the checks above.
let errors = 0
let errors = errors + (ser_ramp gt 0.1*vddp)
let errors = errors + (shu_lag  gt 0.1*vddp)
let errors = errors + (shu_ramp lt 0.9*vddp)
let errors = errors + (ser_tx   lt 0.9*vddp)
let errors = errors + (shu_tx   gt 0.1*vddp)
let errors = errors + (ser_lost gt 0.1*vddp)
let errors = errors + (shu_lost lt 0.9*vddp)

let ser_ramp_max_v = ser_ramp
let ser_ramp_over_vb_v = ser_over
let shu_ramp_lag_v = shu_lag
let shu_ramp_end_v = shu_ramp
let ser_lost_max_v = ser_lost
let shu_lost_min_v = shu_lost
let powerup_errors = errors
let lost_overlap_ns = (t_ser_down - t_shu_up)*1e9
let lost_detect_ns  = (t_shu_up - t_vddl_gone)*1e9
echo "ser_ramp_max_v = $&ser_ramp_max_v"
echo "ser_ramp_over_vb_v = $&ser_ramp_over_vb_v"
echo "shu_ramp_lag_v = $&shu_ramp_lag_v"
echo "shu_ramp_end_v = $&shu_ramp_end_v"
echo "ser_lost_max_v = $&ser_lost_max_v"
echo "shu_lost_min_v = $&shu_lost_min_v"
echo "lost_detect_ns = $&lost_detect_ns"
echo "lost_overlap_ns = $&lost_overlap_ns"
echo "powerup_errors = $&powerup_errors"
.endc
.end
