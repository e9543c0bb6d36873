Leota long mode sequence with reset, MODE 11 and a change in the dead time
* ------------------------------------------------------------------------------
* function.sp   State errors over a long mode sequence
* ------------------------------------------------------------------------------
.include clocked.inc

* ==============================================================================
* Mode sequence
* ==============================================================================
* ISO, TX, RX, MODE 11, TX with an asynchronous reset inside it, RX, a TX
* request withdrawn one cycle later, ISO, RX, TX, ISO.
.param first=100n hold=187.5n
.param e0={first+1n} e1={e0+hold} e2={e1+hold} e3={e2+hold} e4={e3+hold} e5={e4+hold}
.param e5b={e5+12.5n} e6={e5+hold} e7={e6+hold} e8={e7+hold} e9={e8+hold}
.param tstop={first+10*hold}
.param rst_release=20n rst_fall={e3+123.3n} rst_rise={e3+153.3n}
vmode0 mode0_src 0 pwl(0 0 {e0} 0 {e0+100p} {vddl} {e1} {vddl} {e1+100p} 0 {e2} 0 {e2+100p} {vddl}
+ {e4} {vddl} {e4+100p} 0 {e5} 0 {e5+100p} {vddl} {e5b} {vddl} {e5b+100p} 0 {e8} 0 {e8+100p} {vddl} {e9} {vddl} {e9+100p} 0)
vmode1 mode1_src 0 pwl(0 0 {e1} 0 {e1+100p} {vddl} {e3} {vddl} {e3+100p} 0 {e4} 0 {e4+100p} {vddl} {e5} {vddl}
+ {e5+100p} 0 {e5b} 0 {e5b+100p} {vddl} {e6} {vddl} {e6+100p} 0 {e7} 0 {e7+100p} {vddl} {e8} {vddl} {e8+100p} 0)

.include tones.inc

* reltol 1e-3 halves the time points of this long run. At tt it moved the
* TX to ANT loss by 0.014 dB against the S-parameter figure.
.options reltol=1e-3
.tran 5p {tstop} 0 6p

.control
set wr_singlescale
set wr_vecnames
save mode1 mode0 rst_n src_tx src_ant ant rx xdut.xcore.anti
run
let anti = v(xdut.xcore.anti)
wrdata function.txt mode1 mode0 rst_n src_tx src_ant ant rx anti
.endc
.end
