.. ----------------------------------------------------------------------------
.. failures.rst   Design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

======================
Leota design failures
======================

Each entry gives what failed, its cause and the fix now in the design or its
benches.

1. Sequencer harness
====================

1.1 Transient stopped with "Timestep too small"
-----------------------------------------------

A sequencer smoke run with a 20 ps maximum step stopped at 967 ns, at the
corner of a CLK pulse, with the time advancing one ulp per step. It happened
only with the d_cosim instance present. A maximum step of 25 ps or more, or
none, ran through. The cause inside ngspice's event breakpoints was not found.
Benches that carry the sequencer keep their maximum step where a run has been
seen to pass, and a bench that stops fails its row.

1.2 A second transient after reset sees no co-simulator
-------------------------------------------------------

A second ``tran`` after ``reset`` in one ngspice run printed "mismatched
XSPICE/co-simulator input counts: 4/0" and held both enables at 0, because
the Icarus shim keeps one context per process. Every bench that carries the
sequencer therefore runs exactly one transient. The same warning appeared in
the first idle bench, whose ``.meas`` cards made ngspice run the transient a
second time; its measures moved into the control section.

1.3 Bridges and d_cosim default to 1 ns
---------------------------------------

XSPICE's adc and dac bridges and d_cosim's output delay all default to 1 ns,
which would have hidden the real edge rates. Each is set explicitly: 10 ps
input bridges, 100 ps output edges and a 250 ps output delay for the
flip-flops' clock-to-output time.

1.4 Both enables high after a power-up without reset
----------------------------------------------------

The enable flip-flops drove EN_TX and EN_RX directly, so a power-up with
VDDL back, RST_N high and the clock stopped could leave both high and join
TX, ANT and RX until the first CLK edge. d_cosim starts its registers at
zero, so no analog bench showed it. Each enable is now driven only while the
other register is low, and an Icarus test starts the sequencer from each of
the four register states with the clock stopped (``make rtl-test``). The
test also runs on a planted copy with the old outputs
(tests/cases/seq_registered_enables.patch) and must fail there.

2. Switch core
==============

2.1 First core lost 2.79 dB at ss_hot
-------------------------------------

The first core had 420 um series devices of 10 um fingers and a spiral of Q
10, and lost 2.79 dB from TX to ANT at ss_hot. The kit model places a body
resistance behind each junction and the channel, so at 5.8 GHz the device
capacitances carry a real conductance to VSS that a capacitance-only budget
misses. Narrower fingers, a wider spiral track and k = 0.42 brought the loss
to 2.03 dB with 5 um fingers, and 2.5 um fingers to 1.74 dB.

2.2 Loss split with long bias resistors
---------------------------------------

A loss split that removed R_B by making the rhigh resistors very long gave
8.2 dB, because a long rhigh carries hundreds of pF to the substrate. Ideal
resistors stand in for such split runs only, never in the design.

2.3 Core S-parameter deck ran for a minute
------------------------------------------

The first core S-parameter deck held three copies of the switch with nine
ports and took up to 74 s. One copy whose drives are altered between
analyses takes about 1 s.

2.4 First compression steps stopped short
-----------------------------------------

The first compression steps ended at 17 dBm and never reached the 1 dB point.
The steps now reach 21 dBm in the core bench, and the top-level ramp reaches
24 dBm.

2.5 Schematic and extraction disagreed on the body network
----------------------------------------------------------

The schematic wrote each switch device as one instance of many fingers, and
the kit's HV NMOS card sets the body resistance per instance
(rbulko = 0.002·ng/w), so 160 fingers of 2.5 um carried 800 ohm where the
160 single-finger devices that Magic extracts carry 5 ohm. Split that way,
the 185 um spirals were detuned: ANT return loss fell to 11.2 dB and the loss
rose to 1.96 dB at ss_hot. The arms are now typed out one instance per
finger by spice/arms.py, with 20 um fingers, and the spirals grew to 290 um,
which gives 1.71 dB and 22.7 dB at ss_hot (sparam).

