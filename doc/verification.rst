.. ----------------------------------------------------------------------------
.. verification.rst   Simulation time and solver checks of the sign-off
.. ----------------------------------------------------------------------------

===========================================
Leota verification: time and solver checks
===========================================

1 Design
========

The sign-off judges every row at five corners (tt, ss_cold, ss_hot, sf_cold,
ff_cold) with the core and the level shifters extracted, and with each
switch device written as one instance per guard ring, as the merged
extraction of the core has it. CI runs the
measurement tests and then ``signoff run`` on every configuration, and it is
budgeted at 120 CPU-minutes once the whole specification is built
(Leota architecture, Section 3.6). Every bench runs one ngspice process on
one thread, except the two P1dB benches, which run at most two at a time.
``.ci/run`` prints its own wall time and the user and system time of
everything it ran as its last two lines.

The figures of Sections 2 to 5 are schematic figures with estimated wire
loads, taken before the core and the level shifter were drawn, on the
earlier switch devices of 20 um fingers written one instance per finger,
except where a table names the CI run at 3d23d4e. Section 6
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

That estimate no longer holds. On the extracted ring form the settled
search of Section 3 takes 12 to 20 CPU-minutes per corner, and the
clean-clone CI run at 3d23d4e took 145.7 CPU-minutes, and a later one of
the same code 121.9 (Section 7).

3 Settled P1dB
==============

The p1db bench finds the input 1 dB point with the bias settled at each
power. At high power the rectified junction current moves vb by several
tenths of a volt, and the divider behind vb settles with a time constant of
about 3 us, so an amplitude ramp outruns the bias. The bench therefore runs
each power for 40 ns from a preset vb and preset RF node offsets, fits the
drift of vb over the last 20 ns with the tone and two harmonics taken out,
and takes the gain from the last 10 ns.

The first run is at 0 dBm from the operating point, where nothing
conducts, so its drift is the solver's own. That drift is subtracted from
the drift of every later run, and the bench fails if it exceeds 30 mV per
divider time constant.

The bias search at one power finds the bias at which the drift of vb is
zero, whether that bias lies above or below the small-signal level, within
0.2 to 3.3 V. The drift is taken as the shift of vb over one divider time
constant. The divider alone gives it a slope of -1 in vb and the junctions
only steepen it, so each run places the settled bias on one side of it and
within twice its drift of it, the factor of two covering the error in the
time constant. Each step is a secant through the last two runs, at most
0.15 V and kept within the interval that the runs leave. A step that would
leave the interval, or follows two runs that did not halve it, bisects it.
Far from the settled level vb moves by a few tenths of a volt within one
run, so each drift is taken at the level the run reaches, not at its
preset, and each run is preset back by the amount the last run moved on its
own.

A power is settled by the first of these rules that holds:

* its drift moves vb by less than 10 mV per time constant
* runs of both drift signs lie within 20 mV of each other
* runs of both drift signs give gains within 0.02 dB of each other, at any
  distance in bias

Under the last two rules the run nearer the root interpolated between the
pair is taken. Far above the onset the drift turns steep while the gain
hardly moves with the bias, which is why the gain rule exists.

A search fails after ten runs, or as soon as its interval closes without a
root. Such a power is still accepted if every run of its search gave the
same gain within 0.05 dB over at least 0.3 V of bias, because its
compression then does not depend on where the bias settles. The run of
least drift is taken, and the bench prints "bias not settled, gain within
0.05 dB" with the number of runs. Otherwise the bench fails.

Far above the 1 dB point ngspice can stop a run with "Timestep too small".
Such a run is made once more with the maximum step halved from 6 ps to
3 ps, and the bench prints "timestep too small, run again with half the
maximum step". A second stop fails the bench.

Each new power starts from a guessed bias. With one settled power above the
onset, the shift of vb is taken to grow e-fold every 1.2 dB above the
onset. With two, a rising shift is followed along the straight line through
them, and a falling one is not carried on, so the guess is the nearer
settled bias.

The power search starts 3 dB above the linear junction onset of the 0 dBm
run, and steps by a secant on compression of at most 3 dB. It ends when two
settled powers either side of 1 dB lie within 1 dB of each other, or one of
them is within 0.1 dB of 1 dB, and the 1 dB point is interpolated between
them. The ramp run of the earlier search is gone.

