Leota with the PA transmitting 14 dBm through TX, RX and isolate
* ------------------------------------------------------------------------------
* hot.sp   Device stress with 14 dBm at TX in every state
* ------------------------------------------------------------------------------
.include clocked.inc

* ==============================================================================
* Mode sequence: ISO, TX, RX, TX, ISO
* ==============================================================================
.param rst_release=20n rst_fall=1 rst_rise=1.1 first=62.5n hold=62.5n
.param e0={first+1n} e1={e0+hold} e2={e1+hold} e3={e2+hold}
.param tstop={first+4*hold}
vmode0 mode0_src 0 pwl(0 0 {e0} 0 {e0+100p} {vddl} {e1} {vddl} {e1+100p} 0 {e2} 0 {e2+100p} {vddl} {e3} {vddl} {e3+100p} 0)
vmode1 mode1_src 0 pwl(0 0 {e1} 0 {e1+100p} {vddl} {e2} {vddl} {e2+100p} 0)

* ==============================================================================
* 14 dBm available at TX, 5.8 GHz
* ==============================================================================
.param tone_v={sqrt(8*50*1e-3*pwr(10, 14/10))}
vtx   src_tx  0  sin(0 {tone_v} 5.8g)
rtx   src_tx  tx   50
rant  ant     0    50
rrx   rx      0    50

* reltol 1e-3 let vb drift by tens of mV over the run. reltol stays at 1e-4
* with trtol 70, which ngspice cuts to 1 when XSPICE devices are present
* unless xtrtol is set. hot keeps gear at 6 ps, unlike trap.inc, because
* stress and lowest txi are the extremes of the raw samples, which a 12.5 ps
* step would miss by up to 2.6% of the swing.
.options reltol=1e-4 trtol=70
.tran 5p {tstop} 0 6p

.control
set xtrtol=70
set wr_singlescale
set wr_vecnames

* ngspice's save takes no internal node of an OSDI device by name, so the
* whole set is kept for the junction bodies below, some 900 vectors.
save all
run
let txi = v(xdut.xcore.txi)
let anti = v(xdut.xcore.anti)
let rxi = v(xdut.xcore.rxi)
let tss = v(xdut.xcore.tss)
let rss = v(xdut.xcore.rss)
let g_ts = v(xdut.xcore.g_ts)
let g_tsh = v(xdut.xcore.g_tsh)
let g_rs = v(xdut.xcore.g_rs)
let g_rsh = v(xdut.xcore.g_rsh)
let dts = v(xdut.dts)
let dtsh = v(xdut.dtsh)
let drs = v(xdut.drs)
let drsh = v(xdut.drsh)

* ==============================================================================
* Junction bodies of the switch devices
* ==============================================================================
* The body under each drain (body_*_d) and source (body_*_s) junction. The
* PSP card drops the internal nodes SI and DI, whose resistors are zero,
* and ngspice then names the nodes that remain in the declared order of
* all of them, two places early. The vector it calls #bi is the drain
* junction's body BD and #bp the source junction's BS, as a DC run that
* forward-biased one junction at a time showed. Drain and source follow
* the instance lines of the arms.
let body_m_ts_d  = v(n.xdut.xcore.xarm_tx.xm_ts.nsg13_hv_nmos#bi)
let body_m_ts_s  = v(n.xdut.xcore.xarm_tx.xm_ts.nsg13_hv_nmos#bp)
let body_m_tsh_d = v(n.xdut.xcore.xarm_tx.xm_tsh.nsg13_hv_nmos#bi)
let body_m_tsh_s = v(n.xdut.xcore.xarm_tx.xm_tsh.nsg13_hv_nmos#bp)
let body_m_rs_d  = v(n.xdut.xcore.xarm_rx.xm_rs.nsg13_hv_nmos#bi)
let body_m_rs_s  = v(n.xdut.xcore.xarm_rx.xm_rs.nsg13_hv_nmos#bp)
let body_m_rsh_d = v(n.xdut.xcore.xarm_rx.xm_rsh.nsg13_hv_nmos#bi)
let body_m_rsh_s = v(n.xdut.xcore.xarm_rx.xm_rsh.nsg13_hv_nmos#bp)

wrdata hot.txt mode1 mode0 rst_n ant vb vddh txi anti rxi tss rss g_ts g_tsh g_rs g_rsh dts dtsh drs drsh
+ body_m_ts_d body_m_ts_s body_m_tsh_d body_m_tsh_s body_m_rs_d body_m_rs_s body_m_rsh_d body_m_rsh_s
.endc
.end