2.6 Wider series devices cost loss
----------------------------------

With the fingers split, 24 series fingers of 20 um gave 1.79 dB at ss_hot
and 16 fingers 1.77 dB, against 1.71 dB at 20 fingers, because the added
off and junction capacitance detunes the spirals faster than the
on-resistance falls. The series devices stay at 400 um.

3. Level shifter
================

3.1 Detector read VDDL as present during a 1 us ramp
----------------------------------------------------

With a 0.5/40 um PMOS load, the load's inversion charge was drawn partly from
the detector output as it turned on, pulling it to -0.4 V. That released the
forcing signal and the latch came up in TX with SER at 1.1 V. A 7 x 7 um MIM
capacitor from the detector output to VDDH and a smaller 0.3/24 um load
fixed it.

3.2 SER rose to 0.40 V on a 1 ms ramp at ss_hot
-----------------------------------------------

Near 0.4 V of VDDH the weak latch PMOS loses to the leakage of the 8 um
pull-down, so latch_bar stayed low and q read high. A gated pull-down on SER
and a follower on the driver input did not help. q is now a NOR of latch_bar
and the forcing signal.

3.3 Falling-edge delay was two to three times too long
------------------------------------------------------

The make-before-break delay was first sized for a linear RC with the full
R_G·C_G. The arm gate reaches V_B in about 0.2·R_G·C_G, because its
capacitance is small below V_B plus the threshold. The MOS capacitor of the
delay was cut from 10/4 um to 2.5/4 um.

4. Benches
==========

4.1 Operating point failed at tt
--------------------------------

The whole switch's operating point failed at tt with the final level
shifter, through gmin and source stepping, and passed at ss_hot. Raising the
iteration limit (itl1 = 1000) in the configuration's options lets Newton
converge directly.

4.2 The amplitude ramp fell instead of rising
---------------------------------------------

ngspice pastes a braced parameter expression into a B source as bare text,
so ``{p_stop-p_start} * time`` became ``19 - 4 * time`` and the ramp fell
from 23 dBm. The measurement accepted it, because it only refused large
drops between cycles. The ramp now writes every parameter in parentheses,
and the measurement refuses any drop and any ramp under 3 dB, with a test.

4.3 Long transient benches ran ten times over budget
----------------------------------------------------

The first switching run took 26 minutes for 1.6 us. Any XSPICE bridge in
the deck halves the time step at the same accuracy, as ngspice cuts the
integration order after its event breakpoints. The holds were cut to 187.5 ns
(five times the largest R_B·C_B) and the long benches run with reltol 1e-3,
which moved the small-signal loss by 0.014 dB against the S-parameter figure
at tt and halves the time points.

4.4 Compression never reached 1 dB at tt
----------------------------------------

A ramp to 19 dBm compressed the switch by only 0.05 dB at tt. The ramps now
reach 24 dBm.

4.5 reltol 1e-3 made the bias drift
-----------------------------------

In the steady-state P1dB search, reltol 1e-3 made vb drift by -67 mV/us at
0 dBm at ss_hot, where nothing conducts, which would have settled the search
0.2 V low. The point runs and the P1dB comparison keep reltol 1e-4 with
trtol 70, which takes as many time points as reltol 1e-3 and drifts by about
0. The mode benches (switching, function, hot) ran at reltol 1e-3 until
4.10, where such a drift over 1 us moved the bias by tens of mV and the
losses by about 0.01 dB.

4.6 The first bias search did not settle
----------------------------------------

The first search assumed the drift of vb was nearly linear in the preset bias
and allowed 0.5 V steps, and it did not settle in five runs. The drift is
strongly convex, its slope running from -1460 to -340 mV/us per V between
1.26 and 1.76 V at 20.1 dBm and ss_hot. The search now brackets the root,
limits its first step to 0.25 V and allows six runs.

4.7 Kit buffers missing from a command bench
--------------------------------------------

In a command bench the netlist from sign-off holds only the listed cells, so
the enable buffers were unknown subcircuits. The steady-state decks include
the kit's standard-cell netlist themselves.

