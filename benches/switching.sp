Leota switching over the six mode edges with two tones
* ------------------------------------------------------------------------------
* switching.sp   Settling and state errors over every mode edge
* ------------------------------------------------------------------------------
.include clocked.inc

* ==============================================================================
* Mode sequence: ISO, TX, RX, TX, ISO, RX, ISO
* ==============================================================================
* Edges are launched 1 ns after a CLK rising edge, and each hold is a whole
* number of cycles.
.param rst_release=20n rst_fall=1 rst_rise=1.1 first=62.5n hold=62.5n
.param e0={first+1n} e1={e0+hold} e2={e1+hold} e3={e2+hold} e4={e3+hold} e5={e4+hold}
.param tstop={first+6*hold}
vmode0 mode0_src 0 pwl(0 0 {e0} 0 {e0+100p} {vddl} {e1} {vddl} {e1+100p} 0 {e2} 0 {e2+100p} {vddl} {e3} {vddl} {e3+100p} 0)
vmode1 mode1_src 0 pwl(0 0 {e1} 0 {e1+100p} {vddl} {e2} {vddl} {e2+100p} 0 {e4} 0 {e4+100p} {vddl} {e5} {vddl} {e5+100p} 0)

.include tones.inc

.include trap.inc

.control
set xtrtol=70
set wr_singlescale
set wr_vecnames
save mode1 mode0 rst_n src_tx src_ant ant rx vb xdut.xcore.anti
run
let anti = v(xdut.xcore.anti)
wrdata switching.txt mode1 mode0 rst_n src_tx src_ant ant rx vb anti
.endc
.end
