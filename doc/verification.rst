.. ----------------------------------------------------------------------------
.. verification.rst   Simulation time and solver checks of the sign-off
.. ----------------------------------------------------------------------------

===========================================
Leota verification: time and solver checks
===========================================

1 Design
========

The sign-off judges every row at five corners (tt, ss_cold, ss_hot, sf_cold,
ff_cold) with the core and the level shifters extracted. Each switch device
sits in its own isolated p-well and is written as one sg13_hv_nmos instance
per 20 um finger with its body on the well's net, as Magic's own extraction
of the core has it, and the isolbox diodes of the four wells are placed one
level above the core. CI runs the measurement tests, the comparison of the
drawn wells with their isolbox sizes (layout/wells.py) and then
``signoff run`` on every configuration. It is budgeted at 120 CPU-minutes
once the whole specification is built (Leota architecture, Section 3.6).
Every bench runs one ngspice process on one thread, except the two P1dB
benches and the model bench, which run at most two at a time. ``.ci/run``
prints its own wall time and the user and system time of everything it ran
as its last two lines.

Three forms of the switch devices appear below. The per-finger form had
20 um fingers written one instance per finger with their bodies on VSS and
spirals of 290 um. The guard-ring form had one instance per ring of 0.6 um
fingers and spirals of 250 um. The isolated-well form is the one drawn now.
The measurements of Sections 2, 4 and 5 chose the run lengths and the
solver settings. They were made on the per-finger form, on its schematic
with estimated wire loads unless a table says otherwise, and were not
repeated on the later forms, except where a table names the clean-clone CI
run at ed795a0. Sections 6 and 8 give that CI run, and Sections 3 and 7
the clean-clone CI run at 5be2712. CPU times of the
trials are the user and system time of
``signoff sim signoff/leota.toml BENCH --corner CORNER`` under
``/usr/bin/time``, one corner at a time, on the shared eight-core machine
with other runs beside them, so they scatter by about 10%.

2 Simulation time
=================

The CPU time of each bench at each corner on the schematic of the per-finger
form is given in the next table, in CPU-minutes. bbm at tt is the nominal
run and its ten mismatch samples together, and the other corners are the
nominal run alone (``--samples 0``), as ``signoff run`` simulates them. The
earlier column is the bench before this change, measured the same way at tt.
The benches left unchanged (sparam, idle, powerup) have none.

=============  ========  =====  =======  ======  =======  =======  =====  ======
Bench          Earlier   tt     ss_cold  ss_hot  sf_cold  ff_cold  Total  Budget
=============  ========  =====  =======  ======  =======  =======  =====  ======
sparam                   0.09   0.10     0.10    0.10     0.09     0.48   1
p1db           27.9      3.12   4.04     2.53    3.98     4.78     18.46  20
switching      10.8      4.30   3.61     3.57    4.52     5.01     21.01  20
hot            9.58      2.81   3.66     3.54    2.98     3.05     16.04  15
function                 6.96                                      6.96   6
bbm            5.86      4.87   0.48     0.44    0.39     0.38     6.56   7.5
powerup        0.54      0.54   0.48     0.58    0.52     0.65     2.78   5
idle                     0.32                                      0.32   1
p1db_compare             5.10                                      5.10   5
Total                                                              77.71  80.5
=============  ========  =====  =======  ======  =======  =======  =====  ======

The simulation benches came to 77.7 CPU-minutes, against about 250 before.
With the measurement tests (about 0.5 CPU-minutes) and the drawn cells'
layout checks and extraction, CI was then estimated at under 95
CPU-minutes, which left room for the model (7.5 CPU-minutes), the faults
and the flow within the 120 CPU-minutes of the budget. Three benches stay
about 1 CPU-minute over their own budgets: switching, hot and function,
whose TX hold around the reset is twice as long. The earlier switching and
hot runs held 187.5 ns per state at reltol 1e-3, and the earlier p1db ran a
1.28 us ramp (10 CPU-minutes by itself) and 18 runs of 100 ns. The
earlier function and p1db_compare benches were not run again, and their
last measured wall times were about 13 and 15 minutes.

