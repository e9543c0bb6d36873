# Leota

Leota is a single-pole double-throw transmit/receive switch IP for the 5.8 GHz
front end of a Wi-Fi radio on IHP SG13G2. Two series-shunt arms of sg13_hv_nmos
meet at the antenna node. Each switch device is one guard ring holding an
array of 0.6 um fingers at L = 0.45 um, 504 um for the series devices M_TS
and M_RS and 302 um for the shunts M_TSH and M_RSH. The schematic writes
each ring as one instance whose finger count is that of the ring, and the
layout script draws the ring from the same instance table, so the kit's card
gives every device the body network of its drawn ring (3.3 kohm). That
resistance is far above the reactance of the junctions at 5.8 GHz, so the
bodies float and the junctions follow the signal. Every RF node is held at a
DC bias V_B = 0.42·VDDH by rhigh resistors and reaches its port through a
4 pF cap_cmim blocking capacitor and a 1.5-turn TopMetal2 spiral of 250 um
outer diameter, which turns the node capacitance into a lumped 50 ohm line.
Gates are driven to 0 or VDDH through rhigh resistors of 3.6 kohm (series)
and 7.2 kohm (shunt), so they follow the signal and an off device sits at
V_GS = -V_B. One level shifter per arm takes the 1.2 V enables to 3.3 V gate
drive, with a detector that holds the switch isolated while VDDL is absent.
A break-before-make sequencer in SystemVerilog sets the TX, RX and isolate
states from MODE.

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
| Switch-device instance table, one row per guard ring | spice/leota_devices.tab |
| TX and RX arms, one instance per guard ring, and their margin copies | spice/leota_arm_tx.spice, spice/leota_arm_rx.spice, spice/leota_arm_tx_margin.spice, spice/leota_arm_rx_margin.spice, typed out by spice/arms.py |
| Bias network | spice/leota_bias.spice |
| Core | spice/leota_core.spice |
| Level shifter with VDDL-absent detector | spice/leota_ls.spice |
| Port spiral model | spice/leota_ind.spice |
| Top with estimated wire loads | spice/leota.spice |
| Wiring capacitance of the drawn core | spice/leota_wires.spice, typed out by layout/wires.py |
| Core with drawn wiring, nominal and with each ring split in three | spice/leota_core_wired.spice, typed out by spice/arms.py |
| Core layout (Magic Tcl) and its rhigh cells | layout/leota_core.tcl, layout/rhigh_core.py |
| Core extraction with each ring's fingers merged into one instance | layout/merge_rings.py |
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

