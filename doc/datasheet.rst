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
series-shunt arms of sg13_hv_nmos meet at the antenna node. Every RF node is
held at a DC bias of 0.42·VDDH by rhigh resistors, and the gates are driven
to 0 or VDDH through rhigh resistors of several kilohms, so an off device
sits at a negative gate-source voltage without a negative supply. Each port
reaches its RF node through a 4 pF cap_cmim blocking capacitor and a 1.2 nH
TopMetal2 spiral, which turns the node capacitance into a lumped 50 ohm
line. A break-before-make sequencer sets the state from MODE on CLK, and one
level shifter per arm takes its enable from 1.2 V to the 3.3 V gate drive.

The main features are listed below.

* Insertion loss at most 1.89 dB at 5.8 GHz at the worst corner
  (1.41 dB at tt), extracted core and level shifters.
* Isolation TX to RX at least 31.4 dB at 5.8 GHz and 39.1 dB at 2.4 GHz.
* ANT return loss at least 14.5 dB from 5 to 6 GHz in either through state.
* Input P1dB at least 16.05 dBm with the bias settled.
* Break-before-make of at least 6.2 ns, envelope settled within 37.4 ns of
  a MODE edge.
* Powers up isolated, and falls back to isolate when VDDL is lost.
* Static current 7.9 uA from both supplies at tt.
* No negative supply and no external DC blocking.

Unless a figure names another run, it comes from the CI run at 645494e,
extracted core and level shifters. That run is ``signoff run`` on every
configuration of signoff/ at the five corners of Section 4, with leota_core
and both leota_ls simulated as Magic extracts them (capacitance only) and
the spirals, pads and top-level wiring as their models. Figures of the
sweeps are from the records in doc/records, each of which names its
command and netlists.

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

The drawn cells are listed in the next table. The three spirals stay as
their model and are not drawn.

==========  ==================================  =================  ==================
Cell        Contents                            Area               Devices extracted
==========  ==================================  =================  ==================
leota_core  both arms, bias network, C_BT,      36,800 um²         96
            C_BA, C_BR                          (200 x 184 um)
leota_ls    VDDL-absent detector, latch,        5,942 um²          77
            inverter drivers (two placed)       (302 x 19.7 um)
==========  ==================================  =================  ==================

The core and both level shifters take 0.0487 mm². Their layouts are shown
below (``make png``).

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
3.69 V at ff_cold (hot bench, extracted). During a 1 us VDDH ramp with VDDL
absent the shunt gates are forced to VDDH while vb is still low, and a
power-up deck of the design review (Leota design review record, R13) gave 3.36 V on M_TSH
and M_RSH at sf_cold on the schematic.

After VDDH rises, vb needs a wake time of 20.9 us (VDDH at 90% to vb within
1%, worst at ss_cold, powerup bench, extracted) before the loss and
compression figures apply. RST_N must be held low until VDDL and CLK are
stable (Section 6).

5 Electrical characteristics
============================

The figures of the specification's rows are given in the next table. Each
is the worst of the five corners, and the margin is the distance to the
limit. Every figure is from the CI run at 645494e, extracted core and level
shifters, except where the run column names another.