That estimate did not hold on the extracted isolated-well form, where the
earlier settled search took 10 to 14 CPU-minutes per corner and the
clean-clone CI run at ed795a0 took 146.7 CPU-minutes. The P1dB bench of
Section 3 takes 1.6 to 5.7 CPU-minutes per corner, and the CI run at
5be2712 took 78.6 CPU-minutes (Section 7).

3 Settled P1dB
==============

The p1db bench (measure/p1db.py, deck benches/fixed_power.sp) finds the
input 1 dB point with the bias settled at each power. Near the 1 dB point
txi swings 2.3 to 3.8 V below VSS, and the settled vb moves by up to about
0.3 V, up at tt and ss_hot and down at sf_cold and ff_cold (table below).
Junction conduction into the n+ nodes and the off shunt's channel both
rectify at such swings, and the runs do not separate their shares. The
divider behind vb settles over microseconds, so no run can wait for it. Each run is therefore 60 ns of one fixed power, trapezoidal at
12.5 ps, from a preset vb and preset RF node offsets. The gain is taken over
the last 10 ns. The drift is the slope, over the last 20 ns with the tone
and two harmonics taken out, of the bias network's level: the charge of
C_VB and of the blocking and bypass capacitors over their sum (2, 4, 4, 4,
5 and 5 pF on vb, txi, anti, rxi, tss and rss). The exchange of charge
through R_B, whose R_B*C_B is near 34 ns, leaves that level alone. With
offsets far from their rest the junctions inject a different current, so
the drift is read only after 40 ns, by which time the offsets of a run
preset from a settled one move by less than 2 mV in 20 ns.

The first run is at 0 dBm from the operating point. Its drift is the
solver's own, is taken off every later run, and fails the bench if it would
move the level by more than the tolerance below.

At one power each run predicts its distance to rest as its drift times the
restoring time. That time is 2.5 us until two runs of the power measure one
between 0.3 and 5 us (2.2 us at tt, down to 0.7 us at ff_cold). A power is
settled by the first of these rules that holds:

* a run's distance to rest is at most 50 mV, about 0.04 dB of gain at tt
* two runs of opposite drift lie within 100 mV of each other
* two runs of opposite drift give gains within 0.05 dB of each other

Under the last two rules every figure is interpolated to the zero of the
drift between the pair. Until runs of both signs exist, the next run is
preset by the distance to rest, at most 0.3 V. Once they exist, it is
preset at the zero between them. A power that is not settled after six
runs fails the bench. The first run of a new power starts from the settled
run nearest in power, its level moved along the line through the two
nearest.

The power search starts 7.5 dB above the power at which txi or anti of the
0 dBm run, scaled, would first reach -0.45 V. It steps by a secant on
compression of at most 3 dB. It ends when two settled powers either side of
1 dB lie within 1 dB of each other or one of them is within 0.15 dB of 1 dB,
and the 1 dB point is interpolated between them. Where every power lies on
one side and the nearest is within 0.15 dB of 1 dB, the secant's next step
is the answer. The bench prints the drift of vb itself and of the level at
the reported point, and the largest distance to rest of the runs it rests
on.

Far above the 1 dB point ngspice can stop a run with "Timestep too small".
Such a run is made once more with the maximum step halved, and a second
stop fails the bench.

The figures at each corner in the clean-clone CI run at 5be2712, with the
core and level shifters extracted, are given in the next table. The vb
shift and the lowest txi are those at the 1 dB point, and the CPU time is
the bench's own count of its ngspice runs.

============  ==========  ========  ===========  ==========  ====  =====
Corner        P1dB        vb shift  Lowest txi   Distance    Runs  CPU
              (dBm)       (mV)      (V)          to rest           (min)
                                                 (mV)
============  ==========  ========  ===========  ==========  ====  =====
tt            22.50       +174.4    -2.693       40.9        4     1.58
ss_cold       21.99       +6.9      -2.768       38.2        5     2.08
ss_hot        20.57       +161.3    -2.253       15.8        7     2.65
sf_cold       25.11       -271.6    -3.844       32.7        10    5.12
ff_cold       25.44       -286.8    -3.796       49.7        11    5.68
============  ==========  ========  ===========  ==========  ====  =====