The bench also prints the node swing power (junction_onset_dbm), the
incident power at which txi or anti first falls below -0.45 V. On the ring
form the bodies float with the signal, so that figure describes the swing
of the nodes and not the bias of a junction, which the hot bench judges
against the body under it. Its runs start from the 0 dBm bias, and the
swing is scaled from run to run until the lower node lands within 25 mV of
-0.45 V. The search and the onset run side by side, two simulations at a
time.

The figures of the search at each corner in the CI run at 3d23d4e, with
the core and level shifters extracted, are given in the next table. The
runs are the fixed-power runs of the switch and the grounded copy together,
and the CPU time is the bench's own count of its ngspice runs.

============  ==========  ============  ========  ===========  ====  =====
Corner        P1dB        Node swing    vb shift  Lowest txi   Runs  CPU
              (dBm)       power (dBm)   (mV)      (V)                (min)
============  ==========  ============  ========  ===========  ====  =====
tt            23.40       14.61         -430.6    -3.036       20    13.3
ss_cold       22.23       13.92         -519.9    -2.714       31    19.8
ss_hot        20.62       13.83         149.6     -2.126       27    12.2
sf_cold       22.53       15.17         -768.6    -2.731       31    17.2
ff_cold       21.44       15.31         -830.8    -2.360       30    15.1
============  ==========  ============  ========  ===========  ====  =====

Every power of the search gave a result at every corner, and no run stopped
with "Timestep too small", so the half-step rerun was not used. The
gain-settled rule was needed once, at sf_cold at 20.09 dBm. There the drift
stayed negative from 1.517 V down to 1.063 V until the interval closed,
while the seven runs gave gains within 0.025 dB. The run at 1.218 V, of
least drift, was taken. That power lies below the two that bracket the 1 dB
point (22.42 and 22.58 dBm). At tt the search at 21.42 dBm ended by the 0.02
dB rule, with two runs 39 mV apart whose gains differ by 0.008 dB. At
ff_cold the 0 dBm run drifted by -4.4 mV/us, 13 mV per time constant, within
the 30 mV limit, and was taken off every later run.

A trial with fixed-power runs of 30 ns in place of 40 ns, on the same
extracted cells, gave the same P1dB at ss_hot (20.62 dBm), but at tt a bias
search neither settled nor passed the gain-settled rule, its gain moving
0.055 dB over 0.434 V of bias. The runs were therefore kept at 40 ns.

The earlier search (a 1.28 us ramp, then 100 ns runs settled to 3 mV at
three powers) gave 17.90 dBm at tt in 27.9 CPU-minutes, with vb 430.6 mV
above its small-signal level and txi at -0.762 V at the 1 dB point. The new
settled search of that time gave 17.89 dBm, 431.6 mV and -0.756 V in 3.1
CPU-minutes. Those runs were of the per-finger form, where the junctions
were held at VSS and conducted above the onset. On the ring form P1dB lies
6.1 dB (ff_cold) to 8.8 dB (tt) above the node swing power, and the search
takes 12 to 20 CPU-minutes per corner.

The p1db_compare bench runs the same search on the switch and on a copy
whose VB port is held at ground, at tt, and the p1db bench runs the copy at
every corner. The copy has no slow bias, so at each power it only carries
its RF node offsets from run to run until they move less than 10 mV. In the
CI run at 3d23d4e p1db_compare gave 23.40 dBm for the switch and 17.44 dBm
for the copy, so p1db_gain_db is 5.961 dB against the stretch row's 1.5 dB,
in 19 runs and 12.8 CPU-minutes. Its runs of the switch repeat the search
runs of the p1db bench at tt with the same biases and gains. The p1db bench
puts the copy at 17.44, 17.52, 19.77, 16.69 and 14.94 dBm at tt, ss_cold,
ss_hot, sf_cold and ff_cold, so p1db_gain_db is 5.961, 4.713, 0.851, 5.835
and 6.505 dB. The own stretch row p1db_over_grounded_all is missed at
ss_hot, and signoff/pending lists it.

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
switching     1.47  1.53     1.38    1.52     2.16
function      2.38
hot           2.40  2.29     2.29    2.63     2.54
============  ====  =======  ======  =======  =======

These are the figures of the CI run at 3d23d4e, extracted. With the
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
the ring form the bodies float, and hot_junction judges the lowest drain or
source of any switch device against the body under its junction. In the CI
run at 3d23d4e that is 0.249, 0.171, 0.127, 0.387 and 0.351 V at the five
corners, while txi falls to -0.292, -0.420, -0.452, -0.147 and -0.137 V
against VSS.

6 Extraction
============