4.8 A rising ramp was refused as falling
----------------------------------------

The refusal of falling ramps compared single cycles, and single-cycle fits
scatter by about 0.01 dB near the top of the ramp, so three corners of the
first whole run gave no P1dB. The ramp must now rise from block to block of
20 cycles, and a test feeds a rising ramp with that scatter.

4.9 No P1dB at the fast corners
-------------------------------

At sf_cold and ff_cold the switch was compressed by only 0.2 and 0.4 dB at
the 24 dBm top of the ramp, so the bench gave no figure. Where the ramp never
reaches 1 dB, the bench now settles the bias at the ramp's top and, if that
is still less than 1 dB down, reports the top as a lower bound and prints
p1db_lower_bound = 1. Otherwise it searches below the top as usual.

4.10 trtol never reached the mode benches
-----------------------------------------

With any XSPICE device in a deck, ngspice cuts trtol to 1 for the whole
circuit ("Reducing trtol to 1 for xspice 'A' devices") unless the control
variable xtrtol is set. A first switching run at reltol 1e-4 with trtol 70
therefore took longer than the whole earlier run. switching, function and
hot now set ``xtrtol=70``, and 150 ns of switching at tt took 75 s of CPU
against 87 s at reltol 1e-3.

4.11 A longer maximum step damped the tones
-------------------------------------------

Raising the maximum step of the switching deck from 6 ps to 10 ps and 14 ps
raised the TX to ANT loss at tt from 1.354 dB to 1.525 dB and 1.830 dB, from
the damping of the gear integration at 17 and 12 points a cycle. The step
stays at 6 ps.

4.12 The settled search spent its time far from the answer
----------------------------------------------------------

At 16.7 dBm and tt the earlier search needed nine 100 ns runs to settle the
bias within 3 mV, because the drift falls steeply just below the settled
level and hardly at all above it, and the whole search took 27.9
CPU-minutes with its ramp. The search now works on the log of the junction
charging over the divider's pull, takes each drift at the level the run
reaches, and settles to 10 mV, which took eight runs of 40 ns in all at tt.
It starts from the junction onset instead of a ramp, so the ramp of 4.8 and
4.9 is no longer run.

4.13 A fault that stops the switch gave no figure
-------------------------------------------------

With the latch pull-downs at 0.15 um the level shifter never flips, so
neither series gate leaves 0 V. The bbm measurement then found no crossing
and raised an error, which sign-off counts as a bench that could not run and
not as a caught fault. The bbm bench now prints missed_edges, the number of
TX and RX edges at which a series gate never crosses its RF node bias before
the next edge, held at 0 by the row bbm_edges, and bbm_ns from the edges that
did switch.

4.14 The switching bench reads more loss than sparam
----------------------------------------------------

With the core and level shifters extracted, the switching bench at ss_hot
read TX to ANT loss of 2.00 and 2.02 dB in its two TX holds, two state errors
against 2.0 dB, where sparam gives 1.893 dB at the same corner. At tt the two
benches differ by about 0.08 dB on the schematic. Part of the gap is the
integration's damping at the 6 ps step (Leota verification, Section 4). A
4 ps step stopped with "timestep too small" at 12.5 ns, the trap of 1.1, and
``method=trap`` in the deck also stopped. Retuning the spirals on the
extraction did not lower the loss (1.924, 1.894 and 1.920 dB at 250,
270 and 310 um against 1.893 dB at 290 um). The row stood in
signoff/pending with its figure until the fix of 4.15.

4.15 Gear's damping was read as loss
------------------------------------