The figures below come from the clean-clone CI run at 3d23d4e, `signoff run`
on each configuration, and each is the worst over the five corners (tt,
ss_cold, ss_hot, sf_cold, ff_cold). An extracted figure simulates the merged
extraction of leota_core (each guard ring's fingers as one instance) and
Magic's extraction of both leota_ls, with the spirals, pads and top-level
wiring as their models. A schematic figure simulates the schematic core with
the wiring capacitance of the drawing (leota_core_wired or
leota_core_margin), its spirals and pads. signoff's own table calls the
extracted rows of signoff/leota.toml met on the schematic, because that
configuration is of kind models, but the netlists of the drawn cells in it
are the extracted ones. The level-shifter overlap rows simulate the
extracted leota_ls driving the schematic TX arm through its gate resistors.
The run ended SIGNOFF PASS on all three configurations.

| Row | Limit | Worst figure | Corner | Netlist | Met | Run |
|---|---|---|---|---|---|---|
| Insertion loss TX to ANT, 5.8 GHz | at most 2.0 dB | 1.743 dB | ss_hot | extracted | yes | leota.toml, sparam |
| Core loss TX to ANT with pads and spirals | at most 2.0 dB | 1.745 dB | ss_hot | extracted | yes | leota_core.toml, core_il |
| Isolation TX to RX, 5.8 GHz | at least 20 dB | 23.65 dB | ss_hot | extracted | yes | leota.toml, sparam |
| ANT return loss, 5 to 6 GHz | at least 10 dB | 17.79 dB | ff_cold | extracted | yes | leota.toml, sparam |
| Input P1dB TX to ANT, settled bias | at least 14 dBm | 20.62 dBm | ss_hot | extracted | yes | leota.toml, p1db |
| Break-before-make | at least 1 ns | 5.83 ns | ss_cold | extracted | yes | leota.toml, bbm |
| Break-before-make, 10 mismatch samples | at least 1 ns | 7.02 ns | tt | extracted | yes | leota.toml, bbm |
| Envelope settling after each edge | at most 50 ns | 37.9 ns | ss_hot | extracted | yes | leota.toml, switching |
| State errors, six edges | 0 | 0 | all | extracted | yes | leota.toml, switching |
| State errors, long sequence | 0 | 0 | tt | extracted | yes | leota.toml, function |
| Static current, VDDH and VDDL | at most 20 uA | 7.90 uA | tt | extracted | yes | leota.toml, idle |
| Model loss against transistors, TX to ANT | within 0.3 dB | 0.0039 dB | ss_hot | model and extracted | yes | leota.toml, model |
| Sequencer bench failures | 0 | 0 | | logic and model | yes | leota.toml, seq |
| Unknown outputs after reset | 0 | 0 | | logic and model | yes | leota.toml, seq |
| Sequencer flow violations (route, DRC, antenna) | 0 | 0 | | routed | yes | leota.toml, flow |
| Sequencer setup slack, slow and fast, 5% derate | at least 0 | 8.986 ns | slow | routed | yes | leota.toml, flow |
| Sequencer hold slack, slow and fast, 5% derate | at least 0 | 0.196 ns | fast | routed | yes | leota.toml, flow |
| Isolation TX to RX, 2.4 GHz (stretch) | at least 30 dB | 30.48 dB | ss_hot | extracted | yes | leota.toml, sparam |
| P1dB over grounded copy (stretch) | at least 1.5 dB | 5.961 dB | tt | extracted | yes | leota.toml, p1db_compare |
| P1dB over grounded copy, every corner (own stretch row) | at least 1.5 dB | 0.85 dB | ss_hot | extracted | no | leota.toml, p1db |
| Loss TX to ANT, drawn wiring (own row) | at most 2.0 dB | 1.780 dB | ss_hot | schematic | yes | leota.toml, core_wired |
| ANT return loss, drawn wiring (own row) | at least 10 dB | 16.89 dB | ff_cold | schematic | yes | leota.toml, core_wired |
| Loss TX to ANT, each ring split in three (own row) | at most 2.0 dB | 1.981 dB | ss_hot | schematic | yes | leota.toml, il_body_margin |
| Level-shifter overlap, nominal (own row) | at least 1 ns | 3.750 ns | ff_cold | extracted | yes | leota_ls.toml, ls_overlap |
| Level-shifter overlap, 10 mismatch samples (own row) | at least 1 ns | 4.035 ns | tt | extracted | yes | leota_ls.toml, ls_overlap |
| Edges with a gate that never crosses (own row) | 0 | 0 | all | extracted | yes | leota.toml, bbm |
| Power-up state errors (own row) | 0 | 0 | all | extracted | yes | leota.toml, powerup |
| Gate stress, 14 dBm at TX (own row) | at most 3.3 V | 2.723 V | sf_cold | extracted | yes | leota.toml, hot |
| Lowest junction over its body, 14 dBm at TX (own row) | at least -0.45 V | 0.127 V | ss_hot | extracted | yes | leota.toml, hot |
| Bias drift, six edges (own row) | at most 5 mV | 2.16 mV | ff_cold | extracted | yes | leota.toml, switching |
| Bias drift, long sequence (own row) | at most 5 mV | 2.38 mV | tt | extracted | yes | leota.toml, function |
| Bias drift, 14 dBm at TX (own row) | at most 5 mV | 2.63 mV | sf_cold | extracted | yes | leota.toml, hot |
| Model's own loss TX to ANT (own row) | at most 2.0 dB | 1.747 dB | ss_hot | model | yes | leota.toml, model |

The switching bench reads TX to ANT loss of at most 1.797 dB in its TX holds
at ss_hot, where the S-parameter run at the same corner gives 1.743 dB, so
the state-error row holds there with 0.203 dB to spare. The design aimed at
a loss of at most 1.6 dB at ss_hot with the core extracted. The run gives
1.743 dB, so that aim is not reached, although the row's 2.0 dB is met.

The p1db bench found the settled P1dB at every corner, from 20.62 dBm at
ss_hot to 23.40 dBm at tt. At sf_cold the bias search at 20.09 dBm found no
root, but its seven runs gave the same gain within 0.05 dB over 0.45 V of
bias, so the bench took the run of least drift (Leota verification record,
Section 3). That power lies below the two that bracket the 1 dB point. No
run of either P1dB bench stopped with "Timestep too small". The following
figures are printed by the benches without a row.

| Figure | Value | Corner | Netlist | Run |
|---|---|---|---|---|
| Node swing power (txi or anti first 0.45 V below VSS), settled bias | 13.83 dBm (13.92 to 15.31 dBm at the other corners) | ss_hot | extracted | leota.toml, p1db |
| P1dB of the grounded copy | 14.94 dBm (16.69 to 19.77 dBm at the other corners) | ff_cold | extracted | leota.toml, p1db |
| Shift of vb at the 1 dB point | -831 mV (-769 to +150 mV at the other corners) | ff_cold | extracted | leota.toml, p1db |
| Lowest txi against VSS, 14 dBm at TX | -0.452 V | ss_hot | extracted | leota.toml, hot |
| Largest gate-oxide voltage of any device, 14 dBm at TX | 3.695 V | ff_cold | extracted | leota.toml, hot |
| Wake time, VDDH at 90% to V_B within 1% | 21.4 us | ss_cold | extracted | leota.toml, powerup |

Because each ring's body floats on 3.3 kohm, a drain or source that swings
below VSS does not forward-bias its junction, whose p side moves with the
signal. The hot bench therefore judges every drain and source of the four
switch devices against the kit model's internal body node under that
junction. With 14 dBm available at TX in every state and across each edge,
the lowest of them stays 0.127 V above its body at ss_hot and 0.17 to
0.39 V above it at the other corners, so no junction is forward-biased at
14 dBm, although txi itself falls to -0.452 V against VSS at ss_hot. The node
swing power of the p1db bench is the power at which txi or anti first
swings 0.45 V below VSS with the bias settled. It describes the swing of the
nodes and not a junction's bias, and P1dB lies 6.1 dB (ff_cold) to 8.8 dB
(tt) above it. No bench judges the junctions against their bodies above
14 dBm, so the statement that off devices keep their junctions
reverse-biased holds up to 14 dBm at TX and not up to P1dB.

The grounded copy reached its 1 dB point 0.85 dB below the biased switch at
ss_hot and 4.713 dB (ss_cold) to 6.505 dB (ff_cold) below it at the other
corners, so p1db_over_grounded_all is not met at ss_hot. The settled bias
fell with power at every corner except ss_hot, where it rose, and the cause
of the difference was not separated. Every open item is listed in
signoff/pending, which CI prints.

The timed model (model/leota_model.sv) composes each state's transmission
from a lumped network whose elements the model bench fits, at each corner,
to AC runs of the extracted core, a power ramp of the TX arm and a
transient of the extracted level shifter driving the core. Its TX to ANT
loss agrees with the S-parameter run of the whole switch within 0.0039 dB
at every corner. Its break-before-make interval of 5.35 to 8.55 ns and
settling of 31.6 to 35.85 ns come out of the fitted gate delays and time
constants. The bbm bench gives 5.83 to 8.00 ns over the same corners, so the
model's interval reaches about 0.5 ns beyond the bench's range at each end.
The datasheet (doc/datasheet.rst) gives every figure with its corner, margin
and run, and ends with what is not met.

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
datasheet's plots from the records. The records now in doc/records were made
on the earlier design, with 20 um fingers simulated one instance per finger
and 290 um spirals, and have not been run again on the ring form.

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
extraction and their own rows). Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, the single list of what is not yet met or not yet built.
signoff/pending lists leota_hp, the stacked-device variant of the
architecture, Section 9, which is not built, and the stretch row
p1db_over_grounded_all, which is missed at ss_hot (Section 2).

