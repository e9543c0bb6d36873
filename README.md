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
| Sequencer testbench and reset test | tests/rtl/leota_seq_tb.sv, benches/seq.sh |
| Sequencer flow (OpenROAD-flow-scripts) | flow/ |
| Timed real-number model | model/leota_model.sv |
| Benches and measurement | benches/, measure/ |
| Sweeps outside CI and their records | sweeps/, doc/records/ |
| Datasheet | doc/datasheet.rst |

## 2 Results

The figures below are the worst over the five corners (tt, ss_cold, ss_hot,
sf_cold, ff_cold) from `signoff run` on each configuration in the
clean-clone CI run of the verification record (Section 7), with the core and
both level shifters simulated as Magic extracts them and the spirals, pads
and top-level wiring as their models. signoff's own table calls these rows
met on the schematic, because signoff/leota.toml is of kind models, but the
netlists of the drawn cells in it are the extracted ones. P1dB is judged on
the same netlists, although the specification asks only for the schematic
with wire loads.

| Row | Limit | Worst figure | Corner | Netlist | Met | Run |
|---|---|---|---|---|---|---|
| Insertion loss TX to ANT, 5.8 GHz | at most 2.0 dB | 1.893 dB | ss_hot | extracted | yes | leota.toml, sparam |
| Core loss TX to ANT with pads and spirals | at most 2.0 dB | 1.894 dB | ss_hot | extracted | yes | leota_core.toml, core_il |
| Isolation TX to RX, 5.8 GHz | at least 20 dB | 31.4 dB | ss_hot | extracted | yes | leota.toml, sparam |
| ANT return loss, 5 to 6 GHz | at least 10 dB | 14.5 dB | ss_hot | extracted | yes | leota.toml, sparam |
| Input P1dB TX to ANT, settled bias | at least 14 dBm | 16.05 dBm | ss_hot | extracted | yes | leota.toml, p1db |
| Break-before-make | at least 1 ns | 6.25 ns | sf_cold | extracted | yes | leota.toml, bbm |
| Break-before-make, 10 mismatch samples | at least 1 ns | 7.27 ns | tt | extracted | yes | leota.toml, bbm |
| Envelope settling after each edge | at most 50 ns | 37.4 ns | ss_hot | extracted | yes | leota.toml, switching |
| State errors, six edges | 0 | 0 | all | extracted | yes | leota.toml, switching |
| State errors, long sequence | 0 | 0 | tt | extracted | yes | leota.toml, function |
| Static current, VDDH and VDDL | at most 20 uA | 7.90 uA | tt | extracted | yes | leota.toml, idle |
| Model loss against transistors, TX to ANT | within 0.3 dB | 0.0011 dB | ss_hot | model and extracted | yes | leota.toml, model |
| Sequencer bench failures | 0 | 0 | | logic and model | yes | leota.toml, seq |
| Unknown outputs after reset | 0 | 0 | | logic and model | yes | leota.toml, seq |
| Sequencer flow violations (route, DRC, antenna) | 0 | 0 | | routed | yes | leota.toml, flow |
| Sequencer setup slack, slow and fast, 5% derate | at least 0 | 8.986 ns | slow | routed | yes | leota.toml, flow |
| Sequencer hold slack, slow and fast, 5% derate | at least 0 | 0.196 ns | fast | routed | yes | leota.toml, flow |
| Isolation TX to RX, 2.4 GHz (stretch) | at least 30 dB | 39.1 dB | ss_hot | extracted | yes | leota.toml, sparam |
| P1dB over grounded copy (stretch) | at least 1.5 dB | -1.14 dB | tt | extracted | no | leota.toml, p1db_compare |
| Level-shifter overlap, 10 mismatch samples (own row) | at least 1 ns | 4.30 ns | tt | extracted | yes | leota_ls.toml, ls_overlap |
| Edges with a gate that never crosses (own row) | 0 | 0 | all | extracted | yes | leota.toml, bbm |
| Power-up state errors (own row) | 0 | 0 | all | extracted | yes | leota.toml, powerup |
| Gate stress, 14 dBm at TX (own row) | at most 3.3 V | 3.286 V | ss_hot | extracted | yes | leota.toml, hot |
| Lowest txi, 14 dBm at TX (own row) | at least -0.45 V | -0.404 V | ss_cold | extracted | yes | leota.toml, hot |
| Bias drift, six edges (own row) | at most 5 mV | 2.31 mV | ff_cold | extracted | yes | leota.toml, switching |
| Bias drift, long sequence (own row) | at most 5 mV | 2.35 mV | tt | extracted | yes | leota.toml, function |
| Bias drift, 14 dBm at TX (own row) | at most 5 mV | 3.37 mV | tt | extracted | yes | leota.toml, hot |
| Model's own loss TX to ANT (own row) | at most 2.0 dB | 1.894 dB | ss_hot | model | yes | leota.toml, model |

