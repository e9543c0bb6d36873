.. ----------------------------------------------------------------------------
.. datasheet.rst   Leota SPDT transmit/receive switch datasheet
.. ----------------------------------------------------------------------------

=======================================================
Leota: 5.8 GHz SPDT transmit/receive switch, IHP SG13G2
=======================================================

1 Description
=============

Leota is a single-pole double-throw transmit/receive switch for the 5.8 GHz
front end of a Wi-Fi radio on IHP SG13G2. It connects the antenna port to
the transmit port or to the receive port, or isolates all three. Two
series-shunt arms of sg13_hv_nmos meet at the antenna node. Each switch
device is one guard ring of 0.6 um fingers, 504 um for the series devices
and 302 um for the shunts, and is simulated as one instance, so the kit's
card gives each ring a body network of 3.3 kohm and the junctions float with
the signal. Every RF node is held at a DC bias of 0.42·VDDH by rhigh
resistors, and the gates are driven to 0 or VDDH through rhigh resistors of
3.6 kohm (series) and 7.2 kohm (shunt), so an off device sits at a negative
gate-source voltage without a negative supply. Each port reaches its RF node
through a 4 pF cap_cmim blocking capacitor and a 1.5-turn TopMetal2 spiral
of 250 um outer diameter, which turns the node capacitance into a lumped
50 ohm line. A break-before-make sequencer sets the state from MODE on CLK,
and one level shifter per arm takes its enable from 1.2 V to the 3.3 V gate
drive.

The main features are listed below.

* Insertion loss at most 1.743 dB at 5.8 GHz at the worst corner
  (1.338 dB at tt), extracted core and level shifters.
* Isolation TX to RX at least 23.65 dB at 5.8 GHz and 30.48 dB at 2.4 GHz.
* ANT return loss at least 17.79 dB from 5 to 6 GHz in either through state.
* Input P1dB of 20.62 dBm with the bias settled at the worst corner
  (23.40 dBm at tt).
* No junction of a switch device forward-biased with 14 dBm at TX, at every
  corner.
* Break-before-make of at least 5.8 ns, envelope settled within 37.9 ns of
  a MODE edge.
* Powers up isolated, and falls back to isolate when VDDL is lost.
* Static current 7.9 uA from both supplies at tt.
* No negative supply and no external DC blocking.
* 0.0487 mm² of drawn cells, 0.236 mm² with the three spirals.

Unless a figure names another run, it comes from the clean-clone CI run at
3d23d4e, extracted core and level shifters. That run is ``signoff run`` on
the configurations of signoff/ at the five corners of Section 4. Its
extracted figures simulate Magic's extraction of leota_core (capacitance
only) with the fingers of each guard ring merged into one instance, and
Magic's extraction of both leota_ls, with the spirals, pads and top-level
wiring as their models. Its schematic figures simulate the schematic core
with the wiring capacitance of the drawing, its spirals and pads. The run
ended SIGNOFF PASS on signoff/leota.toml and on the configurations of both
drawn cells.

2 Block diagram
===============

The signal path and the control path are shown below.

::

    TX -L_T-||- txi --[M_TS]-- anti --[M_RS]-- rxi -||-L_R- RX
          C_BT   |               |               |   C_BR
              [M_TSH]           ||- C_BA      [M_RSH]
                 |               |               |
                tss -||- VSS    L_A -- ANT      rss -||- VSS
                     C_ST                            C_SR
    txi, anti, rxi, tss, rss --R_B-- vb = 0.42 VDDH (R_T, R_D, C_VB)
    g_ts, g_tsh --R_G-- leota_ls (TX)      g_rs, g_rsh --R_G-- leota_ls (RX)
    CLK, RST_N, MODE[1:0] -- leota_seq -- EN_TX, EN_RX -- sg13g2_buf_1

The sequencer decodes MODE as the next table shows.

