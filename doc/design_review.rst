==========================
Leota design review record
==========================

1 Scope
=======

The plan was reviewed by reading, with hand arithmetic and lumped models and
no circuit simulation. A second reading of the plan added three cases. This
record keeps each finding with its failing case, its severity, the fix or the
reason for none, and the run that now covers it. Runs named here are
``signoff sim signoff/leota.toml BENCH --corner CORNER`` or the whole
``signoff run``, and all figures are schematic figures with estimated wire
loads.

2 First review
==============

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Pads, blocking capacitors and device capacitance hold ANT return
       loss near 6 dB without compensation.
     - serious
     - A 0.56 nH TopMetal2 spiral per port (leota_ind, from its equations)
       makes the path a lumped 50 ohm line. Reflections are budgeted as
       amplitudes.
     - sparam rows rl_ant and il_tx_ant at every corner, device bench
   * - R2
     - Device capacitance was estimated too low, so the loss row failed.
     - serious
     - The device bench measured every figure at five corners before
       sizing. It found lower capacitance than estimated but a body
       resistance in the kit model that makes the junctions lossy, so the
       devices use 2.5 um fingers.
     - device bench, sparam rows at every corner
   * - R3
     - On-resistance is worst at ss_hot, not ss_cold.
     - serious
     - Sized at ss_hot: R_on·W is 4.30 kohm·um at k = 0.42, so the 400 um
       series device gives 10.8 ohm.
     - device bench at every corner, sparam rows at ss_hot
   * - R4
     - Narrow shunts leave TX to RX isolation under 20 dB.
     - serious
     - Shunts of half the series width, 21.5 ohm at ss_hot.
     - iso_tx_rx row, blocked-path check of the switching bench
   * - R5
     - Without VDDL the level shifter latch has no defined state.
     - serious
     - A ratioed VDDL-absent detector in each level shifter forces SER low
       and SHU high.
     - powerup bench, row powerup_isolated
   * - R6
     - The gate edge kicks the RF node bias.
     - serious
     - R_B·C_B is at most 34 ns. The switching bench holds each state
       187.5 ns and takes the final envelope at its end, and prints the kick.
     - switching row settle, printed bias_kick_mv
   * - R7
     - A transmitting PA self-biases an isolated or receiving switch.
     - serious
     - Shunt on-resistance under 30 ohm at ss_hot.
     - hot bench, row hot_stress
   * - R8
     - One tone cannot measure both paths.
     - moderate
     - Tones at 5.8 GHz from TX and 5.6 GHz from ANT in one run.
     - switching and function benches
   * - R9
     - Gate nets vanish after extraction.
     - moderate
     - Benches probe g_ts, g_rs, txi, anti and rxi by name inside the core,
       and the core's layout script labels them on metal in its top cell.
     - bbm and hot benches on the extracted core
   * - R10
     - A register stage and a slow gate pushed settling past 50 ns.
     - moderate
     - MODE is decoded straight into the enable registers.
     - switching row settle; the sequencer bench (row seq_bench) checks
       the latency of every edge in CLK cycles against its reference
   * - R11
     - Compression onset was taken at the wrong node.
     - moderate
     - The p1db bench prints the swing and lowest voltage at txi and anti at
       the 1 dB point.
     - p1db bench
   * - R12
     - VDDH of 3.6 V exceeds the gate rating of the HV devices.
     - moderate
     - Every level-shifter device on VDDH is at L of 0.6 um (NMOS) or
       0.5 um (PMOS), and the README and the datasheet (Section 4) state
       the excursion, 3.69 V at ff_cold with 14 dBm at TX.
     - leota_ls.spice, hot bench figure oxide_v, datasheet

3 Second review
===============