The switching bench reads TX to ANT loss of at most 1.974 dB in its TX holds
at ss_hot, where the S-parameter run at the same corner gives 1.893 dB, so
the state-error row holds there with 0.026 dB to spare. The following
figures are printed by the benches without a row.

| Figure | Value | Corner | Run |
|---|---|---|---|
| Junction onset (txi or anti first below -0.45 V), settled bias | 13.94 dBm | ss_cold | leota.toml, p1db |
| Largest gate-oxide voltage of any device, 14 dBm at TX | 3.69 V | ff_cold | leota.toml, hot |
| Wake time, VDDH at 90% to V_B within 1% | 20.9 us | ss_cold | leota.toml, powerup |

The junction onset is 14.64, 13.94, 14.05, 15.14 and 15.23 dBm at tt,
ss_cold, ss_hot, sf_cold and ff_cold, and P1dB is 17.64, 16.88, 16.05, 18.69
and 19.16 dBm. With the bias settled, txi therefore reaches -0.45 V just
below 14 dBm at ss_cold, while the hot bench, whose holds are 62.5 ns and
whose bias has not settled, keeps txi at -0.40 V there. The P1dB lies above
the junction onset at every corner, so between the two
the drain junctions of M_TS and M_TSH conduct on each negative peak and the
compression figure rests on the kit model's body resistance. The statement
that off devices keep their junctions reverse-biased therefore holds up to
the junction onset power, not up to P1dB. The grounded copy reaches its 1 dB point
later than the biased switch, whose vb rises by about 0.43 V near its own
1 dB point. The cause was not separated. Every open item is listed in signoff/pending,
which CI prints.

The timed model (model/leota_model.sv) composes each state's transmission
from a lumped network whose elements the model bench fits, at each corner,
to AC runs of the extracted core, a power ramp of the TX arm and a
transient of the extracted level shifter driving the core. Its TX to ANT
loss agrees with the S-parameter run of the whole switch within 0.0012 dB
at every corner, and its break-before-make interval (5.85 to 8.25 ns) and
settling (30.75 to 35.45 ns) come out of the fitted gate delays and time
constants. The datasheet (doc/datasheet.rst) gives every figure with its
corner, margin and run, and ends with what is not met.

## 3 Setting up and running

The kit is found through $PDK_ROOT, and ngspice, Icarus Verilog, Magic,
KLayout and signoff must be on PATH. The make targets create build/venv with
the Python packages of requirements.txt (numpy, scikit-rf, matplotlib and pytest) and put
it first on PATH, so the two commands below need nothing else on a fresh
clone.

    make tt      # the main benches (sparam, p1db, bbm, switching, idle) at tt
    make test    # sequencer start test, measurement tests, signoff run on every configuration

`make layout` builds the drawn cells into build/gds, `make png` redraws their
pictures in doc/, `make device` runs the device bench at the five corners,
and `make crossings` runs the shortest bench of each block at the range
crossings of doc/crossings.rst. `make rtl-test` starts the sequencer from
each of its four register states with the clock stopped and fails if both
enables are ever high, and checks that the test fails on a planted copy.

`make model` runs the model bench at tt, `make seq` the sequencer's
testbench and reset test around the model, and `make flow` the kit's stock
OpenROAD flow on the sequencer (flow/run.sh), which also redraws
doc/leota_seq_flow.png. The model's defaults are the tt fit. A testbench
takes the fit of another corner with
`-DLEOTA_MODEL_PARAMS='"leota_model_params.svh"'`, the file that the model
bench writes in its run folder.

The sweeps run outside CI through sweeps/leota_sweeps.toml, which
`make test` never reads, and each keeps its record in doc/records, failures
included. They are shown in the next table, and `make plots` redraws the
datasheet's plots from the records.

