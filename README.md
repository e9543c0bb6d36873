# Leota

Leota is a single-pole double-throw transmit/receive switch IP for the 5.8 GHz
front end of a Wi-Fi radio on IHP SG13G2. Two series-shunt arms of sg13_hv_nmos
meet at the antenna node. Every RF node is held at a DC bias V_B = 0.42·VDDH
by rhigh resistors and reaches its port through a 4 pF cap_cmim blocking
capacitor and a 1.2 nH TopMetal2 spiral of 290 um, which turns the node
capacitance into a lumped 50 ohm line. Gates are driven to 0 or VDDH through rhigh
resistors of several kilohms, so they follow the signal and an off device
sits at V_GS = -V_B with its junctions reverse-biased up to the junction
onset power given in Section 2. One level shifter per
arm takes the 1.2 V enables to 3.3 V gate drive, with a detector that holds
the switch isolated while VDDL is absent. A break-before-make sequencer in
SystemVerilog sets the TX, RX and isolate states from MODE.

## 1 Block diagram

The signal path and the control path are shown below.

```
 TX -L_T-||- txi --[M_TS]-- anti --[M_RS]-- rxi -||-L_R- RX
       C_BT   |               |               |   C_BR
           [M_TSH]           ||- C_BA      [M_RSH]
              |               |               |
             tss -||- VSS    L_A -- ANT      rss -||- VSS
                  C_ST                            C_SR
 txi, anti, rxi, tss, rss --R_B-- vb = 0.42 VDDH (R_T, R_D, C_VB)
 g_ts, g_tsh --R_G-- leota_ls (TX)      g_rs, g_rsh --R_G-- leota_ls (RX)
 CLK, RST_N, MODE[1:0] -- leota_seq -- EN_TX, EN_RX -- sg13g2_buf_1
```

The sequencer decodes MODE as in the next table.

| MODE | State | EN_TX | EN_RX | M_TS | M_TSH | M_RS | M_RSH |
|---|---|---|---|---|---|---|---|
| 00, 11 | isolate | 0 | 0 | off | on | off | on |
| 01 | TX | 1 | 0 | on | off | off | on |
| 10 | RX | 0 | 1 | off | on | on | off |

The blocks and their files are listed below.

| Block | File |
|---|---|
| TX and RX arms, one instance per finger | spice/leota_arm_tx.spice, spice/leota_arm_rx.spice, typed out by spice/arms.py |
| Bias network | spice/leota_bias.spice |
| Core | spice/leota_core.spice |
| Level shifter with VDDL-absent detector | spice/leota_ls.spice |
| Port spiral model | spice/leota_ind.spice |
| Top with estimated wire loads | spice/leota.spice |
| Core layout (Magic Tcl) and its rhigh cells | layout/leota_core.tcl, layout/rhigh_core.py |
| Level shifter layout and its rhigh cell | layout/leota_ls.tcl, layout/rhigh_ls.py |
| Layout pictures | layout/png.py |
| Sequencer | rtl/leota_seq.sv |
| Benches and measurement | benches/, measure/ |

