Leota switch device figures
* ------------------------------------------------------------------------------
* device.sp   sg13_hv_nmos switch figures per um of width
* ------------------------------------------------------------------------------
* Every figure is taken from a 100 um device of twenty 5 um fingers at
* L = 0.45 um, with source and drain at V_B = k*vdd.  Junction areas are left
* at zero, so the kit subcircuit computes as/ad/ps/pd from ng; the as/ad it used
* are printed to show that the junctions are present.

.param w_test = 100u
.param ng_test = 20
.param r_float = 100k

* ==============================================================================
* Test cell, one per k
* ==============================================================================
* ron  : on, gate at vdd, 1 mV of drain step, low-frequency conductance
* coff : off, gate floating through r_float at 0 V, drain to source at 5.8 GHz
* cjd  : off, gate held at 0 V, drain to body (junction only)
* cjs  : off, gate held at 0 V, source to body
* con  : on, gate floating at vdd, drain and source together to body
.subckt figures vbias=1.5
* on-resistance
Xron   dr  gr  sr  br  sg13_hv_nmos w={w_test} l=0.45u ng={ng_test}
Vron_g gr  0   {vdd}
Vron_d dr  0   dc {vbias} ac 1
Vron_s sr  0   {vbias}
Vron_b br  0   0

* off-capacitance, gate floating
Xoff   do  go  so  bo  sg13_hv_nmos w={w_test} l=0.45u ng={ng_test}
Roff_g go  0   {r_float}
Voff_d do  0   dc {vbias} ac 1
Voff_s so  0   {vbias}
Voff_b bo  0   0

* junctions, drain side and source side
Xjd    dj  0   sj  bj  sg13_hv_nmos w={w_test} l=0.45u ng={ng_test}
Vjd_d  dj  0   dc {vbias} ac 1
Vjd_s  sj  0   {vbias}
Vjd_b  bj  0   0
Xjs    dk  0   sk  bk  sg13_hv_nmos w={w_test} l=0.45u ng={ng_test}
Vjs_d  dk  0   {vbias}
Vjs_s  sk  0   dc {vbias} ac 1
Vjs_b  bk  0   0

* on device to body, gate floating at vdd
Xon    dn  gn  sn  bn  sg13_hv_nmos w={w_test} l=0.45u ng={ng_test}
Ron_g  gn  gsup {r_float}
Von_g  gsup 0  {vdd}
Von_d  dn  0   dc {vbias} ac 1
Von_s  sn  0   dc {vbias} ac 1
Von_b  bn  0   0
.ends

X042 figures vbias={0.42*vdd}
X045 figures vbias={0.45*vdd}
X050 figures vbias={0.50*vdd}

* ==============================================================================
* Measurement
* ==============================================================================
.control
op
let area_s = @n.x045.xjd.nsg13_hv_nmos[as]
let area_d = @n.x045.xjd.nsg13_hv_nmos[ad]
let cjs_op = @n.x045.xjd.nsg13_hv_nmos[cjs]
let as_pm2 = area_s*1e12
let ad_pm2 = area_d*1e12
let cjs_op_ff = cjs_op*1e15
echo "as_k045_um2 = $&as_pm2"
echo "ad_k045_um2 = $&ad_pm2"
echo "cjs_op_k045_ff = $&cjs_op_ff"

ac lin 1 1k 1k
foreach tag 042 045 050
  let gon = real(i(v.x{$tag}.vron_s))
  let ronw = 1/gon*100
  echo "ron_w_k{$tag} = $&ronw"
end

ac lin 1 5.8g 5.8g
let omega = 2*pi*5.8e9
let cscale = 1e15/(omega*100)
let gscale = 1e6/100
foreach tag 042 045 050
  let yoff_d = -i(v.x{$tag}.voff_d)
  let yoff_s = i(v.x{$tag}.voff_s)
  let coff = imag(yoff_s)*cscale
  let csh_off = imag(yoff_d - yoff_s)*cscale
  let cjd = imag(i(v.x{$tag}.vjd_b))*cscale
  let cjs = imag(i(v.x{$tag}.vjs_b))*cscale
  let cj = (cjd + cjs)/2
  let gj = real(i(v.x{$tag}.vjd_b) + i(v.x{$tag}.vjs_b))*gscale/2
  let con = imag(i(v.x{$tag}.von_b))*cscale
  let cch = con - cjd - cjs
  let gch = real(i(v.x{$tag}.von_b))*gscale - 2*gj
  echo "coff_k{$tag} = $&coff"
  echo "csh_off_k{$tag} = $&csh_off"
  echo "cjd_k{$tag} = $&cjd"
  echo "cjs_k{$tag} = $&cjs"
  echo "cj_k{$tag} = $&cj"
  echo "gj_k{$tag} = $&gj"
  echo "cch_k{$tag} = $&cch"
  echo "gch_k{$tag} = $&gch"
end
.endc
.end