The earlier search (Leota design failures, 9.2) gave 22.60, 23.37, 20.61,
25.18 and 25.52 dBm in 16 to 22 runs a corner. The new bench is within
0.1 dB of it at four corners. At ss_cold it gives 21.99 dBm against 23.37.
The earlier search settled 271 mV below the small-signal level at its 1 dB
point, while runs of 150 ns at 22.28 dBm find one rest, 85 mV above that
level, between 0.95 and 1.40 V (Leota design failures, 9.4). The earlier
rest at 23.37 dBm was not run again.

The p1db_compare bench runs the same search on the switch and on a copy
whose VB port is held at ground, at tt. The copy has no slow bias, so at
each power it carries its RF node offsets from run to run until none moves
more than 10 mV, and its search starts 4 dB below the switch's. In the CI
run at 5be2712 it gave 22.50 dBm for the switch, in the same runs as the
p1db bench at tt, and 18.29 dBm for the copy, so p1db_gain_db is 4.216 dB against the stretch
row's 1.5 dB, in 7 runs and 2.72 CPU-minutes. The p1db bench no longer runs
the copy at every corner, so the own stretch row p1db_over_grounded_all is
not run (signoff/pending). Its last figures, at 889c291 with the earlier
search, were 1.115 dB at ss_hot and 4.452 to 8.731 dB at the other corners.

4 Mode benches
==============

The mode benches (switching, function, hot, bbm) carry the sequencer in
d_cosim behind XSPICE bridges. Their holds are now five CLK cycles
(62.5 ns) where they were 187.5 ns, and the first state is held 62.5 ns. No
state, edge, corner or sample was removed. The function bench holds the TX
state around its reset for 125 ns, so TX is judged for 73 ns before the
reset falls, and it holds RX for a whole hold after the withdrawn TX
request, which is now judged as well. bbm keeps 50 ns before its first edge
and uses 62.5 ns holds, since the incoming gate crosses the bias about
30 ns after its MODE edge.

ngspice cuts trtol to 1 for the whole circuit when XSPICE devices are
present, unless the control variable xtrtol is set, so the earlier
``trtol`` settings never reached these benches. switching, function and hot
now run at reltol 1e-4 with trtol 70 and ``set xtrtol=70``. Over 150 ns of
the switching deck at tt this took 75 s of CPU against 87 s at reltol 1e-3
with trtol 1. The maximum step stays at 6 ps, because the integration's
damping grows quickly with the step, as the next table shows for the same
150 ns at tt.

==========================================  ==========  ==============
Settings, switching deck, 150 ns at tt      CPU (s)     TX to ANT (dB)
==========================================  ==========  ==============
reltol 1e-3, trtol 1, 6 ps (earlier)        87          1.342
reltol 1e-4, xtrtol 70, 6 ps (now)          75          1.354
reltol 1e-4, xtrtol 70, 10 ps               44          1.525
reltol 1e-4, xtrtol 70, 14 ps               37          1.830
==========================================  ==========  ==============

That table was run on the schematic of the per-finger form before the
cells were drawn. Once the cells were drawn, the switching deck was moved
to ``method=trap``, whose trapezoidal rule has none of gear's damping, at a
maximum step of 12.5 ps, and so was function. The next table compares the
settings over the whole switching deck at tt on the extracted cells of the
per-finger form (TX to ANT loss of the first TX hold, with sparam at
1.413 dB at the same corner), each run beside seven others on the eight
cores. KLU, now the solver of every bench through
the configurations' spice options, gave the same figures as Sparse to the
last digit printed in 0.8 of its time, in a 187.5 ns run at tt.

==========================================  ==========  ==============  ==========
Settings, switching deck at tt, extracted   CPU (s)     TX to ANT (dB)  settle_ns
==========================================  ==========  ==============  ==========
gear, 6 ps (before)                         235         1.500           34.45
trap, 6 ps                                  231         1.435           34.45
trap, 8 ps                                  181         1.440           34.45
trap, 10 ps                                 147         1.447           34.45
trap, 12.5 ps (now)                         124         1.457           34.44
==========================================  ==========  ==============  ==========

