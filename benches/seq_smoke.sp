Sequencer smoke test in d_cosim
* ------------------------------------------------------------------------------
* seq_smoke.sp   Sequencer harness through every mode edge
* ------------------------------------------------------------------------------
.include seq_harness.spice

.param period=12.5n first=5n

* ==============================================================================
* Supply, clock and reset
* ==============================================================================
vddl     vddl   0  {vddl}

vclk     clk_s  0  pulse(0 {vddl} {first-50p} 100p 100p {period/2-100p} {period})
rclk     clk_s  clk  50

* Released 1 ns after edge 3, pulsed low for 20 ns from the middle of edge 77
vrst     rst_s  0  pwl(0 0  {first+3*period+0.95n} 0  {first+3*period+1.05n} {vddl}
+                         {first+77.5*period-0.05n} {vddl}  {first+77.5*period+0.05n} 0
+                         {first+79.1*period-0.05n} 0  {first+79.1*period+0.05n} {vddl})
rrst     rst_s  rst_n  50

* ==============================================================================
* Mode sequence
* ==============================================================================
* Edge n launches 1 ns after CLK edge n: 8 ISO>TX, 14 TX>RX, 20 RX>TX, 26 TX>ISO,
* 32 ISO>RX, 38 RX>ISO, 44 ISO>11, 50 11>TX, 56 TX>RX, 57 RX>ISO in the dead
* time, 62 ISO>RX, 68 RX>TX, 69 TX>RX in the dead time, 74 RX>TX.
.param e8={first+8*period+1n}   e14={first+14*period+1n} e20={first+20*period+1n}
.param e26={first+26*period+1n} e32={first+32*period+1n} e38={first+38*period+1n}
.param e44={first+44*period+1n} e50={first+50*period+1n} e56={first+56*period+1n}
.param e57={first+57*period+1n} e62={first+62*period+1n} e68={first+68*period+1n}
.param e69={first+69*period+1n} e74={first+74*period+1n}
.param h=50p

vmode1   mode1_s  0  pwl(0 0
+          {e14-h} 0       {e14+h} {vddl}   {e20-h} {vddl}  {e20+h} 0
+          {e32-h} 0       {e32+h} {vddl}   {e38-h} {vddl}  {e38+h} 0
+          {e44-h} 0       {e44+h} {vddl}   {e50-h} {vddl}  {e50+h} 0
+          {e56-h} 0       {e56+h} {vddl}   {e57-h} {vddl}  {e57+h} 0
+          {e62-h} 0       {e62+h} {vddl}   {e68-h} {vddl}  {e68+h} 0
+          {e69-h} 0       {e69+h} {vddl}   {e74-h} {vddl}  {e74+h} 0)
vmode0   mode0_s  0  pwl(0 0
+          {e8-h}  0       {e8+h}  {vddl}   {e14-h} {vddl}  {e14+h} 0
+          {e20-h} 0       {e20+h} {vddl}   {e26-h} {vddl}  {e26+h} 0
+          {e44-h} 0       {e44+h} {vddl}   {e56-h} {vddl}  {e56+h} 0
+          {e68-h} 0       {e68+h} {vddl}   {e69-h} {vddl}  {e69+h} 0
+          {e74-h} 0       {e74+h} {vddl})
rmode1   mode1_s  mode1  50
rmode0   mode0_s  mode0  50

* ==============================================================================
* Sequencer and loads
* ==============================================================================
xseq     clk rst_n mode1 mode0 en_tx en_rx vddl 0  seq_harness

* Estimated wire and level-shifter input load
cload_tx en_tx  0  20f
cload_rx en_rx  0  20f

* ==============================================================================
* Measurements
* ==============================================================================
* Each latency runs from the MODE launch (the midpoint of its edge) to the
* buffer output crossing VDDL/2.
.csparam e8={e8} e14={e14} e20={e20} e26={e26} e32={e32} e44={e44} e50={e50}
.csparam e38={e38} e56={e56} e62={e62} e68={e68} e74={e74}
.csparam reset_on={first+77.5*period} reset_off={first+79.1*period}

.control
save v(en_tx) v(en_rx) v(vddl)
tran 10p 1.06u 0 50p
let half              = mean(v(vddl))/2

