.. ----------------------------------------------------------------------------
.. verification.rst   Simulation time and solver checks of the sign-off
.. ----------------------------------------------------------------------------

===========================================
Leota verification: time and solver checks
===========================================

1 Design
========

The sign-off judges every row at five corners (tt, ss_cold, ss_hot, sf_cold,
ff_cold) on the schematic with estimated wire loads, with the switch devices
written one instance per finger as Magic extracts them. CI runs the
measurement tests and then ``signoff run`` on every configuration, and it is
budgeted at 120 CPU-minutes once the whole specification is built
(Leota architecture, Section 3.6). Every bench runs one ngspice process on
one thread, except the two P1dB benches, which run at most two at a time.
``.ci/run`` prints its own wall time and the user and system time of
everything it ran as its last two lines.

The figures of Sections 2 to 5 are schematic figures with estimated wire
loads, taken before the core and the level shifter were drawn. Section 6
compares the extraction with the schematic, and Section 7 gives the CI run
with both cells extracted. CPU times are the user and system time of
``signoff sim signoff/leota.toml BENCH --corner CORNER`` under
``/usr/bin/time``, one corner at a time, on the shared eight-core machine
with other runs beside them, so they scatter by about 10%.

2 Simulation time
=================

The CPU time of each bench at each corner is given in the next table, in
CPU-minutes. bbm at tt is the nominal run and its ten mismatch samples
together, and the other corners are the nominal run alone (``--samples 0``),
as ``signoff run`` simulates them. The earlier column is the bench before
this change, measured the same way at tt. The benches left unchanged
(sparam, idle, powerup) have none.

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

The simulation benches come to 77.7 CPU-minutes, against about 250 before.
With the measurement tests (about 0.5 CPU-minutes) and the drawn cells'
layout checks and extraction, CI stays under 95 CPU-minutes, and leaves
room for the model (7.5 CPU-minutes), the faults and the flow within the
120 CPU-minutes of the budget. Three benches stay about 1 CPU-minute
over their own budgets: switching, hot and function, whose TX hold around
the reset is twice as long. The earlier switching and
hot runs held 187.5 ns per state at reltol 1e-3, and the earlier p1db ran a
1.28 us ramp (10 CPU-minutes by itself) and 18 runs of 100 ns. The
earlier function and p1db_compare benches were not run again, and their
last measured wall times were about 13 and 15 minutes.

3 Settled P1dB
==============

The p1db bench finds the input 1 dB point with the bias settled at each
power. At high power the rectified junction current lifts vb by 0.2 to
0.6 V, and the divider behind vb settles with a time constant of about
3 us, so an amplitude ramp outruns the bias. The bench therefore runs each
power for 40 ns from a preset vb and preset RF node offsets, and fits the
drift of vb over the last 20 ns with the tone and two harmonics taken out.

The bias search at one power finds the bias at which the drift of vb is
zero, whether that bias lies above or below the small-signal level. The
drift is taken as the shift of vb over one divider time constant. The
divider alone gives it a slope of -1 in vb and the junctions only steepen
it, so each run places the settled bias on one side of it and within twice
its drift of it, the factor of two covering the error in the time constant.
Each step is a secant through the last two runs, kept within the interval
that the runs leave. A step that would leave the interval, or follows two
runs that did not halve it, bisects it. Far from the settled level vb
moves by a few tenths of a volt within one run, so each drift is taken at
the level the run reaches, not at its preset. A power is settled once its
drift moves vb by less than 10 mV per time constant, or once runs on both
sides lie within 20 mV, when the one nearer the interpolated root is taken.
Each run is preset back by the amount the last run moved on its own. A
search fails after ten runs, or as soon as the
interval closes without a root. Each new power starts from a
guessed bias. With one settled power above the onset, the shift of vb is
taken to grow e-fold every 1.2 dB above the onset, and with two the guess
follows the straight line through them.

