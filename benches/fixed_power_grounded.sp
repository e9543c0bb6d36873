Leota copy with its RF nodes at ground, TX to ANT at one fixed input power
* ------------------------------------------------------------------------------
* fixed_power_grounded.sp   One power level of the grounded copy in TX
* ------------------------------------------------------------------------------
.include enables.inc
.param en_tx=1 en_rx=0

* ==============================================================================
* Power and preset
* ==============================================================================
* Available power in dBm, and each RF node's preset level, vb0 plus its
* offset. The amplitude is sqrt(8 * 50 ohm * 1 mW * 10^(P/10)).
.param p_in=0 vb0=0 tstop=40n
.param off_txi=0 off_anti=0 off_rxi=0 off_tss=0 off_rss=0
.param amplitude={sqrt(0.4 * 10**(p_in/10))}

vsrc  src_tx  0   sin(0 {amplitude} 5.8g)
rtx   src_tx  tx  50
rant  ant     0   50
rrx   rx      0   50

* The VB port is held at ground, which pulls every RF node to 0 V.
vgnd  vb  0  0
xdut  tx rx ant en_tx en_rx vb vddh vddl 0  leota

.ic v(xdut.xcore.txi)={vb0 + off_txi}   v(xdut.xcore.anti)={vb0 + off_anti}
+   v(xdut.xcore.rxi)={vb0 + off_rxi}   v(xdut.xcore.tss)={vb0 + off_tss}
+   v(xdut.xcore.rss)={vb0 + off_rss}

* Solver settings as in fixed_power.sp
.options reltol=1e-4 trtol=70 method=trap
.tran 5p {tstop} 0 12.5p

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