======  =======  =====  =====  ====  =====  ====  =====
MODE    State    EN_TX  EN_RX  M_TS  M_TSH  M_RS  M_RSH
======  =======  =====  =====  ====  =====  ====  =====
00, 11  isolate  0      0      off   on     off   on
01      TX       1      0      on    off    off   on
10      RX       0      1      off   on     on    off
======  =======  =====  =====  ====  =====  ====  =====

The drawn cells are listed in the next table. The device counts, DRC and
LVS are those of the CI run at 3d23d4e, whose DRC left out the density and
antenna rules. The three spirals stay as their model and are not drawn.

==========  ==================================  =================  ==========================  ============  ===================
Cell        Contents                            Area               Devices extracted           DRC           LVS
==========  ==================================  =================  ==========================  ============  ===================
leota_core  both arms, bias network, C_BT,      36,800 um²         2,724 (40 with each ring    no violation  21 devices and
            C_BA, C_BR                          (200 x 184 um)     merged into one instance)                 10 ports match
leota_ls    VDDL-absent detector, latch,        5,942 um²          77                          no violation  53 devices and
            inverter drivers (two placed)       (302 x 19.7 um)                                              6 ports match
==========  ==================================  =================  ==========================  ============  ===================

The core and both level shifters take 0.0487 mm². With the three spirals of
250 x 250 um the whole IP takes 36,800 + 2 x 5,942 + 3 x 62,500 =
236,184 um², 0.236 mm². The layouts are shown below (``make png``).

.. figure:: leota_core.png

   leota_core, drawn by layout/leota_core.tcl.

.. figure:: leota_ls.png

   leota_ls, drawn by layout/leota_ls.tcl.

3 Pins
======

The pins of the IP are given in the next table.

=========  ==============  ======  ====================================================
Pin        Kind            Domain  Function
=========  ==============  ======  ====================================================
TX         RF              50 ohm  Transmit port, DC-blocked inside, 30 fF pad
RX         RF              50 ohm  Receive port, DC-blocked inside, 30 fF pad
ANT        RF              50 ohm  Antenna port, DC-blocked inside, 30 fF pad
VDDH       supply          3.3 V   Gate drive, level shifters and RF bias divider
VDDL       supply          1.2 V   Sequencer, enable buffers and level-shifter inputs
VSS        ground                  Substrate, device bodies and shunt bypass
CLK        input           VDDL    Sequencer clock
RST_N      input           VDDL    Asynchronous reset to isolate, active low
MODE[1:0]  input           VDDL    Requested state, synchronous to CLK (Section 2)
VB         analog output   VDDH    RF bias node, for probing only, left open
=========  ==============  ======  ====================================================

4 Operating conditions
======================

The switch is specified over the conditions in the next table.

================================  =====  =====  =====  =====
Parameter                         Min    Typ    Max    Unit
================================  =====  =====  =====  =====
VDDH                              3.0    3.3    3.6    V
VDDL                              1.08   1.2    1.32   V
Temperature                       -40    27     85     °C
CLK frequency                            80            MHz
Port impedance, TX, RX and ANT           50            ohm
Available power at TX, any state                14     dBm
================================  =====  =====  =====  =====

The gate stress and junction rows of Section 5.3 are held at 14 dBm
available at TX in the TX, RX and isolate states and across each edge.

The five sign-off corners combine these ranges as the next table shows. The
spiral's TopMetal2 sheet resistance follows the corner.

========  =======  ====  =====  ====  =========  ================
Corner    Process  VDDH  VDDL   Temp  Passives   TopMetal2 (mohm)
========  =======  ====  =====  ====  =========  ================
tt        tt       3.3   1.2    27    typical    11
ss_cold   ss       3.0   1.08   -40   wcs        14.5
ss_hot    ss       3.0   1.08   85    wcs        14.5
sf_cold   sf       3.6   1.08   -40   wcs        14.5
ff_cold   ff       3.6   1.32   -40   bcs        7.5
========  =======  ====  =====  ====  =========  ================