The power search starts 3 dB above the linear junction onset of the 0 dBm
run, and steps by a secant on compression. It ends when two settled powers
either side of 1 dB lie within 1 dB of each other, or one of them is within
0.1 dB of 1 dB, and the 1 dB point is interpolated between them. The ramp
run of the earlier search is gone.

The bench also prints the junction onset (junction_onset_dbm), the incident
power at which txi or anti first falls below -0.45 V. Below it nothing
conducts, so its runs start from the 0 dBm bias, and the swing is scaled
from run to run until the lower node lands within 25 mV of -0.45 V. The
search and the onset run side by side, two simulations at a time.

The figures of the new search at each corner are given in the next table.
Every run is ``signoff sim signoff/leota.toml p1db --corner CORNER``. The
run at tt took eight runs of 40 ns: one at 0 dBm, two for the onset and five
for the 1 dB point.

============  ==========  ============  ========  ===========  =====
Corner        P1dB        Junction      vb shift  Lowest txi   CPU
              (dBm)       onset (dBm)   (mV)      (V)          (min)
============  ==========  ============  ========  ===========  =====
tt            17.89       14.64         431.6     -0.756       3.12
ss_cold       17.16       13.90         244.3     -0.829       4.04
ss_hot        16.21       13.98         254.5     -0.628       2.53
sf_cold       18.92       15.15         488.0     -0.852       3.98
ff_cold       19.45       15.29         631.4     -0.881       4.78
============  ==========  ============  ========  ===========  =====

The earlier search (a 1.28 us ramp, then 100 ns runs settled to 3 mV at
three powers) gave 17.90 dBm at tt in 27.9 CPU-minutes, with vb 430.6 mV
above its small-signal level and txi at -0.762 V at the 1 dB point. The new
search gives 17.89 dBm, 431.6 mV and -0.756 V in 3.1 CPU-minutes. The
junction onset lies 2.2 to 4.2 dB below P1dB, so the junctions conduct at
every P1dB figure in the table.

The p1db_compare bench runs the same search on the switch and on a copy
whose VB port is held at ground. The copy has no slow bias, so at each power
it only carries its RF node offsets from run to run until they move less
than 10 mV. At tt the copy compresses 1 dB at 18.83 dBm against 17.89 dBm
for the biased switch, so p1db_gain_db is -0.94 dB, against the stretch
row's 1.5 dB. The biased switch loses more as its bias rises 0.43 V with
power, while the copy's nodes start at ground and its small-signal loss is
0.22 dB higher (1.557 dB against 1.339 dB).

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

That table was run on the schematic before the cells were drawn. On the
extracted cells, the switching deck now runs ``method=trap``, whose
trapezoidal rule has none of gear's damping, at a maximum step of 12.5 ps,
and so does function. The next table compares the settings over the whole
switching deck at tt on the extracted cells (TX to ANT loss of the first TX
hold, with sparam at 1.413 dB at the same corner), each run beside seven
others on the eight cores. KLU, now the solver of every bench through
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
state-error row; that move is the removal of a numerical error and larger
than a tenth of the 0.107 dB margin that sparam leaves there. A 12 ps step
stopped with "timestep too small" at a CLK edge with either method, so the
step divides the 12.5 ns clock period. hot and the P1dB point runs keep gear
at 6 ps: hot takes its peaks from the raw samples, and the P1dB fit
resamples the wave linearly, which read the source 0.15 dB low at 12.5 ps.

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
switching     1.66  1.60     1.37    1.95     2.75
function      2.73
hot           3.02  2.17     2.62    2.48     3.51
============  ====  =======  ======  =======  =======

With the earlier reltol 1e-3 and the new holds, the drift at tt was 3.82 mV
in switching and 5.44 mV in hot, over the limit.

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
sf_cold and ff_cold, above the -0.45 V of hot_junction at every corner,
where an earlier run had given -0.68 V at ss_hot.

6 Extraction
============