Cause: the gear integration damps a 5.8 GHz tone by an amount that grows
with the step, and at 6 ps the switching bench read TX to ANT loss about
0.09 dB above sparam at tt and 0.12 dB above at ss_hot (4.14), which cost
the function row its margin. Fix: the switching and function benches now
run ``method=trap`` with a 12.5 ps maximum step, which has no such damping.
At tt on the extracted cells the loss read 1.500 dB with gear at 6 ps,
1.435 dB with trap at 6 ps and 1.457 dB with trap at 12.5 ps, against
1.413 dB from sparam, and at ss_hot 1.974 dB against 1.893 dB, inside the
2.0 dB of the row. A step of 12 ps stopped with "timestep too small" at a
CLK edge (162.5 ns) with either method, so the step is kept a divisor of the
12.5 ns clock period. An earlier deck with ``method=trap`` had also stopped
(4.14); the present decks ran to the end at all five corners. hot keeps
gear at 6 ps, because it takes the peaks of the raw samples, which a longer
step would miss by up to 1 - cos(pi f h) of the swing (2.6% at 12.5 ps), and
p1db keeps it because its fit resamples the wave linearly, which read the
source 0.15 dB low at 12.5 ps.

4.16 The compression curve walked the bias down below the onset
---------------------------------------------------------------

Runs of the compression sweep from the small-signal bias at 12 to 16 dBm
showed vb falling by up to 15 mV/us while the node offsets relaxed within
R_B·C_B. A drift test on both signs classed them as unsettled, and the bias
search then walked vb downward, because its balance assumes that junction
charging dominates. Only a rise of vb now sends a power of the curve to the
search. Between the junction onset and 17 dBm at tt the settled shift is not
resolved by a 40 ns run, so those powers are taken at the small-signal bias.

5. Layout
=========

5.1 The generator's gate strap broke Metal2 spacing
---------------------------------------------------

``conn_gates 1`` on the HV NMOS generator gave 132 Metal2 spacing errors in
the core and broke the spacing rule in the level shifter's multi-finger
devices. Both scripts leave the gates unjoined and strap the gate pads on
Metal2 of their own, 0.21 um clear of the finger tops.

5.2 Drain and source columns coupled the series device
------------------------------------------------------

With the generator's default vias every finger carried a Metal2 column on
both its drain and its source, side by side, and the extraction gave 70 fF
from drain to source of a series device. Each finger now carries its drain
vias on one half of its width and its source vias on the other, which gave
34 fF.

5.3 Extraction detuned the spirals
----------------------------------

The drawn core adds wiring and bottom-plate capacitance that the schematic's
wire loads did not hold, and ANT return loss at ss_hot fell from 22.7 dB on
the schematic to 14.5 dB extracted, while the loss rose from 1.714 to
1.893 dB. The spiral size that gives the least loss did not move (Section
4.14), so the 290 um spiral is kept.

6. Model
========

6.1 The model's isolation loaded the wrong arm
----------------------------------------------

The model's TX to RX transmission first loaded anti with the TX arm's own
admittance instead of the RX arm's, and its isolation read 36.9 dB against
33.6 dB on the transistors at tt. The load at anti is now the ANT and RX
chains.

6.2 The model solved its network at every step
----------------------------------------------

Solving the network every 50 ps took 132 s of vvp CPU time for a 1.6 us
sequence. The port chains are now computed once, and the network is solved
again only when a gate has moved by more than 1 mV, which took 4.5 s.

6.3 Icarus refused the first model
----------------------------------

Icarus 13 refuses unpacked structs of reals, so each complex value is two
reals packed into a 128-bit vector. The names ``edge`` and ``solve`` are
SystemVerilog keywords and gave syntax errors.

6.4 ngspice control variables
-----------------------------

``.csparam`` makes a vector, not a variable, so ``$vhigh`` failed in the
core deck and ``$&vhigh`` is used. A loop variable inside a wrdata file name
needs braces (``{$port}``).

7. Body network of the drawn devices
====================================

7.1 The per-finger form was not the drawn device
------------------------------------------------

The core drew each switch device as one ring of 20 um fingers, which the
card gives 100 ohm of body resistance, while the schematic and Magic's
extraction simulated one instance per finger, 5 ohm in parallel. Simulated
as drawn, the loss was 3.25 dB at ss_hot. Each device is now one ring of
0.6 um fingers (3.3 kohm), one instance in the schematic and, through
layout/merge_rings.py, in the extraction.