The step from 6 ps to 12.5 ps under trap moves the loss by 0.022 dB, under a
tenth of the row's 0.54 dB margin at tt, and settling by 0.01 ns. The change
of method moves the loss toward the S-parameter figure by 0.04 dB at tt and
by 0.04 and 0.05 dB at ss_hot, where gear's 2.00 and 2.02 dB had broken the
state-error row. That move is the removal of a numerical error, and it is
larger than a tenth of the 0.107 dB margin that sparam left there. A 12 ps
step stopped with "timestep too small" at a CLK edge with either method, so
the step divides the 12.5 ns clock period. hot and the fixed-power runs of
the p1db and abs_max benches now take trap at 12.5 ps as well. On the
extracted cells hot then read stress within 2 mV, the lowest junction within
7 mV, the bias drift within 0.2 mV and the settling time to the step of gear
at 6 ps, at ss_hot, sf_cold and ff_cold, in about half the CPU. Its peaks are
raw samples, and over many cycles the sample phase slides against the tone,
so the samples reach the peaks. The fixed-power runs fit their tones on the
solver's own samples, since the even-grid fit read the source 0.15 dB low
at 12.5 ps (Leota design failures, 9.3).

Each mode bench prints its bias drift (drift_mv): the largest change of vb
between the ends of two successive holds of the same state, taken from a
5 ns fit at the end of each hold. The edges between two such holds inject
charge of both signs, so what remains is the solver's drift and the slow
decay of earlier gate kicks through the divider. Rows of the project's own
(switching_drift, function_drift, hot_drift) hold it under 5 mV. The figures
are given in the next table.

============  ====  =======  ======  =======  =======
Bench (mV)    tt    ss_cold  ss_hot  sf_cold  ff_cold
============  ====  =======  ======  =======  =======
switching     1.76  1.19     1.37    1.41     2.52
function      2.01
hot           2.22  1.60     1.70    1.70     2.73
============  ====  =======  ======  =======  =======

These are the figures of the CI run at 5be2712, extracted, with hot on
trapezoidal steps (Section 4). With the
earlier reltol 1e-3 and the new holds, the drift at tt was 3.82 mV in
switching and 5.44 mV in hot, over the limit.

5 Solver and step checks
========================

A figure may move by less than a tenth of its margin (figure less limit)
where a solver setting or a time step changes. The switching and hot decks
with the new holds were run at tt with the earlier settings (reltol 1e-3,
trtol cut to 1) and with the new ones, so the change of solver settings is
seen alone. The results are given in the next table.

========================  =======  ========  ======  ======  ======  ======
Figure at tt              Earlier  New       Limit   Margin  Tenth   Moved
                          solver   solver
========================  =======  ========  ======  ======  ======  ======
switching.settle_ns       31.44    31.45     50      18.55   1.86    0.01
switching.il_tx_ant_db    1.349    1.361     2.0     0.639   0.064   0.012
switching.il_ant_rx_db    1.313    1.329     2.0     0.671   0.067   0.016
switching.iso_tx_rx_db    35.42    35.44     20      15.44   1.54    0.02
switching.state_errors    0        0         0
hot.stress_v              2.992    2.994     3.3     0.306   0.031   0.002
hot.lowest_txi_v          -0.2960  -0.2969   -0.45   0.153   0.015   0.001
hot.settle_ns             31.95    31.95     50      18.05   1.81    0
========================  =======  ========  ======  ======  ======  ======

The maximum step was not changed, since 10 ps moved the TX to ANT loss by
0.17 dB (Section 4). The shorter holds and the new P1dB search moved the
figures at tt as the next table shows, against the benches before this
change.

========================  =======  =======  ======  ======  ======  ======
Figure at tt              Before   After    Limit   Margin  Tenth   Moved
========================  =======  =======  ======  ======  ======  ======
p1db.p1db_in_dbm          17.90    17.89    14      3.89    0.39    0.01
switching.settle_ns       31.45    31.45    50      18.55   1.86    0
switching.il_tx_ant_db    1.338    1.361    2.0     0.662   0.066   0.023
switching.iso_tx_rx_db    35.51    35.44    20      15.51   1.55    0.07
hot.stress_v              2.991    2.994    3.3     0.309   0.031   0.003
hot.lowest_txi_v          -0.3162  -0.2969  -0.45   0.134   0.013   0.019
bbm.bbm_ns                8.699    8.711    1.0     7.699   0.770   0.012
bbm.bbm_ns, 10 samples    8.506    8.525    1.0     7.506   0.751   0.019
========================  =======  =======  ======  ======  ======  ======