The core and the level shifter are drawn, and every bench of
signoff/leota.toml simulates them as Magic extracts them (signoff's pex
check, capacitance only). The extraction of each cell is compared with its
schematic in the next table. The CPU times are single runs of
``signoff sim signoff/leota.toml BENCH --corner CORNER``, with and without
``--schematic``, under ``/usr/bin/time``.

=================================  ==========================  ==========================
Figure                             leota_core                  leota_ls
=================================  ==========================  ==========================
Devices in the schematic           77 (60 switch fingers)      53 (59 with fingers apart)
Devices extracted                  96 (divider in pieces)      77 (fingers apart)
Parasitic capacitors               334                         183 (553 fF of wiring)
sparam at tt, CPU                  7.3 s against 5.3 s         schematic in both runs
hot at ss_hot, CPU                 888 s against 706 s         schematic in both runs
=================================  ==========================  ==========================

The hot runs of the table used the earlier 187.5 ns holds. With the 62.5 ns
holds and both cells extracted, hot took 4.4 CPU-minutes and p1db
5.6 CPU-minutes at ss_hot, single runs on the shared machine.

7 CI run
========

``bash .ci/run`` on a clean clone of 645494e, with an empty HOME and CI=true
on the eight-core machine, ended green with SIGNOFF PASS on every
configuration (signoff/leota.toml, signoff/leota_core.toml and
signoff/leota_ls.toml). It printed a wall time of 17.1 minutes and a CPU
time of 104.6 minutes (user and system of all children), within the 120
CPU-minutes of the budget. Its figures are those of every row in the
README and the datasheet, and they equal those of the earlier run at
f804ea0 (14.2 minutes and 89.0 CPU-minutes) on every row that both runs
hold. The new runs are the model at five corners, the sequencer bench, the
flow and two planted faults.
A second clean-clone run at 6294095, after the model bench took its edge
crossings from the bbm measurement, gave the same figure on every row, with
SIGNOFF PASS on every configuration, in 17.9 minutes of wall time and 108.1
CPU-minutes.

sign-off reports no CPU time per run, so the next table gives the wall time
of each run from the times of the files in its run folder (from the first
file written to the last, links left out). Each run is one ngspice process
on one thread, except p1db and p1db_compare, which run two at a time, so
the wall time of a run is close to its CPU time while the machine has a
free core. bbm at tt holds the nominal run and its ten mismatch samples. The
earlier column is the total of the run at f804ea0, measured the same way.
The runs add up to 95.3 minutes. The rest of the 104.6 CPU-minutes is the
layout, the extraction, LVS, DRC, the three planted faults of
signoff/leota.toml (84 s of wall time together) and the tests.

=============  =====  =======  ======  =======  =======  =====  =======
Run (min)      tt     ss_cold  ss_hot  sf_cold  ff_cold  Total  Earlier
=============  =====  =======  ======  =======  =======  =====  =======
sparam         0.07   0.06     0.07    0.08     0.06     0.34   0.28
p1db           4.08   6.99     4.50    3.67     4.21     23.45  21.55
switching      2.70   2.73     2.65    2.71     2.76     13.55  12.84
hot            4.88   5.06     4.91    5.01     4.78     24.63  21.79
function       5.02                                      5.02   4.49
bbm            7.28   0.86     0.93    1.30     1.14     11.51  10.91
powerup        1.21   1.17     1.02    1.23     1.00     5.63   5.69
idle           0.41                                      0.41   0.33
p1db_compare   5.91                                      5.91   5.99
model          0.45   0.40     0.43    0.35     0.37     2.00
seq            1.61                                      1.61
flow           1.21                                      1.21
=============  =====  =======  ======  =======  =======  =====  =======

The runs common to both took 8% more wall time than before. More runs
shared the machine at once, and the cause was not separated further.

8 Model, sequencer and flow
===========================