=======================================  ==========  ==========  =======  ==========  =========  ====================
Parameter                                Limit       Worst       Corner   Margin      Netlist    Run
=======================================  ==========  ==========  =======  ==========  =========  ====================
Insertion loss TX to ANT, 5.8 GHz        ≤ 2.0 dB    1.893 dB    ss_hot   0.107 dB    extracted  sparam
Core loss TX to ANT, pads and spirals    ≤ 2.0 dB    1.894 dB    ss_hot   0.106 dB    extracted  core_il
Isolation TX to RX, 5.8 GHz              ≥ 20 dB     31.36 dB    ss_hot   11.36 dB    extracted  sparam
ANT return loss, 5 to 6 GHz              ≥ 10 dB     14.46 dB    ss_hot   4.46 dB     extracted  sparam
Input P1dB TX to ANT, settled bias       ≥ 14 dBm    16.05 dBm   ss_hot   2.05 dB     extracted  p1db
Isolation TX to RX, 2.4 GHz (stretch)    ≥ 30 dB     39.1 dB     ss_hot   9.1 dB      extracted  sparam
P1dB over grounded copy (stretch)        ≥ 1.5 dB    -1.135 dB   tt       -2.635 dB   extracted  p1db_compare
Static current, VDDH and VDDL            ≤ 20 uA     7.90 uA     tt       12.10 uA    extracted  idle
Model loss against transistors           ≤ 0.3 dB    0.0011 dB   ss_hot   0.299 dB    model      model (5.4)
=======================================  ==========  ==========  =======  ==========  =========  ====================

5.1 Typical RF figures
----------------------

The figures at tt and ss_hot are given in the next table, from the
wide-band record (doc/records/sparam_wide.csv, ``make sweep-sparam``) and
the compression records (doc/records/compression_tt.csv and
compression_ss_hot.csv, ``make sweep-compression``), all with the core and
level shifters extracted. At 5.8 GHz the wide-band run gives the same
loss, isolation and return loss as the sparam figures of the CI run at
ss_hot.

===========================================  ======  ======
Parameter                                    tt      ss_hot
===========================================  ======  ======
Insertion loss TX to ANT, TX state (dB)      1.413   1.893
Insertion loss ANT to RX, RX state (dB)      1.414   1.894
Insertion loss TX to ANT at 6 GHz (dB)       1.470   1.962
Isolation TX to RX, TX state (dB)            33.63   31.36
Isolation TX to ANT, isolate state (dB)      27.59   25.16
ANT return loss, worst from 5 to 6 GHz (dB)  15.43   14.46
Port spiral Q                                20.3    14.4
Input P1dB, settled bias (dBm)               17.65   16.05
Junction onset (dBm)                         14.64   14.05
Loss at 0 dBm in the transient runs (dB)     1.487   1.978
===========================================  ======  ======

Figures are at 5.8 GHz unless a frequency is given. The ANT match is
centred near 4.5 GHz, where the return loss is 21.0 dB at tt and 19.1 dB
at ss_hot, so the return loss is lowest at the upper band edge. The
transient runs of the compression records read about 0.07 dB more loss at
0 dBm than the S-parameter runs. That is the size of the damping of gear
integration at a 6 ps step found in the Leota verification record
(Section 4), and the P1dB figures carry it.

The port spirals cost part of the loss. At tt the TX to ANT loss is
1.33 dB with a spiral Q of 25.0 and 2.02 dB with a Q of 8.4, so halving the
typical Q of 20.3 adds 0.42 dB (doc/records/spiral_q.csv,
``make sweep-spiral``, Section 7).

5.2 Compression and junction onset
----------------------------------

The settled P1dB and the junction onset at every corner are given in the
next table, from the CI run at 645494e, extracted core and level shifters.
The junction onset is the available power at which txi or anti first
falls below -0.45 V with the bias settled. Above it the drain junctions of
M_TS and M_TSH conduct on each negative peak, so off devices keep their
junctions reverse-biased up to the junction onset, not up to P1dB, and the
compression between the two rests on the kit model's body resistance.

=====================  =====  =======  ======  =======  =======
Figure (dBm)           tt     ss_cold  ss_hot  sf_cold  ff_cold
=====================  =====  =======  ======  =======  =======
Input P1dB, settled    17.64  16.88    16.05   18.69    19.16
Junction onset         14.64  13.94    14.05   15.14    15.23
=====================  =====  =======  ======  =======  =======