Only hot.lowest_txi_v moved by more than a tenth of its margin, and it rose.
The solver settings moved it by 1 mV (previous table), so the 19 mV comes
from the holds. The earlier run was 850 ns long at reltol 1e-3, where vb
drifts (Leota design review, R16), against 312.5 ns now, and the cause was
not separated further. With the new holds the lowest txi at 14 dBm is
-0.297, -0.419, -0.416, -0.176 and -0.166 V at tt, ss_cold, ss_hot,
sf_cold and ff_cold, where an earlier run had given -0.68 V at ss_hot. On
the isolated-well form hot_junction judges the lowest drain or source of any
switch device against its own well. In the CI run at 5be2712 that is
-0.089, -0.171, -0.178, -0.004 and +0.005 V at the five corners, always at
M_TSH, while txi falls to -0.234, -0.378, -0.424, -0.089 and -0.063 V
against VSS.

6 Extraction
============

The core and the level shifter are drawn, and every bench of
signoff/leota.toml simulates them as Magic extracts them (capacitance
only). Magic extracts every finger of the core as a device of its own with
its body on the net of its well, and that netlist is the one signed off
(Leota design review record, R29). The well junctions are not in it,
because Magic does not extract the isolbox, so the benches place the
isolbox diodes of spice/leota_wells.spice on the core's well and ring
ports. The extraction of each cell in the CI run at ed795a0 is compared
with its schematic in the next table, with the results of the DRC, LVS and
extraction checks of signoff/leota_core.toml and signoff/leota_ls.toml in
the same run. The DRC check ran without the density rules, which sign-off
runs only on cells marked for them, and without the antenna rules.

=================================  ==========================  ==========================
Figure                             leota_core                  leota_ls
=================================  ==========================  ==========================
Devices in the schematic           85 (60 fingers, 19 rhigh,   53 (59 with fingers apart)
                                   6 cap_cmim)
Devices extracted by Magic         104 (60 fingers, 38 rhigh   77 (fingers apart)
                                   with the divider in 21
                                   pieces, 6 cap_cmim)
Parasitic capacitors               470                         183
Wiring capacitance                 723.4 fF                    553 fF
DRC                                no violation                no violation
LVS                                85 devices and 18 ports     53 devices and 6 ports
                                   match                       match
=================================  ==========================  ==========================

The 38 extracted rhigh of the core are 9 bias and gate resistors, the
divider's 19 pieces and its 2 dummies, and the 8 well and ring resistors.
The 18 ports of leota_core include the four well nets (W_TS, W_TSH, W_RS,
W_RSH) and the four ring nets (N_TS, N_TSH, N_RS, N_RSH), which carry the
isolbox diodes one level up. LVS does not compare those diodes, and
signoff/pending lists that as lvs_isolbox. layout/wells.py reads each drawn
nBuLay from the GDS and holds it to the isolbox w and l, and in the CI run
all four wells matched (24.3 x 20.8 um for the series wells, 12.5 x 24.3 um
for the shunt wells). In the same extraction most of each well net's
capacitance lies to its own gate and RF plates over it. W_TS holds 35.1 fF,
of which 22.4 fF is to g_ts and 6.6 fF to txi, and each well net has 0.5 fF
to VSS.

7 CI run
========

``bash .ci/run`` on a clean clone of 5be2712, on the eight-core machine,
printed a wall time of 12.7 minutes and a CPU time of 78.6 minutes (user
and system of all children), and exited with 0. That is within the 120
CPU-minutes of the budget (Leota architecture, Section 3.6), and
signoff/pending no longer lists the budget. The start test of the
sequencer caught its planted copy, the 225 measurement tests passed, and
layout/wells.py matched all four wells. signoff/leota.toml ended SIGNOFF
PASS with 28 of 28 rows, and its three planted faults were caught.
signoff/leota_core.toml ended SIGNOFF PASS with DRC, LVS, extraction and
core_il_tx_ant (1.548 dB at ss_hot against 2.0 dB), and LVS caught its
planted fault swapped_gate_wires. signoff/leota_ls.toml ended SIGNOFF PASS
with DRC, LVS, extraction and both overlap rows (3.684 ns at ff_cold and
4.022 ns over the samples at tt, against 1 ns). The figures of the README
and the datasheet are those of this run. The commits after it change the
numbering of the abs_max bench's run folders, the curve mode of the p1db
bench, documents, records and plots, and no bench of CI.

