Leota level shifter block bench
* ------------------------------------------------------------------------------
* ls.sp   Level shifter edges, overlap, levels and static current
* ------------------------------------------------------------------------------
.include ../spice/leota_ls.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vb   = {0.45*vdd}
.param rser = 4k
.param rshu = 8k
.csparam vddp  = {vdd}
.csparam vddlp = {vddl}

* ==============================================================================
* Supplies and input
* ==============================================================================
* The buffer has its own VDDL source, so VL carries the shifter's current only.
VH     vddh   0      {vdd}
VL     vddl   0      {vddl}
VLB    vddlb  0      {vddl}
VB     vbias  0      {vb}
VA     a      0      pwl(0 0 20n 0 20.1n {vddl} 70n {vddl} 70.1n 0)

XBUF   in a vddlb 0  sg13g2_buf_1
XDUT   in vddl vddh 0 ser shu  leota_ls

* ==============================================================================
* Gate loads
* ==============================================================================
* R_G is drawn at the typical rhigh sheet resistance of 1360 ohm per square.
XRS    ser    gser   0      rhigh w=1u l={rser/1360*1u} b=0
XMS    dser   gser   dser 0 sg13_hv_nmos w=400u l=0.45u ng=50
RSS    dser   vbias  2
XRH    shu    gshu   0      rhigh w=1u l={rshu/1360*1u} b=0
XMH    dshu   gshu   dshu 0 sg13_hv_nmos w=200u l=0.45u ng=25
RSH    dshu   vbias  2

.control
save in ser shu gser gshu vh#branch vl#branch
tran 5p 120n

let vbv  = 0.45*vddp
let vinm = 0.5*vddlp
let vmid = 0.5*vddp

* edges, from IN at half VDDL to each gate at V_B
meas tran t_in_rise  when v(in)=$&vinm rise=1
meas tran t_in_fall  when v(in)=$&vinm fall=1
meas tran t_ser_rise when v(gser)=$&vbv rise=1
meas tran t_shu_fall when v(gshu)=$&vbv fall=1
meas tran t_ser_fall when v(gser)=$&vbv fall=1
meas tran t_shu_rise when v(gshu)=$&vbv rise=1

* driver outputs at half VDDH, ahead of R_G
meas tran d_ser_rise when v(ser)=$&vmid rise=1
meas tran d_shu_fall when v(shu)=$&vmid fall=1
meas tran d_ser_fall when v(ser)=$&vmid fall=1
meas tran d_shu_rise when v(shu)=$&vmid rise=1

* settled levels and currents, IN high then IN low
meas tran ser_high  avg v(gser)      from=60n  to=69n
meas tran shu_low   avg v(gshu)      from=60n  to=69n
meas tran ih_high   avg vh#branch    from=60n  to=69n
meas tran il_high   avg vl#branch    from=60n  to=69n
meas tran ser_low   avg v(gser)      from=110n to=119n
meas tran shu_high  avg v(gshu)      from=110n to=119n
meas tran ih_low    avg vh#branch    from=110n to=119n
meas tran il_low    avg vl#branch    from=110n to=119n

* overlap: falling gate at V_B after the rising one. hold: falling driver
* output after the rising one. margin: falling driver output after the other
* gate has passed V_B, which make-before-break needs positive.
let ser_rise_ns = (t_ser_rise - t_in_rise)*1e9
let shu_fall_ns = (t_shu_fall - t_in_rise)*1e9
let ser_fall_ns = (t_ser_fall - t_in_fall)*1e9
let shu_rise_ns = (t_shu_rise - t_in_fall)*1e9
let overlap_on_ns  = (t_shu_fall - t_ser_rise)*1e9
let overlap_off_ns = (t_ser_fall - t_shu_rise)*1e9
let hold_on_ns  = (d_shu_fall - d_ser_rise)*1e9
let hold_off_ns = (d_ser_fall - d_shu_rise)*1e9
let hold_on_margin_ns  = (d_shu_fall - t_ser_rise)*1e9
let hold_off_margin_ns = (d_ser_fall - t_shu_rise)*1e9
let ser_fall_less_rise_ns = ser_fall_ns - ser_rise_ns
let idd_high_ua  = -ih_high*1e6
let idd_low_ua   = -ih_low*1e6
let iddl_high_ua = -il_high*1e6
let iddl_low_ua  = -il_low*1e6
let ser_high_v = ser_high
let ser_low_v  = ser_low
let shu_high_v = shu_high
let shu_low_v  = shu_low

echo "ser_rise_ns = $&ser_rise_ns"
echo "shu_fall_ns = $&shu_fall_ns"
echo "ser_fall_ns = $&ser_fall_ns"
echo "shu_rise_ns = $&shu_rise_ns"
echo "overlap_on_ns = $&overlap_on_ns"
echo "overlap_off_ns = $&overlap_off_ns"
echo "hold_on_ns = $&hold_on_ns"
echo "hold_off_ns = $&hold_off_ns"
echo "hold_on_margin_ns = $&hold_on_margin_ns"
echo "hold_off_margin_ns = $&hold_off_margin_ns"
echo "ser_fall_less_rise_ns = $&ser_fall_less_rise_ns"
echo "idd_high_ua = $&idd_high_ua"
echo "idd_low_ua = $&idd_low_ua"
echo "iddl_high_ua = $&iddl_high_ua"
echo "iddl_low_ua = $&iddl_low_ua"
echo "ser_high_v = $&ser_high_v"
echo "ser_low_v = $&ser_low_v"
echo "shu_high_v = $&shu_high_v"
echo "shu_low_v = $&shu_low_v"
.endc
.end