VDDH above 3.3 V exceeds the kit's stated gate rating for the level shifter
devices. The SG13G2 Process Specification rates the HV devices at 3.3 V
across the gate oxide for L of at least 0.6 um (NMOS) and 0.5 um (PMOS), and
every VDDH device of leota_ls is drawn at those lengths. At VDDH of 3.6 V
every settled inverter of the level shifters holds 3.6 V across its gate
oxide. With 14 dBm at TX the largest gate-oxide voltage of any device is
3.695 V at ff_cold (hot bench, extracted). During a 1 us VDDH ramp with VDDL
absent the shunt gates are forced to VDDH while vb is still low, and a
power-up deck of the design review (Leota design review record, R13) gave
3.36 V on M_TSH and M_RSH at sf_cold on the first complete schematic, whose
switch devices had the earlier form. That deck was not run on the ring form.

After VDDH rises, vb needs a wake time of 21.4 us (VDDH at 90% to vb within
1%, worst at ss_cold, powerup bench, extracted) before the loss and
compression figures apply. RST_N must be held low until VDDL and CLK are
stable (Section 6).

5 Electrical characteristics
============================

The figures of the specification's rows and of the project's own RF rows
are given in the next table. Each is the worst of the five corners, and the
margin is the distance to the limit. Every figure is from the CI run at
3d23d4e, and the netlist column says whether it is extracted, schematic or
model.

=======================================  ==========  ==========  =======  ==========  =========  ====================
Parameter                                Limit       Worst       Corner   Margin      Netlist    Run
=======================================  ==========  ==========  =======  ==========  =========  ====================
Insertion loss TX to ANT, 5.8 GHz        ≤ 2.0 dB    1.743 dB    ss_hot   0.257 dB    extracted  sparam
Core loss TX to ANT, pads and spirals    ≤ 2.0 dB    1.745 dB    ss_hot   0.255 dB    extracted  core_il
Isolation TX to RX, 5.8 GHz              ≥ 20 dB     23.65 dB    ss_hot   3.65 dB     extracted  sparam
ANT return loss, 5 to 6 GHz              ≥ 10 dB     17.79 dB    ff_cold  7.79 dB     extracted  sparam
Input P1dB TX to ANT, settled bias       ≥ 14 dBm    20.62 dBm   ss_hot   6.62 dB     extracted  p1db
Isolation TX to RX, 2.4 GHz (stretch)    ≥ 30 dB     30.48 dB    ss_hot   0.48 dB     extracted  sparam
P1dB over grounded copy (stretch)        ≥ 1.5 dB    5.961 dB    tt       4.461 dB    extracted  p1db_compare
P1dB over grounded copy, every corner    ≥ 1.5 dB    0.85 dB     ss_hot   -0.65 dB    extracted  p1db
(own stretch row)
Loss TX to ANT, drawn wiring (own row)   ≤ 2.0 dB    1.780 dB    ss_hot   0.220 dB    schematic  core_wired
ANT return loss, drawn wiring (own row)  ≥ 10 dB     16.89 dB    ff_cold  6.89 dB     schematic  core_wired
Loss TX to ANT, each ring split in       ≤ 2.0 dB    1.981 dB    ss_hot   0.019 dB    schematic  il_body_margin
three (own row)
Static current, VDDH and VDDL            ≤ 20 uA     7.90 uA     tt       12.10 uA    extracted  idle
Model loss against transistors           ≤ 0.3 dB    0.0039 dB   ss_hot   0.296 dB    model      model (5.4)
=======================================  ==========  ==========  =======  ==========  =========  ====================

The body-margin row splits each ring's instance in three, so each part
carries a third of the card's body resistance, and holds the loss to the
specification's limit whether or not the card's fit of the body network
holds for the drawn ring. Its margin of 0.019 dB is the smallest of any loss
row. The design aimed at a loss of at most 1.6 dB at ss_hot with the core
extracted, and 1.743 dB does not reach it.

5.1 Typical RF figures
----------------------

The figures at tt and ss_hot are given in the next table, all from the CI
run at 3d23d4e with the core and level shifters extracted.

