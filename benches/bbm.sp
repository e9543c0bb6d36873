Leota break-before-make between the series gates
* ------------------------------------------------------------------------------
* bbm.sp   Series gate crossings of the RF bias at TX and RX edges
* ------------------------------------------------------------------------------
.include clocked.inc

* ==============================================================================
* Mode sequence: ISO, TX, RX, TX, ISO, no RF
* ==============================================================================
* The incoming gate crosses the bias about 30 ns after its MODE edge, so
* 62.5 ns holds leave every crossing inside its state.
.param rst_release=20n rst_fall=1 rst_rise=1.1 first=50n hold=62.5n
.param e0={first+1n} e1={e0+hold} e2={e1+hold} e3={e2+hold}
.param tstop={first+4*hold}
vmode0 mode0_src 0 pwl(0 0 {e0} 0 {e0+100p} {vddl} {e1} {vddl} {e1+100p} 0 {e2} 0 {e2+100p} {vddl} {e3} {vddl} {e3+100p} 0)
vmode1 mode1_src 0 pwl(0 0 {e1} 0 {e1+100p} {vddl} {e2} {vddl} {e2+100p} 0)

rtx   tx   0  50
rant  ant  0  50
rrx   rx   0  50

.tran 10p {tstop} 0 50p

.control
set wr_singlescale
set wr_vecnames
save mode1 mode0 rst_n xdut.xcore.g_ts xdut.xcore.g_rs xdut.xcore.anti
run
let g_ts = v(xdut.xcore.g_ts)
let g_rs = v(xdut.xcore.g_rs)
let anti = v(xdut.xcore.anti)
wrdata bbm.txt mode1 mode0 rst_n g_ts g_rs anti
.endc
.end