The cases of the second reading are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At each edge both devices of one arm are off for a few ns, so a live
       PA drives the open node below ground.
     - serious
     - Each level-shifter output rises at once and falls only after a
       replica of the gate RC (rhigh and MOS gate capacitance), so the
       arm's other gate has passed V_B first. In the hot bench at ss_cold,
       txi now stays above 0.03 V through the RX to TX edge. With 14 dBm
       the TX state itself still takes txi to -0.41 V at ss_hot, and the
       edges out of TX reach -0.68 V, so the own row hot_junction was
       open. With the holds of 62.5 ns and both cells extracted it is met,
       at -0.4035 V at ss_cold.
     - ls bench overlap; hot bench rows hot_junction and hot_stress, and
       its printed settle_ns
   * - S2
     - The plan's loss allocation, summed per term, does not close after
       extraction.
     - serious
     - The budget is taken from an ngspice network of the real devices.
       Series R_on is 10.8 ohm at ss_hot and the fingers are 2.5 um, which
       gives 1.74 dB on the schematic core at ss_hot.
     - sparam row il_tx_ant, 1.893 dB at ss_hot with the core and level
       shifters extracted
   * - S3
     - The P1dB ramp is faster than the bias node settles, so it can report
       more than a long packet gets.
     - moderate
     - The p1db bench takes its figure from the steady state. A ramp gives a
       first estimate, and at each power near it vb and the RF nodes are
       preset and searched until vb no longer drifts. The steady P1dB is
       1.3 dB below the ramp's at tt and ss_hot (22.0 and 20.3 dBm).
     - p1db bench

4 Review of the first complete schematic
========================================

The first complete schematic was reviewed by reading its netlists, benches
and measurement code and by running independent decks. Its findings and the
runs that now cover them are listed in the following table. Runs are
``signoff run`` on the named configuration unless a bench and corner are
given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At sf_cold and ff_cold (VDDH 3.6 V) every settled inverter of
       leota_ls holds 3.6 V across its gate oxide, 9% over the process
       specification's 3.3 V.
     - moderate
     - None in the circuit. The hot bench prints the largest gate-oxide
       voltage of any device (hot.oxide_v), 3.69 V at ff_cold with the
       cells extracted, and the README states the excursion against the
       3.3 V maximum.
     - hot bench, figure oxide_v at every corner
   * - R14
     - A power-up with VDDL back, RST_N high and no clock could leave both
       enables high and join TX, ANT and RX.
     - serious
     - Each enable is driven only while the other register is low.
     - ``make rtl-test``: the start test from each of the four register
       states, and its planted copy, which must fail; the sequencer bench
       starts the model from each register state; the datasheet asks for
       RST_N low until VDDL and CLK are stable (Section 6)
   * - R15
     - V_B needs about 20 us after VDDH rises, so a burst soon after
       power-up meets a low bias.
     - moderate
     - The powerup bench prints the wake time (VDDH at 90% to V_B within
       1%) at every corner, at most 20.9 us (ss_cold and sf_cold).
     - powerup bench, figure wake_us; datasheet, Section 4
   * - R16
     - Mode benches at reltol 1e-3 carried a false bias drift of about
       -67 mV/us.
     - moderate
     - switching, function and hot print their bias drift (vb at the ends
       of two holds of the same state), held under 5 mV by rows of the
       project's own through their solver settings (3.37 mV at most, in
       hot at tt).
     - rows switching_drift, function_drift and hot_drift
   * - R17
     - Area and CI time did not close.
     - moderate
     - CI prints its wall and CPU time. The settled P1dB search and the
       mode benches were cut to 78 CPU-minutes on the schematic, but with
       both cells extracted CI took 154.5 CPU-minutes. Trapezoidal
       integration at 12.5 ps in switching and function and KLU in every
       bench brought the clean-clone CI to 89.0 CPU-minutes and 14.2
       minutes of wall time, within 95. With the model, the sequencer
       bench, the flow and all planted faults, the clean-clone CI at
       645494e took 104.6 CPU-minutes and 17.1 minutes of wall time,
       within 120. The drawn core is 36,800 um² and
       each level shifter 5,942 um², 0.0487 mm² in all against 0.05 mm².
       The spirals stay outside that figure.
     - .ci/run, doc/verification.rst
   * - R18
     - The spiral model kept one sheet resistance at every corner.
     - moderate
     - leota_ind takes the corner's tm2_rsh.
     - sparam rows at every corner
   * - R19
     - Junctions conduct at the P1dB figure.
     - moderate
     - The p1db bench prints the junction onset power (txi or anti first
       below -0.45 V) beside P1dB, 13.94 to 15.23 dBm over the corners,
       and the README's claim is stated with that bound.
     - abs_max bench, row abs_max_input_power, which judges every n+ node
       against its own well (R30); the p1db bench no longer prints the
       onset
   * - R20
     - The kit's card scales body resistance per instance, so one instance
       of many fingers carries hundreds of ohms where the extracted fingers
       carry a few.
     - serious
     - The arms were typed out one instance per finger by spice/arms.py,
       with 20 um fingers, and the core was signed off on Magic's
       extraction. That held only for fingers with ties of their own, which
       the drawing did not have, and R22 replaced it. A netlist that merges
       the fingers of one ring into one instance is the card's form of that
       ring.
     - superseded by R22
   * - R21
     - The rows were judged on the one-instance form.
     - serious
     - As R20. Every row was run again on the per-finger schematic and
       then with both cells extracted. Extracted at ss_hot the loss is
       1.893 dB, isolation 31.4 dB and ANT return loss 14.5 dB.
     - signoff run on every configuration