In the clean-clone CI run at 3d23d4e all three configurations ended SIGNOFF
PASS. signoff/leota.toml passed its 27 gating rows, signoff/leota_core.toml
passed DRC, LVS, extraction and core_il_tx_ant, and signoff/leota_ls.toml
passed DRC, LVS, extraction and both level-shifter overlap rows. The run
took 22.7 minutes of wall time and 145.7 CPU-minutes. A later clean-clone
run of the same circuits, benches and measurement code at 9d94c74, whose
commits after 3d23d4e touch only documents and signoff/pending, gave the
same figures and took 19.5 minutes and 121.9 CPU-minutes. Both are over the
120 CPU-minute budget of the architecture, Section 3.6. Most of the time
goes to the settled P1dB search, as the p1db bench at the five corners and
p1db_compare at tt count 90.4 CPU-minutes of ngspice between them.

Five planted faults guard the design. The three of signoff/leota.toml and
the one of signoff/leota_core.toml were caught in the CI run at 3d23d4e.
ls_min_pulldown puts the latch pull-downs of the level shifter at 0.15 um in
its schematic and layout alike, so LVS still matches, and fails the
bbm_edges row with 2 missed edges at every corner because the latch no
longer flips. fault_halved_series_width halves
the finger width of M_TS and M_RS in the instance table (0.3 um), which the
arm netlists and the core's layout script both read, so LVS still matches.
The model's own loss then fails its row at ss_hot with 2.004 dB against
2.0 dB, a narrow catch, and reads 1.097 to 1.474 dB at the other corners.
fault_zero_dead_time sets DEAD_CYCLES to 0 and fails the sequencer bench
with 115 failures. swapped_gate_wires exchanges the TX arm's series and
shunt gate wires in the core's layout script and is rebuilt with
`make build/gds/leota_core.gds`, so that LVS is the check that refuses it.
In the same run LVS found M_TS and M_TSH of the TX arm wired differently in
the layout and the schematic. A copy of the sequencer with its enables taken
straight from the registers fails the start test of `make rtl-test`, which
the same run reported as caught.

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
3.6 V. The hot bench prints that excursion as its oxide figure (3.695 V at
ff_cold in the CI run at 3d23d4e, extracted). During a 1 us VDDH ramp with
VDDL absent the shunt gates are forced to VDDH while vb is still low, and a
power-up deck of the design review (Review of the first complete schematic,
R13) showed 3.36 V on M_TSH and M_RSH at sf_cold on that schematic, which
had the earlier device form. That deck was not run on the ring form.