The compression curves of Section 7 settle the bias at every power from 0
to 20 dBm at tt and ss_hot. They reach 1 dB at 17.65 and 16.05 dBm, and
the junction onset at 14.64 and 14.05 dBm, as the p1db bench does. Each
power is first run from the small-signal bias, and is searched like a P1dB
point once that run shows vb rising by more than 10 mV over the divider's
time constant. At tt the powers of 15 and 16 dBm, just above the onset,
showed no such rise within a 40 ns run and are taken at the small-signal
bias. Their settled shift of vb was not resolved. In those runs the node
offsets relax and lower vb by up to 15 mV/us, which could hide junction
charging at the same rate, or about 45 mV of settled shift. vb rises
195 mV at 17 dBm and about 1 V at 20 dBm.

5.3 Supply, stress and bias
---------------------------

The project's own rows on stress and bias are given in the next table, from
the same CI run. The hot bench drives 14 dBm available into TX.

=============================================  =========  =========  =======  ========  =========  =========
Parameter                                      Limit      Worst      Corner   Margin    Netlist    Run
=============================================  =========  =========  =======  ========  =========  =========
Switch device gate-source or gate-drain (V)    ≤ 3.3      3.286      ss_hot   0.014     extracted  hot
Lowest txi (V)                                 ≥ -0.45    -0.4035    ss_cold  0.0465    extracted  hot
Largest gate-oxide voltage, any device (V)     none       3.69       ff_cold            extracted  hot
Bias drift, six edges (mV)                     ≤ 5        2.31       ff_cold  2.69      extracted  switching
Bias drift, long sequence (mV)                 ≤ 5        2.35       tt       2.65      extracted  function
Bias drift, 14 dBm at TX (mV)                  ≤ 5        3.37       tt       1.63      extracted  hot
Power-up state errors                          0          0          all      0         extracted  powerup
Wake time, VDDH at 90% to vb within 1% (us)    none       20.9       ss_cold            extracted  powerup
=============================================  =========  =========  =======  ========  =========  =========

5.4 Model
---------

The timed real-number model (model/leota_model.sv) takes its element values
from block runs of the extracted core and level shifter at each corner: AC
runs of the core in each state, a power ramp of the TX arm for its Rapp
curve, and a transient of the level shifter driving the core for its gate
delays and time constants. Its TX to ANT loss is composed from those
elements and compared with an S-parameter run of the whole switch at the
same corner. The figures of the model bench at each corner are given in
the next table, from the CI run at 645494e and, for the bbm, settling and
Rapp columns that the run prints without a row, from
``signoff sim signoff/leota.toml model --corner CORNER`` on the same
netlists. The block runs and the whole switch use the extracted cells.

=======  ========  ===========  =========  =========  ========  =========  ==========
Corner   Model IL  Transistors  Error      Model iso  Model     Model      Rapp p
         (dB)      IL (dB)      (dB)       (dB)       bbm (ns)  settle     (ramp)
                                                                (ns)
=======  ========  ===========  =========  =========  ========  =========  ==========
tt       1.414     1.413        0.0010     33.64      7.30      32.70      2.61
ss_cold  1.364     1.363        0.0006     33.35      5.90      34.35      1.85
ss_hot   1.894     1.893        0.0011     31.36      6.60      35.45      2.05
sf_cold  1.179     1.179        0.0001     35.45      5.85      33.60      2.37
ff_cold  1.069     1.068        0.0005     35.62      8.25      30.75      3.08
=======  ========  ===========  =========  =========  ========  =========  ==========

The rows on the model are given in the next table.

==========================================  =============  ==========  =======  ========
Row                                         Limit          Worst       Corner   Margin
==========================================  =============  ==========  =======  ========
Model loss error, TX to ANT, 5.8 GHz        within 0.3 dB  0.0011 dB   ss_hot   0.299 dB
Model loss TX to ANT, 5.8 GHz (own row)     ≤ 2.0 dB       1.894 dB    ss_hot   0.106 dB
==========================================  =============  ==========  =======  ========