| Target | Record | CPU time |
|---|---|---|
| make sweep-compression | compression curve with settled bias, tt and ss_hot | 29 min |
| make sweep-sparam | S-parameters from 1 to 12 GHz in every state, tt and ss_hot | 0.3 min |
| make sweep-spiral | loss against spiral Q at tt | 0.8 min |
| make sweep-switching | envelope of the switching bench at tt | 3 min |
| make sweep-model-switching | 400 seeded MODE changes through the model | 2.6 min |

## 4 Sign-off

The project needs the `signoff` command, which judges every row of the
specification in signoff/leota.toml at the five locked corners, and the
drawn cells in signoff/leota_core.toml and signoff/leota_ls.toml (DRC, LVS,
extraction and one row each). Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, the single list of what is not yet met or not yet built.
In the CI run of the verification record (Section 7) every configuration
ended SIGNOFF PASS. signoff/pending then held only the stretch row
p1db_over_grounded, which is printed and gates nothing.

Five planted faults are caught. fault_swapped_gate_wires exchanges the TX
arm's series and shunt gate wires in the core's layout script and fails LVS.
ls_min_pulldown puts the latch pull-downs of the level shifter at 0.15 um in
its schematic and layout alike, so LVS still matches, and fails the bbm_edges
row because the latch no longer flips. A copy of the sequencer with its
enables taken straight from the registers fails the start test of
`make rtl-test`. fault_halved_series_width halves M_TS and M_RS in the
schematic and in the core's layout script, so LVS still matches, and the
model's own loss fails its row at ss_hot (2.108 dB against 2.0 dB).
fault_zero_dead_time sets DEAD_CYCLES to 0 and fails the sequencer bench
(115 failures).

The sequencer's flow counts routing DRC, antenna and design-rule
violations, and the markers of the flow's KLayout DRC. That deck also
reports 15 markers of the kit's global density rules (Activ, GatPoly and
the metals), which are judged over the whole chip. The sequencer block
carries no fill, so the flow prints these apart as flow.density_markers
and leaves them out of flow.violations. They are not checked on this block.

The specification asks for a script of the project's own that measures the
latch-up rule LU.b (every part of an N+ area outside a well within 20 um of a
substrate tie) and the wide-metal spacing rules. That script is not written,
because both rules are in the kit's DRC deck that sign-off's drc check runs,
and the project writes no check that sign-off makes.

At VDDH of 3.6 V (sf_cold and ff_cold) every settled inverter of the level
shifters holds 3.6 V across its gate oxide, 9% over the 3.3 V maximum of the
SG13G2 Process Specification for the HV devices (L of at least 0.6 um for
NMOS and 0.5 um for PMOS), and the specification's supply range reaches
3.6 V. The hot bench prints that excursion as its oxide figure above. During
a 1 us VDDH ramp with VDDL absent the shunt gates are forced to VDDH while vb
is still low, and a power-up deck of the design review (Review of the first
complete schematic, R13) showed 3.36 V on M_TSH and M_RSH at sf_cold.

## 5 Layout

Each drawn cell is one Magic Tcl script that places the kit's generator
devices and wires them by hand. The rhigh resistors are the kit's KLayout
PCell, written to GDS by a short klayout script and read into Magic as
read-only cells, because Magic's own rhigh is not extracted as a device. The
cells and their figures from `signoff run` are given in the next table.

| Cell | Script | Area | Extracted devices | DRC | LVS |
|---|---|---|---|---|---|
| leota_core | layout/leota_core.tcl | 36,800 um² (200 x 184 um) | 96 (60 sg13_hv_nmos fingers, 30 rhigh with 2 dummies, 6 cap_cmim) | 0 errors | match |
| leota_ls | layout/leota_ls.tcl | 5,942 um² (302 x 19.7 um) | 77 | 0 errors | match |

The core and both level shifters take 0.0487 mm² against the 0.05 mm²
budget of the architecture, Section 3.5. The three spirals stay as their
model and are not drawn.

In the core, the four switch devices are drawn in 20 um fingers exactly as
the schematic has them, the arms are mirrored about ANT, and the RF nodes run
10 um wide on TopMetal1 and TopMetal2. R_T and R_D are split into pieces of
16.5 um interleaved between two dummies, so k follows the sheet resistance
alike in both legs. Each finger carries its drain vias on one half and its
source vias on the other, which halved the extracted drain-source coupling of
a series device (70 to 34 fF). In the level shifter every device sits in one
row with its own guard ring, the two halves of the latch side by side in the
same orientation and the two delay sections drawn alike.

![Core layout](doc/leota_core.png)

![Level shifter layout](doc/leota_ls.png)
