Leota static supply current in each state
* ------------------------------------------------------------------------------
* idle.sp   Static current from VDDH and VDDL, worst state
* ------------------------------------------------------------------------------
.include clocked.inc

* ==============================================================================
* Mode sequence: ISO, TX, RX, each held 400 ns
* ==============================================================================
* Current is averaged over the last 100 ns of each state, after the gate
* charge and bias kick have decayed.
.param rst_release=20n rst_fall=1 rst_rise=1.1 hold=400n
.param e0={hold+1n} e1={e0+hold}
.param tstop={3*hold}
vmode0 mode0_src 0 pwl(0 0 {e0} 0 {e0+100p} {vddl} {e1} {vddl} {e1+100p} 0)
vmode1 mode1_src 0 pwl(0 0 {e1} 0 {e1+100p} {vddl})

rtx   tx   0  50
rant  ant  0  50
rrx   rx   0  50

.tran 100p {tstop} 0 1n

.csparam hold={hold}

.control
save vvddh#branch vvddl#branch
run
let states = 0
foreach state iso tx rx
  let stop = (states + 1) * hold
  let start = stop - 100n
  meas tran ih_{$state} avg i(vvddh) from=$&start to=$&stop
  meas tran il_{$state} avg i(vvddl) from=$&start to=$&stop
  let states = states + 1
end
let iso_ua = -(ih_iso + il_iso) * 1e6
let tx_ua = -(ih_tx + il_tx) * 1e6
let rx_ua = -(ih_rx + il_rx) * 1e6
compose currents values $&iso_ua $&tx_ua $&rx_ua
let supply_ua = vecmax(currents)
print iso_ua
print tx_ua
print rx_ua
print supply_ua
.endc
.end