The model's compression curve is fitted to a 40 ns ramp from the
small-signal bias, because the bias divider needs microseconds to follow
the power. It is therefore the curve at the start of a burst, and its 1 dB
point (19.07 dBm at tt, 17.21 dBm at ss_hot) lies above the settled P1dB of
Section 5.2. The model does not hold the gate edge's kick to the RF bias or
compression on the RX path.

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
Break-before-make                        ≥ 1 ns      6.245 ns    sf_cold  5.245 ns    extracted  bbm
Break-before-make, 10 mismatch samples   ≥ 1 ns      7.27 ns     tt       6.27 ns     extracted  bbm
Level-shifter overlap, 10 samples        ≥ 1 ns      4.30 ns     tt       3.30 ns     extracted  ls_overlap
Edges with a gate that never crosses     0           0           all      0           extracted  bbm
RF envelope to 90% after a MODE edge     ≤ 50 ns     37.44 ns    ss_hot   12.56 ns    extracted  switching
State errors, six edges                  0           0           all      0           extracted  switching
State errors, long sequence              0           0           tt       0           extracted  function
=======================================  ==========  ==========  =======  ==========  =========  ==========

A state error is TX to ANT loss above 2.0 dB in TX, ANT to RX loss above
2.0 dB in RX, TX to RX isolation below 20 dB in any state, or a blocked
path less than 10 dB down in isolate. The switching bench reads TX to ANT
loss of at most 1.974 dB in its TX holds at ss_hot, so the state-error row
holds there with 0.026 dB to spare. At tt the switching run of
doc/records/switching_tt.csv (``make sweep-switching``, extracted) settles
within 34.44 ns and reads 1.459 dB from TX to ANT in its TX holds.

The sequencer's self-checking bench, its reset test and its OpenROAD flow
give the figures in the next table, from the CI run at 645494e.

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
(``make plots``). Every curve is from the extracted core and level shifters
with the spirals, pads and top-level wiring as their models.

.. figure:: leota_sparam.png

   Insertion loss, isolation and return loss from 1 to 12 GHz at tt and
   ss_hot (doc/records/sparam_wide.csv, ``make sweep-sparam``). The band
   from 5 to 6 GHz is shaded.

.. figure:: leota_compression.png

   Loss from TX to ANT, lowest txi and the shift of vb against available
   power with the bias settled at tt and ss_hot, with the junction onset
   marked (doc/records/compression_tt.csv and compression_ss_hot.csv,
   ``make sweep-compression``).

.. figure:: leota_switching.png

   Transmission of each path over the six mode edges at tt, from 5 ns
   windows of the switching bench (doc/records/switching_tt.csv,
   ``make sweep-switching``).

.. figure:: leota_model_switching.png

   Transmission of each path and the two series gates over the first 2 us
   of the model's switching record, 400 seeded MODE changes at typical
   parameters (doc/records/model_switching.csv,
   ``make sweep-model-switching``).

.. figure:: leota_spiral_q.png

   Insertion loss at 5.8 GHz at tt against the Q of the port spirals, set
   by their TopMetal2 sheet resistance (doc/records/spiral_q.csv,
   ``make sweep-spiral``).

8 Not met
=========

The rows below are measured and not met.

=============================================  ========  =========  ======  =========  ============
Row                                            Limit     Figure     Corner  Netlist    Run
=============================================  ========  =========  ======  =========  ============
P1dB over grounded copy (p1db_over_grounded)   ≥ 1.5 dB  -1.135 dB  tt      extracted  p1db_compare
=============================================  ========  =========  ======  =========  ============

The stretch row asks for a P1dB at least 1.5 dB above that of an identical
copy whose RF nodes sit at ground, at tt. The figure is -1.135 dB with the
core and level shifters extracted, and -0.94 dB on the schematic. The
grounded copy's settled 1 dB point lies above the switch's, whose bias
rises about 0.43 V with power at its 1 dB point. The cause was not
separated further. A stretch row gates nothing.