The model bench fits the timed model at each corner from block runs of the
extracted core and level shifter, runs the model in Icarus and compares its
TX to ANT loss with an S-parameter run of the whole switch at the same
corner. Its figures are given in the next table, from
``signoff sim signoff/leota.toml model --corner CORNER``, one corner at a
time. The CPU time is the bench's own count of its ngspice and Icarus
children, 43 s at tt and at ss_hot.

=======  ========  ===========  =========  ========  ===========  ============
Corner   Model IL  Transistors  Error      Model     Model        Fit residual
         (dB)      IL (dB)      (dB)       bbm (ns)  settle (ns)
=======  ========  ===========  =========  ========  ===========  ============
tt       1.414     1.413        0.00097    7.30      32.70        8.2e-6
ss_cold  1.364     1.363        0.00063    5.90      34.35
ss_hot   1.894     1.893        0.00114    6.60      35.45
sf_cold  1.179     1.179        0.00007    5.85      33.60
ff_cold  1.069     1.068        0.00045    8.25      30.75
=======  ========  ===========  =========  ========  ===========  ============

The elements come from a least-squares fit of Kirchhoff's current law at
every node of the core over three port drives, which fails the run if more
than 1e-3 of the currents is left unexplained. The agreement therefore
tests the model's composition of those elements with the spirals, pads and
wiring, and not a fit to the whole switch. The model's break-before-make
lies inside the bbm bench's range of 6.2 to 11 ns.

The sequencer bench (``signoff sim signoff/leota.toml seq``) runs
rtl/leota_seq.sv inside the model at its typical parameters. A cycle
reference predicts both enables at every CLK edge, and each state is judged
50 ns after its edge from the model's loss, isolation and tone amplitudes,
with the two series gates required to cross 1.26 V (0.42 of the lowest
VDDH) at least 1 ns apart. The reset test asserts RST_N with every register
unknown and the clock stopped, then checks every output of the sequencer
and of the model for X, Z or a value that is not finite at each clock edge.
The results are given in the next table.

=======================================  ==============  ========
Figure                                   Value           CPU time
=======================================  ==============  ========
seq.failures                             0               105 s
seq.unknown_outputs                      0               same run
CLK edges compared with the reference    769
Enable rises, series-gate rises          109, 108
States judged, random resets             114, 7
Shortest series-gate gap                 6.95 ns
flow.violations                          0               78 s
flow.setup_slack_ns (slow, fast)         8.986, 9.518    same run
flow.hold_slack_ns (slow, fast)          0.6005, 0.1962  same run
flow.density_markers                     15              same run
=======================================  ==============  ========

Two planted faults guard these parts. fault_halved_series_width raised the
model's own loss to 2.108 dB at ss_hot, against the 2.0 dB of its row, and
to between 1.149 and 1.541 dB at the other corners, so it is caught at
ss_hot alone. Halving the width also cuts the capacitance that the spirals
tune out, which offsets part of the doubled on-resistance. The locked
il_tx_ant row would also fail on it (2.107 dB on the transistors at ss_hot).
fault_zero_dead_time gave 115 failures in the sequencer bench.

9 Sweeps
========

The sweeps of the datasheet run outside CI through sweeps/leota_sweeps.toml.
Their CPU time is given in the next table, from the header of each record
in doc/records.

==========================  ===============================  ========
Target                      Run                              CPU min
==========================  ===============================  ========
make sweep-compression      compression, tt                  14.0
make sweep-compression      compression, ss_hot              14.8
make sweep-sparam           sparam_wide, tt and ss_hot       0.3
make sweep-spiral           sparam_wide, six tm2_rsh, tt     0.8
make sweep-switching        switching, tt                    3.0
make sweep-model-switching  model, 400 MODE changes          2.6
==========================  ===============================  ========

The p1db bench at tt was run again after the compression curve's option was
added to its script, and gave 17.64 dBm, 14.64 dBm onset and 1.487 dB of
small-signal loss, the figures of the CI run of Section 7.