The core and the level shifter are drawn, and every bench of
signoff/leota.toml simulates them as Magic extracts them (capacitance
only). Magic extracts every finger of the core as a device of its own, and
layout/merge_rings.py merges the fingers of each guard ring into one
instance, so the card gives the extracted ring the body network of the
schematic's instance. The extraction of each cell in the CI run at 3d23d4e
is compared with its schematic in the next table, with the results of the
DRC, LVS and extraction checks of signoff/leota_core.toml and
signoff/leota_ls.toml in the same run. The DRC check ran without the density
rules, which sign-off runs only on cells marked for them, and without the
antenna rules.

=================================  ==========================  ==========================
Figure                             leota_core                  leota_ls
=================================  ==========================  ==========================
Devices in the schematic           21 (4 switch devices)       53 (59 with fingers apart)
Devices extracted by Magic         2,724 (2,688 fingers,       77 (fingers apart)
                                   divider in pieces)
Devices after merging the rings    40
Parasitic capacitors               337                         183
Wiring capacitance                 1,098 fF                    553 fF
DRC                                no violation                no violation
LVS                                21 devices and 10 ports     53 devices and 6 ports
                                   match                       match
=================================  ==========================  ==========================

7 CI run
========

``bash .ci/run`` on a clean clone of 3d23d4e, with an empty HOME and CI=true, on the eight-core machine
printed a wall time of 22.7 minutes and a CPU time of 145.7 minutes (user
and system of all children), and exited with 0. The start test of the
sequencer caught its planted copy, and the 228 measurement tests passed.
signoff/leota.toml ended SIGNOFF PASS with 27 of 27 gating rows, and its
three planted faults were caught. signoff/leota_core.toml ended SIGNOFF PASS
with DRC, LVS, extraction and core_il_tx_ant (1.745 dB at ss_hot against
2.0 dB), and LVS caught its planted fault swapped_gate_wires.
signoff/leota_ls.toml ended SIGNOFF PASS with DRC, LVS, extraction and both
overlap rows (3.750 ns at ff_cold and 4.035 ns over the samples at tt,
against 1 ns). A second clean-clone run at 9d94c74, whose commits after
3d23d4e change only documents and signoff/pending, ended SIGNOFF PASS on
all three configurations with the same row figures and printed 19.5 minutes
of wall time and 121.9 CPU-minutes. Nothing else ran on the machine during
it. The cause of the difference between the two runs was not found. The figures of the README and the datasheet are those of
this run.

The CPU time is over the 120 CPU-minutes of the budget (Leota architecture,
Section 3.6), and most of it goes to the settled P1dB search of Section 3.
By their own count the p1db bench used 77.6 CPU-minutes of ngspice over
the five corners and p1db_compare 12.8 at tt, 90.4 CPU-minutes together.
Fixed-power runs of 30 ns were tried to shorten the search and were not
taken, because the search at tt then did not settle (Section 3).

sign-off reports no CPU time per run, so the next table gives the wall time
of each run from the times of the files in its run folder (from the first
file written to the last, links left out). Each run is one ngspice process
on one thread, except p1db and p1db_compare, which run two at a time, so
the wall time of a run is close to its CPU time while the machine has a
free core. bbm at tt and ls_overlap at tt hold the nominal run and its ten
mismatch samples. core_il belongs to signoff/leota_core.toml and
ls_overlap to signoff/leota_ls.toml. The earlier column is the total of the
CI run at 645494e on the per-finger form, measured the same way. The runs
of signoff/leota.toml add up to 136.8 minutes, of which p1db and
p1db_compare take 86.0, and its spec check took 18.7 minutes of wall time.

===============  =====  =======  ======  =======  =======  =====  =======
Run (min)        tt     ss_cold  ss_hot  sf_cold  ff_cold  Total  Earlier
===============  =====  =======  ======  =======  =======  =====  =======
sparam           0.06   0.03     0.06    0.05     0.04     0.25   0.34
p1db             13.97  18.65    9.44    16.00    14.19    72.26  23.45
switching        2.61   2.58     2.04    1.94     1.79     10.96  13.55
hot              3.33   3.66     3.58    3.37     3.29     17.22  24.63
function         3.30                                      3.30   5.02
bbm              7.16   0.49     0.67    0.78     0.74     9.83   11.51
powerup          0.82   0.90     0.83    0.82     0.95     4.31   5.63
idle             0.22                                      0.22   0.41
p1db_compare     13.72                                     13.72  5.91
model            0.27   0.27     0.26    0.30     0.26     1.37   2.00
seq              2.17                                      2.17   1.61
flow             1.09                                      1.09   1.21
core_wired       0.01   0.01     0.01    0.01     0.01     0.04
il_body_margin   0.01   0.01     0.01    0.01     0.01     0.05
core_il          0.01   0.01     0.01    0.01     0.01     0.04
ls_overlap       1.12   0.09     0.09    0.17     0.10     1.58
===============  =====  =======  ======  =======  =======  =====  =======

