Leota TX to ANT at one fixed input power from a preset bias
* ------------------------------------------------------------------------------
* p1db_point.sp   One power level of the steady P1dB search
* ------------------------------------------------------------------------------
.include enables.inc
.param en_tx=1 en_rx=0

* ==============================================================================
* Search point
* ==============================================================================
* The search sets these after the template: available power in dBm, trial
* bias of vb, and each RF node's offset from it carried over from the last
* run. The amplitude is sqrt(8 * 50 ohm * 1 mW * 10^(P/10)).
.param p_in=0 vb0=1.4 tstop=40n
.param off_txi=0 off_anti=0 off_rxi=0 off_tss=0 off_rss=0
.param amplitude={sqrt(0.4 * 10**(p_in/10))}

vsrc  src_tx  0   sin(0 {amplitude} 5.8g)
rtx   src_tx  tx  50
rant  ant     0   50
rrx   rx      0   50

xdut  tx rx ant en_tx en_rx vb vddh vddl 0  leota

* The operating point holds these nodes, so the blocking and bypass
* capacitors start charged to the trial bias instead of the bias divider's.
.ic v(vb)={vb0}
+   v(xdut.xcore.txi)={vb0 + off_txi}   v(xdut.xcore.anti)={vb0 + off_anti}
+   v(xdut.xcore.rxi)={vb0 + off_rxi}   v(xdut.xcore.tss)={vb0 + off_tss}
+   v(xdut.xcore.rss)={vb0 + off_rss}

* With reltol 1e-3, vb drifted by -67 mV/us at 0 dBm at ss_hot with no
* conduction, a Newton error and not the circuit, so the search would settle
* 0.2 V low. reltol stays at 1e-4 and trtol 70 keeps the time step of 1e-3.
.options reltol=1e-4 trtol=70
.tran 5p {tstop} 0 6p

.control
set wr_singlescale
set wr_vecnames
save src_tx ant vb xdut.xcore.txi xdut.xcore.anti xdut.xcore.rxi xdut.xcore.tss xdut.xcore.rss
run
let txi = v(xdut.xcore.txi)
let anti = v(xdut.xcore.anti)
let rxi = v(xdut.xcore.rxi)
let tss = v(xdut.xcore.tss)
let rss = v(xdut.xcore.rss)
wrdata point.txt src_tx ant vb txi anti rxi tss rss
.endc
.end