* mode edges
meas tran iso_tx_rise_s     trig at=$&e8  targ v(en_tx) val=$&half rise=1 td=$&e8
meas tran tx_rx_fall_s      trig at=$&e14 targ v(en_tx) val=$&half fall=1 td=$&e14
meas tran tx_rx_rise_s      trig at=$&e14 targ v(en_rx) val=$&half rise=1 td=$&e14
meas tran rx_tx_fall_s      trig at=$&e20 targ v(en_rx) val=$&half fall=1 td=$&e20
meas tran rx_tx_rise_s      trig at=$&e20 targ v(en_tx) val=$&half rise=1 td=$&e20
meas tran tx_iso_fall_s     trig at=$&e26 targ v(en_tx) val=$&half fall=1 td=$&e26
meas tran iso_rx_rise_s     trig at=$&e32 targ v(en_rx) val=$&half rise=1 td=$&e32
meas tran rx_iso_fall_s     trig at=$&e38 targ v(en_rx) val=$&half fall=1 td=$&e38
meas tran m11_tx_rise_s     trig at=$&e50 targ v(en_tx) val=$&half rise=1 td=$&e50

* requests changed during the dead time
meas tran cancel_tx_fall_s  trig at=$&e56 targ v(en_tx) val=$&half fall=1 td=$&e56
meas tran revert_rx_fall_s  trig at=$&e68 targ v(en_rx) val=$&half fall=1 td=$&e68
meas tran revert_rx_rise_s  trig at=$&e68 targ v(en_rx) val=$&half rise=1 td=$&e68

* asynchronous reset in TX
meas tran reset_fall_s      trig at=$&reset_on  targ v(en_tx) val=$&half fall=1 td=$&reset_on
meas tran release_rise_s    trig at=$&reset_off targ v(en_tx) val=$&half rise=1 td=$&reset_off

* enables that must stay low
meas tran m11_tx_max_v      max v(en_tx) from=$&e44 to=$&e50
meas tran m11_rx_max_v      max v(en_rx) from=$&e44 to=$&e50
meas tran cancel_rx_max_v   max v(en_rx) from=$&e56 to=$&e62
meas tran revert_tx_max_v   max v(en_tx) from=$&e68 to=$&e74

let iso_tx_rise_ns    = iso_tx_rise_s*1e9
let tx_rx_fall_ns     = tx_rx_fall_s*1e9
let tx_rx_rise_ns     = tx_rx_rise_s*1e9
let rx_tx_fall_ns     = rx_tx_fall_s*1e9
let rx_tx_rise_ns     = rx_tx_rise_s*1e9
let tx_iso_fall_ns    = tx_iso_fall_s*1e9
let iso_rx_rise_ns    = iso_rx_rise_s*1e9
let rx_iso_fall_ns    = rx_iso_fall_s*1e9
let m11_tx_rise_ns    = m11_tx_rise_s*1e9
let cancel_tx_fall_ns  = cancel_tx_fall_s*1e9
let revert_rx_fall_ns = revert_rx_fall_s*1e9
let revert_rx_rise_ns = revert_rx_rise_s*1e9
let reset_fall_ns     = reset_fall_s*1e9
let release_rise_ns   = release_rise_s*1e9
let tx_rx_bbm_ns      = (tx_rx_rise_s-tx_rx_fall_s)*1e9
let rx_tx_bbm_ns      = (rx_tx_rise_s-rx_tx_fall_s)*1e9

* Both enables above VDDL/2 at any solver point
let both              = (v(en_tx) gt half) * (v(en_rx) gt half)
let overlap_count     = mean(both)*length(both)
let glitch_count      = (m11_tx_max_v gt half) + (m11_rx_max_v gt half) + (cancel_rx_max_v gt half) + (revert_tx_max_v gt half)

print iso_tx_rise_ns tx_rx_fall_ns tx_rx_rise_ns rx_tx_fall_ns rx_tx_rise_ns
print tx_iso_fall_ns iso_rx_rise_ns rx_iso_fall_ns m11_tx_rise_ns
print cancel_tx_fall_ns revert_rx_fall_ns revert_rx_rise_ns
print reset_fall_ns release_rise_ns tx_rx_bbm_ns rx_tx_bbm_ns
print overlap_count glitch_count
.endc
.end