The p1db runs at ss_cold and sf_cold took 31 fixed-power runs of 40 ns
each, the most of any corner (Section 3). The fault check of
signoff/leota.toml took 96 s of wall time and that of
signoff/leota_core.toml 12 s.

8 Model, sequencer and flow
===========================

The model bench fits the timed model at each corner from block runs of the
extracted core and level shifter, runs the model in Icarus and compares its
TX to ANT loss with an S-parameter run of the whole switch at the same
corner. Its figures are given in the next table, from the CI run at
3d23d4e. The CPU time is the bench's own count of its ngspice and Icarus
children, 18.7 s at tt and 18.2 s at ss_hot.

=======  ========  ===========  =========  ========  ===========  ============
Corner   Model IL  Transistors  Error      Model     Model        Fit residual
         (dB)      IL (dB)      (dB)       bbm (ns)  settle (ns)
=======  ========  ===========  =========  ========  ===========  ============
tt       1.341     1.338        0.00334    7.20      33.25        2.09e-4
ss_cold  1.218     1.215        0.00273    5.35      35.05        2.04e-4
ss_hot   1.747     1.743        0.00390    6.05      35.85        3.08e-4
sf_cold  1.098     1.096        0.00205    6.10      34.75        1.63e-4
ff_cold  1.054     1.051        0.00292    8.55      31.60        1.53e-4
=======  ========  ===========  =========  ========  ===========  ============

The elements come from a least-squares fit of Kirchhoff's current law at
every node of the core over three port drives, which fails the run if more
than 1e-3 of the currents is left unexplained. The agreement therefore
tests the model's composition of those elements with the spirals, pads and
wiring, and not a fit to the whole switch. The model's break-before-make is
5.35 to 8.55 ns over the five corners, and the bbm bench gives 5.83 to
8.00 ns over the same corners (7.02 to 7.33 ns over its ten samples at tt).
The model's interval therefore lies about 0.5 ns below the bench's lowest
figure at ss_cold and about 0.55 ns above its highest at ff_cold.

The sequencer bench (``signoff sim signoff/leota.toml seq``) runs
rtl/leota_seq.sv inside the model at its typical parameters. A cycle
reference predicts both enables at every CLK edge, and each state is judged
50 ns after its edge from the model's loss, isolation and tone amplitudes,
with the two series gates required to cross 1.26 V (0.42 of the lowest
VDDH) at least 1 ns apart. The reset test asserts RST_N with every register
unknown and the clock stopped, then checks every output of the sequencer
and of the model for X, Z or a value that is not finite at each clock edge.
The results of the CI run at 3d23d4e are given in the next table, with the
wall time of each run (Section 7).

=======================================  ==============  =========
Figure                                   Value           Wall time
=======================================  ==============  =========
seq.failures                             0               130 s
seq.unknown_outputs                      0               same run
CLK edges compared with the reference    769
Enable rises, series-gate rises          109, 108
States judged, random resets             114, 7
Shortest series-gate gap                 6.95 ns
flow.violations                          0               66 s
flow.setup_slack_ns (slow, fast)         8.986, 9.518    same run
flow.hold_slack_ns (slow, fast)          0.6005, 0.1962  same run
flow.density_markers                     15              same run
=======================================  ==============  =========

Two planted faults guard these parts. fault_halved_series_width halves the
finger width of M_TS and M_RS in the instance table (0.3 um). In the CI run
at 3d23d4e it raised the model's own loss to 2.004 dB at ss_hot, against the
2.0 dB of its row, and to between 1.097 and 1.474 dB at the other corners,
so it is caught at ss_hot alone and by 0.004 dB. The transistors gave
2.00 dB at ss_hot in the same runs, on the limit of the locked il_tx_ant
row. fault_zero_dead_time gave 115 failures
in the sequencer bench.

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

The records were made on the earlier design, with 20 um fingers written one
instance per finger and 290 um spirals, and have not been run again on the
ring form.