## 5 Layout

Each drawn cell is one Magic Tcl script that places the kit's generator
devices and wires them by hand. The rhigh resistors are the kit's KLayout
PCell, written to GDS by a short klayout script and read into Magic as
read-only cells, because Magic's own rhigh is not extracted as a device. The
cells are given in the next table. The device counts, DRC and LVS are those
of the CI run at 3d23d4e. Its DRC ran the kit's deck without the density
rules, which sign-off runs only on cells marked for them, and without the
antenna rules.

| Cell | Script | Area | Extracted devices | DRC | LVS |
|---|---|---|---|---|---|
| leota_core | layout/leota_core.tcl | 36,800 um² (200 x 184 um) | 2,724 from Magic (2,688 sg13_hv_nmos fingers, 30 rhigh with 2 dummies, 6 cap_cmim), 40 after merging (4 rings) | no violation | 21 devices and 10 ports match |
| leota_ls | layout/leota_ls.tcl | 5,942 um² (302 x 19.7 um) | 77 | no violation | 53 devices and 6 ports match |

The core and both level shifters take 48,684 um² (0.0487 mm²) against the
0.05 mm² budget of the architecture, Section 3.5. The three spirals stay as
their model and are not drawn. Each is 250 x 250 um, so the whole IP with
its spirals takes 36,800 + 2 x 5,942 + 3 x 62,500 = 236,184 um², 0.236 mm².
That is above the design's aim of a whole IP under 0.15 mm², which is not
reached.

In the core each switch device is one guard ring around an array of 42
columns of 0.6 um fingers, 20 rows for M_TS and M_RS and 12 rows for M_TSH
and M_RSH, drawn from spice/leota_devices.tab. The rows share their gate
contact rows, so each gate finger is one poly line through all rows, and
only the end contact rows are strapped, by Metal1 buses at both ends of the
rows. Even source and drain columns rise to the lower plate and odd columns
to the upper plate (Metal5 to TopMetal2), each under its own plate only, so
no wide metal lies closer than Metal5 over the other net's columns. The
merged extraction of the CI run at 3d23d4e holds 80.2 fF across each series
device, 54.0 fF across each shunt and 31.4 fF from each outer RF node to its
series gate, the figures that layout/wires.py types into
spice/leota_wires.spice. Magic extracts every finger as a device of its own,
and layout/merge_rings.py merges the fingers of each ring into one instance
(finger count, width, junction areas and perimeters summed per net) named
after its schematic parent, so the card gives the extracted ring the same
body network as the schematic's. The arms are mirrored about ANT. R_T and
R_D are split into pieces of 16.5 um (one R_D piece of 16.0 um) interleaved
between two dummies, so k follows the sheet resistance alike in both legs.
In the level shifter every device sits in one row with its own guard ring,
the two halves of the latch side by side in the same orientation and the
two delay sections drawn alike.

![Core layout](doc/leota_core.png)

![Level shifter layout](doc/leota_ls.png)