5 Review of the drawn and signed-off switch
===========================================

The drawn and signed-off design was reviewed by a clean-clone CI run, by
independent AC decks on the schematic and the extraction, by one reviewer
who ran sparam and hot at ss_hot, and by trial runs of the switch devices'
body network in other forms and of isolated p-wells. The findings and their
fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The loss row was met on a body network that the drawn devices did
       not have. Each device was one ring of 20 um fingers, which the card
       gives 100 ohm of body resistance, while the per-finger schematic
       and extraction gave 5 ohm. Simulated as drawn the loss was 3.25 dB
       at ss_hot.
     - serious
     - Every switch device is one guard ring of 0.6 um fingers (840 series,
       504 shunt), written as one instance in the schematic from the table
       spice/leota_devices.tab, which the layout script reads too. The
       extracted rows simulate Magic's extraction with each ring's fingers
       merged into one instance (layout/merge_rings.py, signoff's
       ``extracted`` key), which passes lvs and pex. The forms were compared
       in the error budget, Section 3.
     - every row of leota.toml and leota_core.toml; tests/test_arms.py and
       tests/test_merge_rings.py
   * - R23
     - The whole IP's area with its spirals was not stated.
     - moderate
     - README and datasheet give the whole IP with its three 250 um
       spirals, 0.236 mm².
     - README, Section 5; datasheet, Section 1
   * - R24
     - Make-before-break within an arm was judged at tt only.
     - moderate
     - A nominal row ls_overlap_nominal at every corner stands beside the
       ten samples.
     - leota_ls.toml, row ls_overlap_nominal
   * - R25
     - The verification record said the model's break-before-make lay
       inside the bbm bench's range, against its own table.
     - minor
     - The record states the figures as they are.
     - doc/verification.rst, Section 8
   * - R26
     - Isolated p-wells: what they buy and what they cost.
     - recorded
     - Compared in the error budget, Section 3, and not chosen. The wells
       sit at V_B, so their n+ junctions conduct from below 0 dBm, and the
       kit's isolbox model has no bipolar effect and no LVS device in
       netgen.
     - error budget, Section 3 (trial runs)
   * - R27
     - Loss against the body network is not monotonic, and its far side is
       the better one, but a form there rests on the card's fit.
     - serious
     - The chosen form sits on the far side (3.3 kohm a ring). The own row
       il_body_margin holds the loss at most 2.0 dB on the schematic with
       wire loads with each ring split in three, a third of the card's
       body resistance (1.98 dB at ss_hot). hot_junction judges each n+
       node against the body node that its junction sees in the card.
     - rows il_body_margin and hot_junction
   * - R28
     - The settled-P1dB search assumed that the bias rises with power and
       gave no figure where it falls.
     - moderate
     - The search brackets the zero of the drift on either side of the
       small-signal bias and steps by secant or bisection within the
       bracket, with the solver's own drift at 0 dBm taken off. It stops
       where runs of both signs give the same gain within 0.02 dB, and
       takes a power whose runs give the same gain within 0.05 dB over
       0.3 V of bias without a root (Design failures, 7.9). P1dB is
       measured at every corner (20.62 to 23.40 dBm extracted), and the p1db bench runs
       the grounded copy too, so the difference is printed at every corner
       (own stretch row p1db_over_grounded_all).
     - p1db bench, tests/test_p1db.py (the search itself was replaced
       with the ratings work of R30, Leota design failures, 9.2)


