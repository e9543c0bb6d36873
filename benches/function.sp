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
.param first=62.5n hold=62.5n
.param e0={first+1n} e1={e0+hold} e2={e1+hold} e3={e2+hold} e4={e3+2*hold} e5={e4+hold}
.param e5b={e5+12.5n} e6={e5b+hold} e7={e6+hold} e8={e7+hold} e9={e8+hold}
.param tstop={e9+hold-1n}
* The TX hold around the reset is twice as long, so TX is held long enough to
* be judged before the reset falls. RX after the withdrawn request is held
* a whole hold.
.param rst_release=20n rst_fall={e3+73.3n} rst_rise={e3+93.3n}
vmode0 mode0_src 0 pwl(0 0 {e0} 0 {e0+100p} {vddl} {e1} {vddl} {e1+100p} 0 {e2} 0 {e2+100p} {vddl}
+ {e4} {vddl} {e4+100p} 0 {e5} 0 {e5+100p} {vddl} {e5b} {vddl} {e5b+100p} 0 {e8} 0 {e8+100p} {vddl} {e9} {vddl} {e9+100p} 0)
vmode1 mode1_src 0 pwl(0 0 {e1} 0 {e1+100p} {vddl} {e3} {vddl} {e3+100p} 0 {e4} 0 {e4+100p} {vddl} {e5} {vddl}
+ {e5+100p} 0 {e5b} 0 {e5b+100p} {vddl} {e6} {vddl} {e6+100p} 0 {e7} 0 {e7+100p} {vddl} {e8} {vddl} {e8+100p} 0)

.include tones.inc

.include trap.inc

.control
set xtrtol=70
set wr_singlescale
set wr_vecnames
save mode1 mode0 rst_n src_tx src_ant ant rx vb xdut.xcore.anti
run
let anti = v(xdut.xcore.anti)
wrdata function.txt mode1 mode0 rst_n src_tx src_ant ant rx vb anti
.endc
.end
