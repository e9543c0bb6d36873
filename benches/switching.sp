Leota switching over the six mode edges with two tones
* ------------------------------------------------------------------------------
* switching.sp   Settling and state errors over every mode edge
* ------------------------------------------------------------------------------
.include clocked.inc

* ==============================================================================
* Mode sequence: ISO, TX, RX, TX, ISO, RX, ISO
* ==============================================================================
* Edges are launched 1 ns after a CLK rising edge; hold is a whole number of
* cycles and at least five R_B*C_B, so each final envelope is settled.
.param rst_release=20n rst_fall=1 rst_rise=1.1 first=100n hold=187.5n
.param e0={first+1n} e1={e0+hold} e2={e1+hold} e3={e2+hold} e4={e3+hold} e5={e4+hold}
.param tstop={first+6*hold}
vmode0 mode0_src 0 pwl(0 0 {e0} 0 {e0+100p} {vddl} {e1} {vddl} {e1+100p} 0 {e2} 0 {e2+100p} {vddl} {e3} {vddl} {e3+100p} 0)
vmode1 mode1_src 0 pwl(0 0 {e1} 0 {e1+100p} {vddl} {e2} {vddl} {e2+100p} 0 {e4} 0 {e4+100p} {vddl} {e5} {vddl} {e5+100p} 0)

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
wrdata switching.txt mode1 mode0 rst_n src_tx src_ant ant rx anti
.endc
.end