7.2 The first ring layout tripled the wiring capacitance
--------------------------------------------------------

The first drawing of the 840-finger arrays ran every source and drain
column on Metal2 through all rows, 0.53 um from the other net's, and joined
every gate contact row on Metal1. The extraction held 116 fF across each
series device and 77 fF from each RF node to the series gate, and the loss
at ss_hot was 2.19 dB with ANT return loss 9.9 dB. Gates strapped at the
array ends only and columns staggered under the other net's plate gave
80 fF and 31 fF, and the re-tuned 250 um spirals gave 1.74 dB.

7.3 The schematic's junction perimeters left out the gate edges
---------------------------------------------------------------

spice/arms.py wrote perimeters without the gate edges, while Magic and the
card's own formulas count them, so 840 narrow fingers carried 450 um less
perimeter in the schematic than in the extraction. The perimeters now take
the gate edges.

7.4 Narrow fingers left the model's power ramp short
----------------------------------------------------

The model bench's ramp to 24 dBm compressed the new form by only 0.77 dB,
too little to fit the Rapp curve. The ramp now reaches 30 dBm.

7.5 The body node could not be saved by name
--------------------------------------------

ngspice's ``save`` took no OSDI internal node by name in any of five
spellings, so the hot bench saves every vector. The kit card drops its SI
and DI nodes, and ngspice labels the remaining internal nodes two places
early: the vector printed as ``#bi`` is the body under the drain junction
and ``#bp`` the body under the source junction. The hot bench reads those
two and fails if either never leaves VSS.

7.6 The extraction's device path differed from the schematic's
--------------------------------------------------------------

Merged into a flat extraction, M_TS sat at ``xcore.xm_ts`` where the
schematic has ``xcore.xarm_tx.xm_ts``, so one hot deck could not read the
body nodes of both. layout/merge_rings.py now puts each merged device into
an instance named after its schematic parent.

7.7 The halved-width fault no longer built
------------------------------------------

Halving the series devices by rows made them lower than the shunts, and by
fingers per row broke the RF node's joint in the layout script, whose
floorplan fits only arrays near the drawn size. The planted fault halves
the finger width in the instance table instead (0.3 um), and the model's
loss at ss_hot then reads 2.004 dB against its 2.0 dB row, a narrow catch.

7.8 The bias search could not follow a falling bias
---------------------------------------------------

On this form the settled bias falls with power before it rises (335 mV
down at 21 dBm at ss_hot), and the search stopped with "did not settle in 8
runs", because its balance function had no root below the small-signal
bias. The search now brackets the zero of the raw drift on either side
(Design review, R28).

7.9 The bias search failed at three corners in CI
-------------------------------------------------

The first clean-clone run of the ring form gave no P1dB at tt, sf_cold and
ff_cold. At tt a run at 24.4 dBm stopped with "Timestep too small" on the
VDDL supply branch, and the same run passed with a 3 ps maximum step, so a
stopped run is made once more with half the step. At sf_cold every run at
20.09 dBm drifted down from 1.51 to 1.06 V without a root, while the gain
moved only 0.024 dB, so a power whose runs give the same gain within
0.05 dB over at least 0.3 V of bias is taken as settled in gain. At ff_cold
the 0 dBm run, where nothing conducts, drifted 4.4 mV/us, above the
tolerance of the small-signal check. That drift is the solver's, so it is
now taken off every run's drift, and only a small-signal drift above
30 mV per time constant stops the bench.

7.10 CI over its CPU budget
---------------------------

With the ring form the settled P1dB search needs 20 to 31 fixed-power runs
a corner, and the p1db bench runs the grounded copy at every corner too.
The clean-clone CI took 145.7 CPU-minutes, and 121.9 in a later run of
the same code, against the 120 of the
architecture, Section 3.6. Fixed-power runs of 30 ns in place of 40 ns gave
the same P1dB at ss_hot (20.62 dBm) but left tt without a settled bias
(the gain moved 0.055 dB over 0.434 V), so they were not taken. A second
trial ended the bias search at 0.05 dB of gain agreement instead of 0.02 dB
and the power search at a 2 dB bracket instead of 1 dB. It gave P1dB
within 0.3 dB of the signed-off figures at every corner (21.74 against
21.44 dBm at ff_cold) and cut the p1db bench from 77.6 to 63.7 minutes of
ngspice CPU over the five corners, not enough to reach the budget, so it
was not taken either. The budget stays open.