6 Review of the guard-ring form
===============================

The guard-ring form was reviewed by its own body-network sweep (each ring
split into more instances), by Magic's own per-finger extraction of its
drawing, and by trial runs of isolated p-wells. The findings and their
fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - The ring form's loss rested on the card's body network, not the
       drawing's. The card gives every instance 3.3 kohm whatever its
       finger count, while the drawn ring of 840 fingers, tied at its edge,
       has of the order of 50 to 250 ohm, near the loss peak. At ss_hot the
       loss was 1.78 dB with the card's value, 2.55 dB with each ring split
       in ten and 3.43 dB in Magic's per-finger extraction, against the
       2.0 dB limit.
     - serious
     - Each switch device sits in its own isolated p-well (nBuLay, an
       n-well ring with its own 30 kohm rhigh to VDDH, the guard ring as
       the well's tap and a 30 kohm rhigh to VSS), and every finger of
       20 um is one instance with its body on the well's net, in the
       schematic, the device table and Magic's own extraction, which is
       the netlist signed off. The isolbox diode of each well is simulated
       beside the core at the drawn size (spice/leota_wells.spice), and
       layout/wells.py compares the drawn wells with it, because LVS does
       not (pending row lvs_isolbox). Extracted at ss_hot the loss is
       1.546 dB, and 1.59 dB with each well's diode doubled.
     - rows il_tx_ant, core_il_tx_ant, il_body_margin, hot_junction,
       hot_well_reverse and hot_ring_reverse; make test (layout/wells.py)
   * - R30
     - The off devices were over their voltage rating below the published
       P1dB. At ff_cold in the TX state the ring form's M_TSH reached
       3.79 V gate-drain at 20 dBm, and 4.56 V gate-drain and 4.90 V
       drain-source at its 21.44 dBm P1dB, while hot_stress judged
       gate-source and gate-drain at 14 dBm only, against 3.3 V. The
       datasheet gave no maximum input power next to P1dB figures of 20.6
       to 23.4 dBm.
     - serious
     - The SG13G2 Process Specification rates V_GS at 3.3 V only from
       L = 0.6 um (Sections 2.4 and 2.6). The devices stay at 0.45 um and
       are judged at the card's 3.0 V for gate-source, gate-drain and
       drain-source (error budget, Section 8, gives the measured choice).
       hot_stress holds all three at 14 dBm in every state and across each
       edge. The abs_max bench finds the lowest available power at which,
       in the TX, RX or isolate state, any device reaches 3.0 V or any n+
       node -0.45 V against its well: 17.39 dBm at sf_cold (M_TSH
       gate-drain, TX), held at 14 dBm or more by its own row. The
       datasheet states it as the absolute maximum input power and marks
       the P1dB figures above it as compression data.
     - rows hot_stress and abs_max_input_power; abs_max bench,
       tests/test_abs_max.py and tests/test_hot.py
   * - R31
     - The device-form choice rested on trial runs that the project did
       not name, and the compression records predated the form.
     - moderate
     - The body-form comparison is a make target with a record
       (``make sweep-body``, doc/records/body_forms.csv), and the error
       budget's form table, Section 3, takes its figures from it. The
       compression and wideband records are made again on the form drawn.
     - make sweep-body; error budget, Section 3

7 Review of the power-up and clock conditions
=============================================

Transient runs of the whole switch at other VDDH ramps, supply orders and
CLK frequencies gave the finding in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - A VDDH ramp of 1 us or less overstressed the shunts, a 10 ns ramp
       briefly joined TX and RX, and CLK was unbounded.
     - moderate
     - The datasheet states both, with CLK at 80 MHz only.
     - datasheet, Sections 1, 4 and 6
