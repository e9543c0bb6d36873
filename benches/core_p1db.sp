Leota core compression TX to ANT at ss_hot
* ------------------------------------------------------------------------------
* core_p1db.sp   Core input P1dB from a stepped 5.8 GHz tone
* ------------------------------------------------------------------------------
.include ../spice/leota_core.spice
.include ../spice/leota_wells.spice
.include ../spice/leota_ind.spice

* ==============================================================================
* Switch in the TX state with spirals, pads and wire loads
* ==============================================================================
cpad_tx   tx    0  30f
cpad_rx   rx    0  30f
cpad_ant  ant   0  30f
xind_tx   tx    txp   0  leota_ind
xind_rx   rx    rxp   0  leota_ind
xind_ant  ant   antp  0  leota_ind
cw_txp    txp   0  35f
cw_rxp    rxp   0  35f
cw_antp   antp  0  35f

vvddh  vddh  0  {vdd}
vdts   dts   0  {vdd}
vdtsh  dtsh  0  0
vdrs   drs   0  0
vdrsh  drsh  0  {vdd}
xdut   txp rxp antp dts dtsh drs drsh vb vddh 0
+      w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh  leota_core
xwells w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh 0  leota_wells
* ==============================================================================
* Stepped tone, 50 ohm source and loads
* ==============================================================================
* Available power steps every 50 ns: 8, 14, 17, 19, 20, 21 dBm.  Each step
* rises over 2 ns and the bias nodes then have 48 ns, about two R_B*C_B, to
* follow the rectified junction current; the last 12 cycles are fitted.
.param f0 = 5.8g
.param a08 = {sqrt(8*50*1e-3*pwr(10, 0.8))}
.param a14 = {sqrt(8*50*1e-3*pwr(10, 1.4))}
.param a17 = {sqrt(8*50*1e-3*pwr(10, 1.7))}
.param a19 = {sqrt(8*50*1e-3*pwr(10, 1.9))}
.param a20 = {sqrt(8*50*1e-3*pwr(10, 2.0))}
.param a21 = {sqrt(8*50*1e-3*pwr(10, 2.1))}
bsrc  src  0  v = pwl(time, 0, 0, 2n, {a08}, 50n, {a08}, 52n, {a14}, 100n, {a14},
+                 102n, {a17}, 150n, {a17}, 152n, {a19}, 200n, {a19},
+                 202n, {a20}, 250n, {a20}, 252n, {a21}, 300n, {a21})
+                 * sin(2*3.14159265*{f0}*time)
rsrc  src  tx   50
rant  ant  0    50
rrx   rx   0    50

.tran 2p 300n 0 5p

* ==============================================================================
* Gain per step from sin/cos fits over whole cycles
* ==============================================================================
.control
save src ant xdut.txi xdut.anti
run
let txi = v(xdut.txi)
let anti = v(xdut.anti)
linearize src ant txi anti
let w0 = 2*pi*5.8e9
let cyc = 1/5.8e9
let tstep = time[1] - time[0]
let s_ant = ant*sin(w0*time)
let c_ant = ant*cos(w0*time)
let s_src = src*sin(w0*time)
let c_src = src*cos(w0*time)

* The node minima are reported for the last step below the 1 dB point.
* p_fwd_dbm is where txi first falls 0.45 V below VSS, the junction forward
* drop at 85 C, interpolated between steps.
let g_first = 0
let p_prev = 0
let g_prev = 0
let t_prev = 0
let a_prev = 0
let p1db = 0
let p_fwd = 0
let txi_low = 0
let anti_low = 0
let step = 1
foreach pdbm 8 14 17 19 20 21
  let t_end = step*50e-9
  let i_hi = floor(t_end/tstep) - 1
  let i_lo = i_hi - floor(12*cyc/tstep) + 1
  let sa = mean(s_ant[i_lo,i_hi])
  let ca = mean(c_ant[i_lo,i_hi])
  let ss = mean(s_src[i_lo,i_hi])
  let cs = mean(c_src[i_lo,i_hi])
  let gain = 10*log10((sa^2 + ca^2)/(ss^2 + cs^2)*4)
  let tmin = vecmin(txi[i_lo,i_hi])
  let amin = vecmin(anti[i_lo,i_hi])
  if step = 1
    let g_first = gain
  end
  let comp = g_first - gain
  echo "gain_db_p{$pdbm} = $&gain"
  echo "txi_min_v_p{$pdbm} = $&tmin"
  echo "anti_min_v_p{$pdbm} = $&amin"
  if tmin <= -0.45
    if p_fwd = 0
      let p_fwd = p_prev + ($pdbm - p_prev)*(t_prev + 0.45)/(t_prev - tmin)
    end
  end
  if comp >= 1
    if p1db = 0
      let c_prev = g_first - g_prev
      let p1db = p_prev + ($pdbm - p_prev)*(1 - c_prev)/(comp - c_prev)
      let txi_low = t_prev
      let anti_low = a_prev
    end
  end
  let p_prev = $pdbm
  let g_prev = gain
  let t_prev = tmin
  let a_prev = amin
  let step = step + 1
end
* No 1 dB point inside the steps: report the top step as a lower bound.
if p1db = 0
  echo "p1db_above_top_step = 1"
  let p1db = 21
  let txi_low = tmin
  let anti_low = amin
end
echo "p1db_in_dbm = $&p1db"
echo "p_fwd_dbm = $&p_fwd"
echo "txi_min_v = $&txi_low"
echo "anti_min_v = $&anti_low"
.endc
.end