8. Isolated p-wells
===================

8.1 The ring form's loss rested on the card's fit
-------------------------------------------------

The guard-ring form met the loss row with the card's body network of
3.3 kohm a ring, which the card gives any instance of 0.6 um fingers. The
drawn ring of 840 fingers, tied at its edge only, has far less, near the
loss peak, and Magic's own per-finger extraction of that drawing lost
3.43 dB at ss_hot (design review, R29). Each switch device now sits in its
own isolated p-well with one instance per finger whose body is the well's
net, so the netlist signed off is Magic's own extraction and the body
network is the one that the drawing sets.

8.2 The model's power ramp stalled at its top
---------------------------------------------

On the well form the model bench's ramp to 30 dBm ran for over 15 minutes
of CPU at ss_hot on the schematic and had not ended, where a ramp to 28 dBm
took 8 s. A ramp to 27 dBm then passed at ss_hot but stopped with "Timestep
too small" on the extracted core at tt (25.5 dBm, also at half the time
step) and at ff_cold (26.7 dBm), in the clean-clone CI run at 805fd26. At
25.5 dBm at tt, txi swings from -4.1 to 8.2 V and the n-well ring of M_TS,
which follows its well, falls to -0.21 V, so its junction to the substrate
is forward-biased, far beyond any rating. The ramp now stops at 25 dBm. It
then compresses by 0.44 dB at ff_cold and by less than 1 dB at tt and
sf_cold, so the Rapp fit takes ramps of at least 0.3 dB of compression, and
the model's ramp 1 dB point at those corners (25.3 to 26.5 dBm) is an
extrapolation of the fit.
A test recovers the 1 dB point of a known curve within 0.05 dB from a ramp
that stops at 0.4 dB of compression.

8.3 Well contact rings failed M1.c1
-----------------------------------

The first well rings were painted as four overlapping ntapc or ptapc
rectangles, so a contact landed at each Metal1 corner and the corners
failed M1.c1. The rings now have Metal1 all round and contacts along the
sides only, stopping 0.4 um short of each corner.

8.4 Ring on VDDH cost loss and junction headroom
------------------------------------------------

With each n-well ring tied to VDDH, the well's isolbox capacitance runs
from the well to an AC ground, so the well follows the signal less. On the
schematic at ss_hot that form lost 1.490 dB at its best spiral and its most
forward junction reached -0.55 V at 17 dBm (``make sweep-body``). Each ring
now reaches VDDH through its own 30 kohm rhigh and follows the well, which
gives 1.443 dB and -0.18 V, and on the extracted core 1.485 dB and -0.29 V
against 1.540 dB and -0.70 V.

8.5 The bias search closed its interval short of the root
---------------------------------------------------------

On the extracted well form at ss_hot the settled P1dB search stopped at
20.49 dBm with no figure. It bounds the root by assuming that the drift per
divider time constant falls with the bias at a slope of at least -0.5, but
there it was about -0.4 between the runs at 1.216 and 1.383 V of bias. The
bound fell short of the root, and the interval closed with the drift still
positive. The least slope is now -0.2,
and the search settles at 20.61 dBm in 18 fixed-power runs (p1db bench,
ss_hot, 7.7 minutes of ngspice CPU).

9. Ratings and the P1dB bench
=============================

9.1 Off devices over their rating below the published P1dB
----------------------------------------------------------