===========================================  ======  ======
Parameter                                    tt      ss_hot
===========================================  ======  ======
Insertion loss TX to ANT, TX state (dB)      1.338   1.743
Insertion loss ANT to RX, RX state (dB)      1.338   1.743
Isolation TX to RX, TX state (dB)            26.16   23.65
Isolation TX to RX, TX state, 2.4 GHz (dB)   31.36   30.48
Isolation TX to ANT, isolate state (dB)      21.00   18.45
Isolation TX to ANT, RX state (dB)           25.40   22.48
ANT return loss, worst from 5 to 6 GHz (dB)  18.13   18.16
TX return loss, TX state, 5 to 6 GHz (dB)    19.03   19.49
Loss TX to ANT in the TX holds of the        1.367   1.797
switching bench (dB)
Loss TX to ANT at 0 dBm, p1db bench (dB)     1.385   1.793
Input P1dB, settled bias (dBm)               23.40   20.62
===========================================  ======  ======

Figures are at 5.8 GHz unless a frequency is given. The transient benches
read 0.03 to 0.05 dB more loss than the S-parameter runs at the same
corner. The Leota verification record (Section 4) gives the damping of the
integration methods at the time steps used.

5.2 Compression and junctions
-----------------------------

The settled P1dB of the p1db bench at every corner is given in the next
table, from the CI run at 3d23d4e, extracted core and level shifters. The
node swing power is the available power at which txi or anti first falls
0.45 V below VSS with the bias settled. Because each ring's body floats
with the signal, it describes the swing of the nodes and not the bias of a
junction. The grounded copy is the same switch with its VB port held at
ground.

==================================  ======  =======  ======  =======  =======
Figure                              tt      ss_cold  ss_hot  sf_cold  ff_cold
==================================  ======  =======  ======  =======  =======
Input P1dB, settled (dBm)           23.40   22.23    20.62   22.53    21.44
P1dB of the grounded copy (dBm)     17.44   17.52    19.77   16.69    14.94
P1dB over grounded copy (dB)        5.961   4.713    0.851   5.835    6.505
Node swing power (dBm)              14.61   13.92    13.83   15.17    15.31
P1dB over node swing power (dB)     8.79    8.31     6.79    7.36     6.13
Shift of vb at the 1 dB point (mV)  -431    -520     +150    -769     -831
Lowest txi at the 1 dB point (V)    -3.04   -2.71    -2.13   -2.73    -2.36
==================================  ======  =======  ======  =======  =======

The p1db_compare bench, which runs the switch and the grounded copy side by
side at tt, gave the same 23.40 and 17.44 dBm, so the stretch row
p1db_over_grounded is met with 5.961 dB. The own stretch row
p1db_over_grounded_all is missed at ss_hot, where the copy compresses only
0.85 dB below the switch. At sf_cold the bias search at 20.09 dBm found no
root, but its seven runs gave the same gain within 0.05 dB over 0.45 V of
bias, so the bench took the run of least drift (Leota verification record,
Section 3). That power lies below the two that bracket the 1 dB point. The
settled bias fell with power at every corner except ss_hot, where it rose,
and the cause of the difference was not separated.

The junctions are judged by the hot bench, which drives 14 dBm available
into TX in every state and across each edge and compares every drain and
source of the four switch devices with the kit model's internal body node
under that junction. The lowest of these voltages at every corner is given
in the next table, beside the lowest txi against VSS.

=================================  ======  =======  ======  =======  =======
Figure at 14 dBm (V)               tt      ss_cold  ss_hot  sf_cold  ff_cold
=================================  ======  =======  ======  =======  =======
Lowest junction over its body      0.249   0.171    0.127   0.387    0.351
Lowest txi against VSS             -0.292  -0.420   -0.452  -0.147   -0.137
=================================  ======  =======  ======  =======  =======

Every junction stays reverse-biased at 14 dBm, with 0.127 V to spare at
ss_hot, although txi swings 0.452 V below VSS there. P1dB lies 6.1 to 8.8 dB
above the node swing power. No bench judges the junctions against their
bodies above 14 dBm, so the statement that the junctions of the switch
devices stay reverse-biased holds up to 14 dBm available at TX and not up to
P1dB.