The earlier clean-clone runs of the isolated-well form took 146.7 to 183.4
CPU-minutes, and the settled P1dB search took 74.0 of them by its own
count. The p1db bench at five corners and p1db_compare at tt now take 19.8
CPU-minutes of ngspice, the abs_max bench 5.6 and the hot bench about half
of its earlier time on trapezoidal steps (Section 4).

sign-off reports no CPU time per run, so the next table gives the wall time
of each run from the times of the files in its run folder (from the first
file written to the last, links left out). Each run is one ngspice process
on one thread, except p1db_compare, abs_max and model, which run two at a
time, so the wall time of a run is close to its CPU time while the machine
has a free core. bbm at tt and ls_overlap at tt hold the nominal run and its
ten mismatch samples. core_il belongs to signoff/leota_core.toml and
ls_overlap to signoff/leota_ls.toml. The earlier column is the total of the
CI run at ed795a0, measured the same way. The runs add up to 72.5 minutes.

===============  =====  =======  ======  =======  =======  =====  =======
Run (min)        tt     ss_cold  ss_hot  sf_cold  ff_cold  Total  Earlier
===============  =====  =======  ======  =======  =======  =====  =======
sparam           0.06   0.05     0.04    0.05     0.04     0.24   0.28
p1db             1.69   2.21     2.79    5.46     6.04     18.19  58.85
abs_max          1.07   1.06     0.88    0.75     0.65     4.39
switching        2.23   2.49     2.41    2.33     2.35     11.80  14.92
hot              2.68   3.12     2.90    2.74     2.15     13.59  23.28
function         3.94                                      3.94   4.99
bbm              5.16   0.50     0.50    0.55     0.57     7.27   12.53
powerup          0.96   0.97     0.90    0.94     0.91     4.68   6.13
idle             0.32                                      0.32   0.42
p1db_compare     1.75                                      1.75   13.07
model            0.44   0.43     0.38    0.40     0.39     2.04   2.41
seq              1.69                                      1.69   2.06
flow             0.86                                      0.86   1.08
il_body_margin   0.01   0.01     0.01    0.01     0.01     0.04   0.06
core_il          0.01   0.01     0.01    0.01     0.01     0.04   0.05
ls_overlap       1.18   0.10     0.10    0.17     0.10     1.65   1.99
===============  =====  =======  ======  =======  =======  =====  =======

The benches whose work did not change (switching, function, bbm, powerup,
model) ran 15 to 42% faster than in the run at ed795a0, so part of the
saving lies in the load of the machine and not in the benches. At the pace
of that run the same work would take about 100 CPU-minutes, an estimate and
not a run.

8 Model, sequencer and flow
===========================

The model bench fits the timed model at each corner from block runs of the
extracted core and level shifter, runs the model in Icarus and compares its
TX to ANT loss with an S-parameter run of the whole switch at the same
corner. Its figures are given in the next table, from the CI run at
ed795a0. The CPU time is the bench's own count of its ngspice and Icarus
children, 36.7 s at tt and 36.1 s at ss_hot.

=======  ========  ===========  =========  ========  ===========  ============
Corner   Model IL  Transistors  Error      Model     Model        Fit residual
         (dB)      IL (dB)      (dB)       bbm (ns)  settle (ns)
=======  ========  ===========  =========  ========  ===========  ============
tt       1.150     1.148        0.00212    7.60      32.35        9.04e-6
ss_cold  1.081     1.079        0.00150    6.10      34.00        1.37e-5
ss_hot   1.549     1.546        0.00301    6.80      35.20        1.56e-5
sf_cold  0.8958    0.8953       0.00059    6.30      33.15        9.89e-6
ff_cold  0.8861    0.8846       0.00150    8.55      30.40        1.17e-5
=======  ========  ===========  =========  ========  ===========  ============

