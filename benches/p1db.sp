Leota input compression TX to ANT from one amplitude ramp
* ------------------------------------------------------------------------------
* p1db.sp   Input P1dB TX to ANT at 5.8 GHz
* ------------------------------------------------------------------------------
.include enables.inc
.param en_tx=1 en_rx=0

* ==============================================================================
* Ramp 4 to 24 dBm available over 1.2 us
* ==============================================================================
* The ramp spans more than 25 R_B*C_B, so the RF node bias follows it. The
* amplitude is sqrt(8 * 50 ohm * 1 mW * 10^(P/10)), written out with each
* parameter in its own parentheses, since ngspice pastes a braced expression
* into a B source as bare text.
.param p_start=4 p_stop=24 tramp=1.2u
bsrc  src_tx  0  v = sqrt(0.4 * exp(0.2302585 * ({p_start} + ({p_stop} - {p_start}) * time / {tramp}))) * sin(2*pi*5.8e9*time)
rtx   src_tx  tx   50
rant  ant     0    50
rrx   rx      0    50

xdut  tx rx ant en_tx en_rx vb vddh vddl 0  leota

* reltol 1e-3 halves the time points of this long run. At tt it moved the
* small-signal loss by 0.014 dB against the S-parameter figure.
.options reltol=1e-3
.tran 5p {tramp} 0 6p

.control
set wr_singlescale
set wr_vecnames
save src_tx ant xdut.xcore.txi xdut.xcore.anti
run
let txi = v(xdut.xcore.txi)
let anti = v(xdut.xcore.anti)
wrdata p1db.txt src_tx ant txi anti
.endc
.end