5.3 Supply, stress and bias
---------------------------

The project's own rows on stress and bias are given in the next table, from
the same CI run. The hot bench drives 14 dBm available into TX.

=============================================  =========  =========  =======  ========  =========  =========
Parameter                                      Limit      Worst      Corner   Margin    Netlist    Run
=============================================  =========  =========  =======  ========  =========  =========
Switch device gate-source or gate-drain (V)    ≤ 3.3      2.723      sf_cold  0.577     extracted  hot
Lowest junction over its body (V)              ≥ -0.45    0.127      ss_hot   0.577     extracted  hot
Lowest txi against VSS (V)                     none       -0.452     ss_hot             extracted  hot
Largest gate-oxide voltage, any device (V)     none       3.695      ff_cold            extracted  hot
Bias drift, six edges (mV)                     ≤ 5        2.16       ff_cold  2.84      extracted  switching
Bias drift, long sequence (mV)                 ≤ 5        2.38       tt       2.62      extracted  function
Bias drift, 14 dBm at TX (mV)                  ≤ 5        2.63       sf_cold  2.37      extracted  hot
Power-up state errors                          0          0          all      0         extracted  powerup
Wake time, VDDH at 90% to vb within 1% (us)    none       21.4       ss_cold            extracted  powerup
=============================================  =========  =========  =======  ========  =========  =========

5.4 Model
---------

The timed real-number model (model/leota_model.sv) takes its element values
from block runs of the extracted core and level shifter at each corner: AC
runs of the core in each state, a power ramp of the TX arm to 30 dBm for its
Rapp curve, and a transient of the level shifter driving the core for its
gate delays and time constants. Its TX to ANT loss is composed from those
elements and compared with an S-parameter run of the whole switch at the
same corner. The figures of the model bench at each corner are given in
the next table, from the CI run at 3d23d4e. The block runs and the whole
switch use the extracted cells.

=======  ========  ===========  =========  =========  ========  =========  ==========
Corner   Model IL  Transistors  Error      Model iso  Model     Model      Rapp p
         (dB)      IL (dB)      (dB)       (dB)       bbm (ns)  settle     (ramp)
                                                                (ns)
=======  ========  ===========  =========  =========  ========  =========  ==========
tt       1.341     1.338        0.0033     26.18      7.20      33.25      4.12
ss_cold  1.218     1.215        0.0027     26.51      5.35      35.05      4.45
ss_hot   1.747     1.743        0.0039     23.68      6.05      35.85      2.83
sf_cold  1.098     1.096        0.0021     28.08      6.10      34.75      9.40
ff_cold  1.054     1.051        0.0029     28.04      8.55      31.60      4.77
=======  ========  ===========  =========  =========  ========  =========  ==========

The model's break-before-make is 5.35 to 8.55 ns over the corners, against
5.83 to 8.00 ns from the bbm bench (Section 6), so it reaches about 0.5 ns
beyond the bench's range at each end. The rows on the model are given in
the next table.

==========================================  =============  ==========  =======  ========
Row                                         Limit          Worst       Corner   Margin
==========================================  =============  ==========  =======  ========
Model loss error, TX to ANT, 5.8 GHz        within 0.3 dB  0.0039 dB   ss_hot   0.296 dB
Model loss TX to ANT, 5.8 GHz (own row)     ≤ 2.0 dB       1.747 dB    ss_hot   0.253 dB
==========================================  =============  ==========  =======  ========

The model's compression curve is fitted to a 40 ns ramp from the
small-signal bias, because the bias divider needs microseconds to follow the
power. It is therefore the curve at the start of a burst. Its 1 dB point
lies 1.53 dB above the settled P1dB of Section 5.2 at ss_hot (22.15 against
20.62 dBm), 0.84 dB above at sf_cold and 2.03 dB above at ff_cold, but 0.32
dB below at tt (23.08 against 23.40 dBm) and 0.09 dB below at ss_cold. The
model does not hold the gate edge's kick to the RF bias or compression on
the RX path.