The elements come from a least-squares fit of Kirchhoff's current law at
every node of the core over three port drives, which fails the run if more
than 1e-3 of the currents is left unexplained. The agreement therefore
tests the model's composition of those elements with the spirals, pads and
wiring, and not a fit to the whole switch. The model's break-before-make is
6.10 to 8.55 ns over the five corners, and the bbm bench gives 6.58 to
8.51 ns over the same corners (7.61 to 7.82 ns over its ten samples at tt).
The model's interval therefore lies 0.48 ns below the bench's lowest figure
at ss_cold and 0.04 ns above its highest at ff_cold.

The model's compression comes from a power ramp of the core from TX to ANT
that stops at 25 dBm (Leota design failures, 8.2). Its Rapp fit puts the
ramp's 1 dB point at 25.29, 24.01, 23.97, 26.48 and 26.48 dBm at tt,
ss_cold, ss_hot, sf_cold and ff_cold. At tt, sf_cold and ff_cold that point
lies above the end of the ramp, so there it is an extrapolation of the fit.

The sequencer bench (``signoff sim signoff/leota.toml seq``) runs
rtl/leota_seq.sv inside the model at its default parameters, a typical fit
made on the per-finger form and not refitted since. A cycle reference
predicts both enables at every CLK edge, and each state is judged 50 ns
after its edge from the model's loss, isolation and tone amplitudes, with
the two series gates required to cross 1.26 V (0.42 of the lowest VDDH) at
least 1 ns apart. The reset test asserts RST_N with every register unknown
and the clock stopped, then checks every output of the sequencer and of the
model for X, Z or a value that is not finite at each clock edge. The
results of the CI run at ed795a0 are given in the next table, with the wall
time of each run (Section 7).

=======================================  ==============  =========
Figure                                   Value           Wall time
=======================================  ==============  =========
seq.failures                             0               124 s
seq.unknown_outputs                      0               same run
CLK edges compared with the reference    769
Enable rises, series-gate rises          109, 108
States judged, random resets             114, 7
Shortest series-gate gap                 6.95 ns
flow.violations                          0               65 s
flow.setup_slack_ns (slow, fast)         8.986, 9.518    same run
flow.hold_slack_ns (slow, fast)          0.6005, 0.1962  same run
flow.density_markers                     15              same run
=======================================  ==============  =========

Two planted faults guard these parts. fault_halved_series_width sets the
finger width of M_TS and M_RS to 10 um in the device table, which the arm
netlists and the core's layout script both read, so LVS still matches. In
the CI run at ed795a0 it raised the model's own loss to 2.205 dB at ss_hot,
against the 2.0 dB of its row, and to between 1.127 and 1.560 dB at the
other corners, so it is caught at ss_hot alone, by 0.205 dB. The
transistors gave 2.203 dB at ss_hot in the same runs. fault_zero_dead_time
gave 115 failures in the sequencer bench.

9 Sweeps
========

The sweeps of the datasheet run outside CI through sweeps/leota_sweeps.toml.
Their CPU time is given in the next table, from the header of each record
in doc/records.

==========================  ====================================  ========
Target                      Run                                   CPU min
==========================  ====================================  ========
make sweep-compression      compression, tt                       6.0
make sweep-compression      compression, ss_hot                   4.5
make sweep-sparam           sparam_wide, tt and ss_hot            0.2
make sweep-spiral           sparam_wide, six tm2_rsh, tt          0.4
make sweep-switching        switching, tt                         2.2
make sweep-body             body_forms, five forms, ss_hot        1.7
make sweep-model-switching  model, 400 MODE changes               none
==========================  ====================================  ========

The compression, wideband, spiral and switching records were made on the
isolated-well form with the core and level shifters extracted by Magic.
The body-form record was made on the schematic of leota_core at ss_hot,
each form at its own spiral (Leota loss error budget, Section 3). The
model's switching record comes from the model alone at its default
parameters, which were fitted on the per-finger form, predates the
isolated-well form, and carries no CPU time in its header.