hot_stress judged only gate-source and gate-drain, at 14 dBm and against
3.3 V, a gate rating that the SG13G2 Process Specification gives only from
L = 0.6 um. At ff_cold the ring form's M_TSH reached 4.56 V gate-drain and
4.90 V drain-source at its 21.44 dBm P1dB (design review, R30), and the
datasheet gave no maximum input power. The 0.45 um devices are now judged
at the card's 3.0 V for all three voltages, and the abs_max bench finds
the lowest available power at which any device reaches it or any n+ node
falls to -0.45 V against its well, 17.39 dBm at sf_cold.

9.2 The settled P1dB search took half of CI
-------------------------------------------

The search of Section 7 settled vb alone, from 40 ns runs with the RF node
offsets carried over. With R_B*C_B near 34 ns the offsets were still moving
at the end of a run, and their exchange with vb through R_B read as drift.
The drift then depended on the preset offsets by tens of mV/us, the bias
search needed 16 to 22 runs a corner, and with the grounded copy at every
corner the two P1dB benches took 74.0 CPU-minutes. The bench
(measure/p1db.py) now reads the drift of the bias network's level, its
capacitors' charge over their sum, over the last 20 ns of a 60 ns run. It
steps by the drift times the restoring time and interpolates once two runs
bracket the rest. Runs are trapezoidal at 12.5 ps, half the CPU of gear at
6 ps for the same compression (0.974 against 0.971 dB at 22.56 dBm at tt).
The grounded copy runs at tt only, in p1db_compare. In the clean-clone CI run at
5be2712 the five corners took 4 to 11 runs and 17.1 minutes of ngspice CPU,
and p1db_compare 2.7 minutes.

9.3 The even-grid fit read the tone low on trapezoidal runs
-----------------------------------------------------------

At 12.5 ps a trapezoidal run holds about 14 samples a period, and the fit
on an even grid drawn with straight lines between them read the source at
22.45 dBm where it gave 22.60 dBm, so the bench's power check failed. The
P1dB bench now fits the tone by least squares on the solver's own samples
(tones.fit_samples).

9.4 A first run from rest misled the settling step
--------------------------------------------------

The first run at a power starts far from its nodes' rest, and its drift is
a poor guide to the slope. At ff_cold and 23.19 dBm the runs read -85 mV/us
at 1.494 V, -290 mV/us at 1.271 V and +196 mV/us at 0.989 V. A secant
through the first two runs stepped past the rest, and a run at 21.54 dBm at
sf_cold was not settled after five runs. The restoring time is now measured
only where two runs give one between 0.3 and 5 us, and once runs of both
signs bracket the rest the next run is at the zero between them.

The earlier search gave 23.37 dBm at ss_cold with vb 271 mV below its
small-signal level. Runs of 150 ns at 22.28 dBm from presets of 0.95,
1.10, 1.25 and 1.40 V read +70, +88, +41 and -30 mV/us, steady from 20 ns
on, so there is one rest near 1.345 V, 85 mV above the small-signal level.
The bench now settles there and gives 21.99 dBm at ss_cold. The earlier
rest at 23.37 dBm was not run again.

10. Power-up and clock conditions
=================================

10.1 The datasheet claimed more than the switch holds
-----------------------------------------------------

The datasheet said that the switch powers up isolated, gave CLK as 80 MHz
typical with no range, and quoted the power-up stress of an earlier device
form as not run again. The powerup bench judges gate states only, so it
never read the device voltages. While VDDH rises the shunt gates follow it
at once and vb charges through its divider. A copy of the powerup bench
that prints the largest gate-source voltage of M_TSH and M_RSH, with the
cells extracted and VDDL absent, gave 3.36 V at sf_cold with a 1 us VDDH
ramp and 2.15 V with a 100 us ramp, against the 3.0 V rating. A second copy
with VDDL up and a 10 ns VDDH ramp read both series gates more than 0.8 V
above anti together for 0.86 ns at tt. Break-before-make rests on one dead
CLK cycle and settling on up to two CLK periods of latency, so both rows
depend on the CLK frequency. The datasheet now states that a VDDH ramp of
1 us or faster exceeds the rating, limits the isolated power-up to ramps of
1 us or slower, and gives CLK as 80 MHz minimum and maximum. The circuit
is unchanged.