6 Timing
========

MODE is sampled on the rising edge of CLK and decoded straight into the
enable registers. The outgoing enable falls at the first CLK edge after a
MODE change, and between TX and RX the incoming enable rises one CLK cycle
later (DEAD_CYCLES = 1). The latency of each change, counted in rising CLK
edges from the first edge that samples the new MODE, is given in the next
table.

=============================  ===============  ===============
Change                         Enable falls     Enable rises
=============================  ===============  ===============
TX to RX                       EN_TX, edge 1    EN_RX, edge 2
RX to TX                       EN_RX, edge 1    EN_TX, edge 2
TX or RX to isolate            edge 1           none
Isolate to TX or RX            none             edge 1
RST_N released, MODE 01 or 10  none             edge 3
=============================  ===============  ===============

RST_N clears both enables asynchronously and is released through a
two-stage synchroniser, so the first enable can rise at the third CLK edge
after RST_N goes high. RST_N must be held low until VDDL and CLK are
stable. The enables are never high together from any register state, so a
power-up without reset gives isolate, TX or RX. A request that changes
during the dead time is decided again without a glitch.

The analog timing figures are given in the next table. The control edge is
the MODE change, launched 1 ns after a CLK rising edge. The break-before-make
interval runs from the outgoing series gate falling below its RF node bias
to the incoming series gate rising above it.

=======================================  ==========  ==========  =======  ==========  =========  ==========
Parameter                                Limit       Worst       Corner   Margin      Netlist    Run
=======================================  ==========  ==========  =======  ==========  =========  ==========
Break-before-make                        ≥ 1 ns      5.827 ns    ss_cold  4.827 ns    extracted  bbm
Break-before-make, 10 mismatch samples   ≥ 1 ns      7.024 ns    tt       6.024 ns    extracted  bbm
Level-shifter overlap, nominal           ≥ 1 ns      3.750 ns    ff_cold  2.750 ns    extracted  ls_overlap
Level-shifter overlap, 10 samples        ≥ 1 ns      4.035 ns    tt       3.035 ns    extracted  ls_overlap
Edges with a gate that never crosses     0           0           all      0           extracted  bbm
RF envelope to 90% after a MODE edge     ≤ 50 ns     37.94 ns    ss_hot   12.06 ns    extracted  switching
State errors, six edges                  0           0           all      0           extracted  switching
State errors, long sequence              0           0           tt       0           extracted  function
=======================================  ==========  ==========  =======  ==========  =========  ==========

The break-before-make interval is 5.83 to 8.00 ns over the five corners
and 7.02 to 7.33 ns over the ten mismatch samples at tt. The level-shifter
overlap is the time by which the incoming gate of one arm rises above V_B
before the outgoing gate falls below it, at both enable edges, with the
extracted leota_ls driving the schematic TX arm through its gate resistors.
It is 3.75 to 5.26 ns over the five corners and 4.04 to 4.30 ns over the
ten mismatch samples at tt. A state error is
TX to ANT loss above 2.0 dB in TX, ANT to RX loss above 2.0 dB in RX, TX to
RX isolation below 20 dB in any state, or a blocked path less than 10 dB
down in isolate. The switching bench reads TX to ANT loss of at most
1.797 dB in its TX holds at ss_hot, so the state-error row holds there with
0.203 dB to spare. Its lowest TX to RX isolation is 23.32 dB and its
blocked path in isolate 18.23 dB down, both at ss_hot.

The sequencer's self-checking bench, its reset test and its OpenROAD flow
give the figures in the next table, from the CI run at 3d23d4e.

=======================================  ==========  ========================  ===========
Figure                                   Limit       Value                     Run
=======================================  ==========  ========================  ===========
Sequencer bench failures                 0           0                         seq
Unknown outputs after reset              0           0                         seq
Routing, DRC and antenna violations      0           0                         flow
Setup slack, slow and fast, 5% derate    ≥ 0 ns      8.986 ns (slow)           flow
Hold slack, slow and fast, 5% derate     ≥ 0 ns      0.196 ns (fast)           flow
=======================================  ==========  ========================  ===========

