Leota at one fixed input power at TX, in one state
* ------------------------------------------------------------------------------
* fixed_power.sp   One power level in one state, preset or from rest
* ------------------------------------------------------------------------------
.include enables.inc
.param en_tx=1 en_rx=0

* ==============================================================================
* Power and preset
* ==============================================================================
* Available power in dBm, and the preset bias of vb with each RF node's
* offset from it. Without a preset the run starts from the operating point.
* The amplitude is sqrt(8 * 50 ohm * 1 mW * 10^(P/10)).
.param p_in=0 vb0=1.4 tstop=40n
.param off_txi=0 off_anti=0 off_rxi=0 off_tss=0 off_rss=0
.param amplitude={sqrt(0.4 * 10**(p_in/10))}

vsrc  src_tx  0   sin(0 {amplitude} 5.8g)
rtx   src_tx  tx  50
rant  ant     0   50
rrx   rx      0   50

xdut  tx rx ant en_tx en_rx vb vddh vddl 0  leota

* The operating point holds these nodes, so the blocking and bypass
* capacitors start charged to the preset instead of the bias divider's level.
.ic v(vb)={vb0}
+   v(xdut.xcore.txi)={vb0 + off_txi}   v(xdut.xcore.anti)={vb0 + off_anti}
+   v(xdut.xcore.rxi)={vb0 + off_rxi}   v(xdut.xcore.tss)={vb0 + off_tss}
+   v(xdut.xcore.rss)={vb0 + off_rss}

* Trapezoidal steps of 12.5 ps read the same compression as gear at 6 ps in
* half the time (0.974 against 0.971 dB at 22.56 dBm at tt), and node peaks
* within 4 mV. reltol stays at 1e-4, since at 1e-3 vb drifted by tens of
* mV/us with nothing conducting.
.options reltol=1e-4 trtol=70 method=trap
.tran 5p {tstop} 0 12.5p

.control
set wr_singlescale
set wr_vecnames
save src_tx ant vb xdut.xcore.txi xdut.xcore.anti xdut.xcore.rxi xdut.xcore.tss xdut.xcore.rss
+ xdut.xcore.g_ts xdut.xcore.g_tsh xdut.xcore.g_rs xdut.xcore.g_rsh
+ xdut.w_ts xdut.w_tsh xdut.w_rs xdut.w_rsh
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
let w_ts = v(xdut.w_ts)
let w_tsh = v(xdut.w_tsh)
let w_rs = v(xdut.w_rs)
let w_rsh = v(xdut.w_rsh)
wrdata point.txt src_tx ant vb txi anti rxi tss rss g_ts g_tsh g_rs g_rsh w_ts w_tsh w_rs w_rsh
.endc
.end
