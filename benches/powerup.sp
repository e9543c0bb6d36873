Leota power-up with VDDL absent and VDDL lost in TX
* ------------------------------------------------------------------------------
* powerup.sp   Isolation held through supply ramps and VDDL loss
* ------------------------------------------------------------------------------
.include ../spice/leota.spice

* ==============================================================================
* Supplies
* ==============================================================================
* Ramp cases: VDDH rises in tramp with VDDL at 0. Loss case: both supplies
* up, TX requested, VDDL falls to 0 in 100 ns at tloss.
.param tramp=1u loss=0 tloss=300n
vvddh  vddh  0  pwl(0 {loss*vdd} {tramp} {vdd})
vvddl  vddl  0  pwl(0 {loss*vddl} {tloss} {loss*vddl} {tloss+100n} 0)

* TX is requested whenever VDDL is present
rctl_tx  vddl    ctl_tx  10k
rctl_rx  ctl_rx  0       10k
xbuf_tx  en_tx  ctl_tx  vddl  0  sg13g2_buf_1
xbuf_rx  en_rx  ctl_rx  vddl  0  sg13g2_buf_1

rtx   tx   0  50
rant  ant  0  50
rrx   rx   0  50

xdut  tx rx ant en_tx en_rx vb vddh vddl 0  leota

.control
set noaskquit
save xdut.xcore.g_ts xdut.xcore.g_rs xdut.xcore.g_tsh xdut.xcore.g_rsh xdut.xcore.anti vddh

* An error is a series gate more than 0.3 V above the antenna node during a
* ramp, TX missing before VDDL is lost, or any state but isolate at the end:
* a series gate above 0.3 V or a shunt gate below 90% of VDDH.
alterparam tramp=1u
reset
tran 1n 4u
let lift = vecmax(v(xdut.xcore.g_ts) - v(xdut.xcore.anti))
let lift_rx = vecmax(v(xdut.xcore.g_rs) - v(xdut.xcore.anti))
let last = length(vddh) - 1
let errors = (lift gt 0.3) + (lift_rx gt 0.3) + (v(xdut.xcore.g_ts)[last] gt 0.3) + (v(xdut.xcore.g_rs)[last] gt 0.3)
let errors = errors + (v(xdut.xcore.g_tsh)[last] lt 0.9*vddh[last]) + (v(xdut.xcore.g_rsh)[last] lt 0.9*vddh[last])
print lift lift_rx errors

alterparam tramp=1m
reset
tran 100n 1.05m
let lift = vecmax(v(xdut.xcore.g_ts) - v(xdut.xcore.anti))
let lift_rx = vecmax(v(xdut.xcore.g_rs) - v(xdut.xcore.anti))
let last = length(vddh) - 1
let errors = (lift gt 0.3) + (lift_rx gt 0.3) + (v(xdut.xcore.g_ts)[last] gt 0.3) + (v(xdut.xcore.g_rs)[last] gt 0.3)
let errors = errors + (v(xdut.xcore.g_tsh)[last] lt 0.9*vddh[last]) + (v(xdut.xcore.g_rsh)[last] lt 0.9*vddh[last])
print lift lift_rx errors

alterparam tramp=1n
alterparam loss=1
reset
tran 1n 1.5u
meas tran gate_tx find v(xdut.xcore.g_ts) at=250n
meas tran node_tx find v(xdut.xcore.anti) at=250n
let last = length(vddh) - 1
let errors = (gate_tx lt node_tx + 1) + (v(xdut.xcore.g_ts)[last] gt 0.3) + (v(xdut.xcore.g_rs)[last] gt 0.3)
let errors = errors + (v(xdut.xcore.g_tsh)[last] lt 0.9*vddh[last]) + (v(xdut.xcore.g_rsh)[last] lt 0.9*vddh[last])
print errors

let state_errors = tran1.errors + tran2.errors + tran3.errors
print state_errors

* Wake time: from VDDH at 90% to vb within 1% of its final value, with VDDL
* up and TX requested as in use. 80 us is over ten divider time constants at
* sf_cold.
alterparam tramp=1u
alterparam loss=0
reset
save vb vddh
tran 20n 80u
meas tran vb_final avg v(vb) from=76u to=80u
let supply_90 = 0.9*vddh[length(vddh) - 1]
let bias_99 = 0.99*vb_final
meas tran t_supply when v(vddh)=$&supply_90 rise=1
meas tran t_bias when v(vb)=$&bias_99 cross=last
let wake_us = (t_bias - t_supply)*1e6
print wake_us
.endc
.end
