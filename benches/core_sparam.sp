Leota core S-parameters in the TX, RX and isolate states
* ------------------------------------------------------------------------------
* core_sparam.sp   Core with spirals and pads, three states
* ------------------------------------------------------------------------------
.include ../spice/leota_core.spice
.include ../spice/leota_wells.spice
.include ../spice/leota_ind.spice

* ==============================================================================
* Switch with spirals, pads and wire loads
* ==============================================================================
* Pads 30 fF.  Each outer plate carries 20 fF of blocking-capacitor bottom
* plate and 15 fF of wiring; the inner node's wiring is lumped there as well
* because it sits behind 4 pF and acts nearly the same.
.subckt core_path TX RX ANT DTS DTSH DRS DRSH VDDH VSS
cpad_tx   TX    VSS  30f
cpad_rx   RX    VSS  30f
cpad_ant  ANT   VSS  30f
xind_tx   TX    txp   VSS  leota_ind
xind_rx   RX    rxp   VSS  leota_ind
xind_ant  ANT   antp  VSS  leota_ind
cw_txp    txp   VSS  35f
cw_rxp    rxp   VSS  35f
cw_antp   antp  VSS  35f
xcore     txp rxp antp DTS DTSH DRS DRSH vb VDDH VSS
+         w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh  leota_core
xwells    w_ts w_tsh w_rs w_rsh n_ts n_tsh n_rs n_rsh VSS  leota_wells
.ends core_path

* ==============================================================================
* Drives and ports
* ==============================================================================
* One copy of the switch; the gate drives are altered between analyses, so
* every state gets its own operating point.  Ports: 1 TX, 2 ANT, 3 RX.
vvddh  vddh  0  {vdd}
vdts   dts   0  {vdd}
vdtsh  dtsh  0  0
vdrs   drs   0  0
vdrsh  drsh  0  {vdd}

xpath  tx rx ant  dts dtsh drs drsh  vddh 0  core_path

vp1  tx   0  dc 0  ac 1  portnum 1  z0 50
vp2  ant  0  dc 0  ac 1  portnum 2  z0 50
vp3  rx   0  dc 0  ac 1  portnum 3  z0 50

* ==============================================================================
* Figures
* ==============================================================================
.control
op
let vh = v(vddh)
set vhigh = $&vh

* Each analysis opens a new plot, so figures are carried in variables.
* Index 40 of the 5 to 6 GHz sweep is 5.8 GHz.

* TX state
sp lin 51 5g 6g
let f58 = frequency[40]/1e9
let il = -db(S_2_1[40])
let iso = -db(S_3_1[40])
let rla = vecmin(-db(S_2_2))
let rlp = vecmin(-db(S_1_1))
set f_check_ghz = $&f58
set il_tx_ant_db = $&il
set iso_tx_rx_db = $&iso
set rl_ant_tx_db = $&rla
set rl_tx_port_db = $&rlp
sp lin 3 2.3g 2.5g
let iso = -db(S_3_1[1])
set iso_2g4_db = $&iso

* RX state
alter vdts dc = 0
alter vdtsh dc = $vhigh
alter vdrs dc = $vhigh
alter vdrsh dc = 0
sp lin 51 5g 6g
let il = -db(S_3_2[40])
let rla = vecmin(-db(S_2_2))
let rlp = vecmin(-db(S_3_3))
let rlt = $rl_ant_tx_db
let rlw = rla
if rlt < rla
  let rlw = rlt
end
set il_ant_rx_db = $&il
set rl_ant_rx_db = $&rla
set rl_rx_port_db = $&rlp
set rl_ant_db = $&rlw

* Isolate state
alter vdrs dc = 0
alter vdrsh dc = $vhigh
sp lin 51 5g 6g
let att = -db(S_2_1[40])
let iso = -db(S_3_1[40])
set iso_state_tx_ant_db = $&att
set iso_state_tx_rx_db = $&iso

echo "f_check_ghz = $f_check_ghz"
echo "il_tx_ant_db = $il_tx_ant_db"
echo "iso_tx_rx_db = $iso_tx_rx_db"
echo "rl_ant_db = $rl_ant_db"
echo "rl_ant_tx_db = $rl_ant_tx_db"
echo "rl_ant_rx_db = $rl_ant_rx_db"
echo "rl_tx_port_db = $rl_tx_port_db"
echo "rl_rx_port_db = $rl_rx_port_db"
echo "iso_2g4_db = $iso_2g4_db"
echo "il_ant_rx_db = $il_ant_rx_db"
echo "iso_state_tx_ant_db = $iso_state_tx_ant_db"
echo "iso_state_tx_rx_db = $iso_state_tx_rx_db"
.endc
.end