The sequencer bench runs rtl/leota_seq.sv inside the timed model with its
typical parameters. It compares both enables at every CLK edge with a cycle
reference of the latencies above, over directed and seeded random MODE
sequences, MODE 00 and 11, resets during a transition and during the dead
time, and a start from each register state. Each state is judged 50 ns
after its edge from the model's loss and isolation. The flow's KLayout deck
also reports 15 markers of the kit's global density rules, which apply to
the whole chip. The sequencer block carries no fill, so these are printed
apart (flow.density_markers) and are not counted as violations.

.. figure:: leota_seq_flow.png

   leota_seq routed by OpenROAD-flow-scripts (flow/run.sh), 100 x 100 um.

7 Plots
=======

The plots are drawn from the records in doc/records by doc/plots.py
(``make plots``). The records were made on the earlier design, whose switch
devices were 20 um fingers simulated one instance per finger and whose
spirals were 290 um, and they have not been run again on the ring form. The
plots therefore show the earlier design, and none of the figures of this
datasheet is read from them.

.. figure:: leota_sparam.png

   Earlier design. Insertion loss, isolation and return loss from 1 to
   12 GHz at tt and ss_hot (doc/records/sparam_wide.csv,
   ``make sweep-sparam``). The band from 5 to 6 GHz is shaded.

.. figure:: leota_compression.png

   Earlier design. Loss from TX to ANT, lowest txi and the shift of vb
   against available power with the bias settled at tt and ss_hot
   (doc/records/compression_tt.csv and compression_ss_hot.csv,
   ``make sweep-compression``).

.. figure:: leota_switching.png

   Earlier design. Transmission of each path over the six mode edges at
   tt, from 5 ns windows of the switching bench
   (doc/records/switching_tt.csv, ``make sweep-switching``).

.. figure:: leota_model_switching.png

   Earlier design. Transmission of each path and the two series gates over
   the first 2 us of the model's switching record, 400 seeded MODE changes
   at the model's typical parameters of that time
   (doc/records/model_switching.csv, ``make sweep-model-switching``).

.. figure:: leota_spiral_q.png

   Earlier design. Insertion loss at 5.8 GHz at tt against the Q of the
   290 um port spirals, set by their TopMetal2 sheet resistance
   (doc/records/spiral_q.csv, ``make sweep-spiral``).

8 Not met
=========

The clean-clone CI run at 3d23d4e ended SIGNOFF PASS on signoff/leota.toml,
signoff/leota_core.toml and signoff/leota_ls.toml, with every gating row
met and every planted fault caught. The row below is a stretch row of the
project's own and is not met. signoff/pending lists it.

================================================  ========  =======  =======  =========  ====
Row                                               Limit     Figure   Corner   Netlist    Run
================================================  ========  =======  =======  =========  ====
P1dB over grounded copy, every corner             ≥ 1.5 dB  0.85 dB  ss_hot   extracted  p1db
(p1db_over_grounded_all)
================================================  ========  =======  =======  =========  ====

At ss_hot the grounded copy reaches 1 dB only 0.85 dB below the biased
switch, while at the other corners it lies 4.713 to 6.505 dB below it
(Section 5.2). The stretch row of the specification, p1db_over_grounded,
is judged at tt alone and is met with 5.961 dB.

The same run took 145.7 CPU-minutes, and a later run of the same code at
9d94c74 took 121.9 CPU-minutes, both over
the 120 CPU-minutes that the
Leota architecture, Section 3.6, allows CI. Most of that time goes to the
settled P1dB search (Leota verification record, Section 7).

Two aims of the design are not reached. The loss at ss_hot with the core
extracted was aimed at 1.6 dB at most and is 1.743 dB. The whole IP with its
three spirals was aimed at under 0.15 mm² and takes 0.236 mm². The stacked
variant for higher transmit power, leota_hp (Leota architecture,
Section 9), is not built, and signoff/pending lists it.
