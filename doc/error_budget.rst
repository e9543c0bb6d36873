=====================================
Leota switch core: loss error budget
=====================================

1 Design
========

The core is a series-shunt SPDT of sg13_hv_nmos at L = 0.45 um with every
RF node biased at V_B = k·VDDH, k = 0.42. The series devices M_TS and M_RS
are 400 um in 20 fingers of 20 um and the shunts M_TSH and M_RSH are 200 um
in 10 fingers. Each device is drawn as one generator device in its own
isolated p-well: nBuLay under it, an n-well ring that reaches VDDH through
a 30 kohm rhigh, and the device's guard ring as the well's tap, which
reaches VSS through another 30 kohm rhigh. The schematic writes every
finger as one instance with its body on the well's net, as Magic extracts
it. The table spice/leota_devices.tab holds the devices and the drawn well
sizes, and both spice/arms.py and layout/leota_core.tcl read it. Each
port reaches its RF node through a 1.5-turn TopMetal2 spiral of 180 um
outer diameter and a 4 pF cap_cmim blocking capacitor. Pads are 30 fF.

The well is held at VSS by a resistor many times the reactance of its own
capacitance at 5.8 GHz, so each finger's junctions see a body that follows
the signal and keep V_B of DC reverse bias. The card's per-finger body
network (0.002/finger width, 100 ohm for a 20 um finger) has an R·C_j of
about 0.02 of a period, so it ties each junction to the well directly below
it, and the netlist that is signed off is Magic's own extraction. Each
well's diode is the kit's isolbox at the drawn nBuLay size
(spice/leota_wells.spice), placed beside the core because neither Magic nor
netgen knows it.

Figures are at 5.8 GHz and ss_hot, the corner of highest loss, and each
section names its run.

2 Device figures
================

The device testbench measures one 100 um device of twenty 5 um fingers in a
single instance. Its on-resistance and capacitances per um do not depend on
the form of the body network, and are given in the following table
(command ``make device``).

===========================================  ======  =======  ======  =======  =======
Figure, k = 0.42, per um of width            tt      ss_cold  ss_hot  sf_cold  ff_cold
===========================================  ======  =======  ======  =======  =======
R_on·W, gate at VDDH (ohm·um)                2661    2589     4303    1883     1634
C_off, gate floating (fF)                    0.119   0.122    0.124   0.116    0.114
Off-device shunt per side, floating (fF)     0.138   0.140    0.140   0.139    0.135
C_j drain side (fF)                          0.078   0.083    0.083   0.080    0.074
C_j source side (fF)                         0.085   0.090    0.089   0.086    0.080
Channel to body, on (fF)                     0.115   0.109    0.111   0.114    0.119
===========================================  ======  =======  ======  =======  =======

3 Form of the switch devices
============================

Each switch device is written as one sg13_hv_nmos instance per finger, 20
fingers of 20 um for a series device and 10 for a shunt, at L = 0.45 um.
The card's per-finger body network then ties every junction to the node
that the drawing sets, and the forms below differ only in that node and in
how its isolation is biased. All five come from the same core netlist. The
bench places the well diodes (leota_wells, or leota_wells_margin with each
isolbox doubled) and ties the well and ring ports, and each form has its
spiral re-centred.

The figures come from the schematic at ss_hot (``make sweep-body``, record
doc/records/body_forms.csv, 2.2 CPU-minutes for the five forms). Each form
sweeps the outer diameter of the three spirals from 150 to 320 um in 10 um
steps, and the table gives it at its own best spiral, the one of least loss
with ANT return loss of at least 10 dB. The record keeps every point. Loss
TX to ANT and isolation TX to RX are at 5.8 GHz in the TX state, and ANT
return loss is the worst from 5 to 6 GHz.

=============================================  ======  ======  ======  ======
Form                                           Spiral  IL      Iso     RL ANT
                                               (um)    (dB)    (dB)    (dB)
=============================================  ======  ======  ======  ======
Bodies on VSS                                  260     1.676   33.8    22.1
Isolated wells, ring on VDDH                   220     1.490   29.1    20.9
Isolated wells, ring through rhigh (drawn)     180     1.443   26.9    19.5
Well diodes doubled, ring through rhigh        190     1.452   27.4    19.7
Well diodes doubled, ring on VDDH              240     1.534   30.4    21.9
=============================================  ======  ======  ======  ======

The large-signal figures come from the same runs, at each form's best
spiral, with 17 dBm available at TX from a 5.8 GHz tone behind 50 ohm. The
tone runs 30 ns from the operating point, so it shows the start of a burst.
Compression is the loss fitted over the last 5 ns against a 0 dBm run of the
same length, which reads 0.02 to 0.03 dB above the S-parameter loss. The junction
figure is the lowest voltage of any drain or source of the four devices
against its own well net, which is VSS in the first form. The well diode
figures are the least reverse voltage of any well to its ring and of any
ring to VSS.

=============================================  ===========  ========  ===========  ===========
Form                                           Compression  Junction  Well to      Ring to
                                               (dB)         (V)       ring (V)     VSS (V)
=============================================  ===========  ========  ===========  ===========
Bodies on VSS                                  1.12         -0.88     no diode     no diode
Isolated wells, ring on VDDH                   0.18         -0.55     1.96         3.00
Isolated wells, ring through rhigh (drawn)     0.13         -0.18     2.73         1.39
Well diodes doubled, ring through rhigh        0.14         -0.31     2.76         1.57
Well diodes doubled, ring on VDDH              0.23         -0.73     2.30         3.00
=============================================  ===========  ========  ===========  ===========

The lowest junction is at txi against M_TSH's well in every form with
wells, and at txi against VSS with bodies on VSS. The least reverse voltage
of the diodes is at M_TS's well in every form.

With bodies on VSS the form is the per-finger schematic of the guard-ring
layout, and its 1.676 dB is close to the 1.68 dB that the design review gave
for that form (R22). The junctions are held at VSS, load every RF node with their whole
capacitance and conduct at 17 dBm. Isolated wells take 0.23 dB off the loss
and most of the compression, and cost 7.0 dB of isolation, which stays
above the 20 dB limit.

The measurements favour the ring left to its rhigh. Held on VDDH, the ring
puts the well's isolbox capacitance from the well to an AC ground, so the
well follows the signal less and the junctions load the RF nodes more, at a
cost of 0.05 dB of loss and a 220 um spiral in place of 180 um. On its
resistor the ring follows the well, so the loss moves by only 0.009 dB when
the diodes are doubled (0.044 dB with the ring on VDDH), and at 17 dBm its
most forward junction reaches -0.18 V against -0.55 V.

The schematic lacks the wiring of the drawn wells and rings, which could
pull a ring back toward AC ground. The forms with wells were therefore run
again on Magic's extraction of the drawn core, where only the ring and well
ties differ from the drawing (``make sweep-body``, record
doc/records/body_forms_extracted.csv, ss_hot). They are compared in the
following table, at each form's own best spiral and with 17 dBm for the
large-signal figures.

=============================================  ======  ======  ======  ======  ===========  ========
Form, extracted core                           Spiral  IL      Iso     RL ANT  Compression  Junction
                                               (um)    (dB)    (dB)    (dB)    (dB)         (V)
=============================================  ======  ======  ======  ======  ===========  ========
Isolated wells, ring on VDDH                   270     1.540   27.5    23.2    0.22         -0.70
Isolated wells, ring through rhigh (drawn)     220     1.485   25.8    20.8    0.12         -0.29
Well diodes doubled, ring through rhigh        230     1.492   26.2    21.1    0.13         -0.42
=============================================  ======  ======  ======  ======  ===========  ========

The extraction keeps the order of the schematic. With the ring on its rhigh
the loss is 0.055 dB lower and the most forward junction at 17 dBm is
0.41 V further from conduction, so the drawn form is kept. The signed-off
spiral is 180 um rather than this sweep's 220 um, for the area (Section 5).

The guard-ring forms that these replace were run by the design review
(Leota design review, Review of the drawn and signed-off switch, R29). Its
figures are on the schematic with the drawn wiring, except the last row,
which is Magic's own extraction. They are given in the following table.

=============================================  ======  ======
Guard-ring form, ss_hot                        IL      RL ANT
                                               (dB)    (dB)
=============================================  ======  ======
Card, one instance per ring                    1.78    17.3
Ring split in 3                                1.981
Ring split in 10                               2.552   15.5
Ring split in 28                               3.478   12.3
Magic per-finger extraction, junctions at VSS  3.425   6.1
=============================================  ======  ======

4 Body-network margin
=====================

The well's capacitance sets how far the body follows the signal, and the
isolbox model is the only account of it. The own row il_body_margin
therefore judges the extracted core with pads and spirals with each well's
isolbox doubled (leota_wells_margin, mf = 2), against the specification's
2.0 dB. At ss_hot it reads 1.590 dB against 1.548 dB for the same bench
with the drawn diodes (``signoff sim signoff/leota.toml il_body_margin
--corner ss_hot`` and ``signoff sim signoff/leota_core.toml core_il
--corner ss_hot``), so doubling the wells costs 0.04 dB and the row holds
by 0.41 dB.

5 Insertion loss
================

The TX-to-ANT loss at ss_hot on the extracted core is split in the table
below. The spiral term was taken by setting tm2_rsh to 1e-6 ohm/sq in the
sparam bench, and the series term is 20·log10(1 + R_on/100 ohm) with the
model bench's fitted R_on of 10.9 ohm. The remainder holds the junctions,
the wiring capacitance, the bias and gate resistors and the residual
mismatch.

=============================================  =========  =============================================
Term                                           Loss (dB)  Run
=============================================  =========  =============================================
Series on-resistance, M_TS 10.9 ohm            0.90       model bench, r_on_tx_ohm at ss_hot
Spiral metal loss, two spirals                 0.27       sparam, tm2_rsh = 1e-6 against the corner's value
Junctions, wiring, resistors and mismatch      0.37       remainder
Total, extracted                               1.546      sparam, ss_hot
=============================================  =========  =============================================

The spiral was re-centred on the extracted core. Its outer diameter moves
the loss at ss_hot only slowly near the optimum (1.546 dB at 180 um,
1.487 dB at 210 um, 1.483 dB at 225 um and 1.495 dB at 240 um, sparam
bench), so the 180 um spiral is kept. It meets the design's aim of at most
1.6 dB at ss_hot and keeps the whole IP under 0.15 mm², which the 225 um
spiral would not.

6 Return loss and isolation
===========================

ANT return loss at 180 um is 15.4 dB at ss_hot extracted, the lowest of the
five corners (sparam), so reflection is not a loss term of note. Isolation
is set by the shunts and by the capacitance across the off series device.
It is lowest at ss_hot, 26.2 dB at 5.8 GHz and 33.5 dB at 2.4 GHz. The
wells cost some of it against bodies on VSS (Section 3), because the off
series device's junctions now reach the far node through the floating well.

7 Results at every corner
=========================

The figures at every corner are in the datasheet, Section 5, from the CI
run that it names.

8 Voltage ratings and channel length
====================================

The SG13G2 Process Specification rates V_GS of the HV NMOS at 3.3 V at 27 C
only for L of 0.6 um or more (Sections 2.4 and 2.6), and gives a BVDSS of
at least 5.3 V (5.2 V for the isolated device) at W x L = 10 x 0.45 um. It
gives no gate rating at 0.45 um. The kit's HV MOS card holds V_GS, V_GD and
V_DS to 3.0 V in its SOA parameters. The switch devices are drawn at
0.45 um, so they are judged at 3.0 V between any two of gate, source and
drain, well inside the 5.2 V least breakdown. Every n+ node is held at
-0.45 V or more against its own well, the forward voltage at 85 C.

The choice between 0.45 um at 3.0 V and 0.6 um at 3.3 V was made on the
schematic with the runs in the next table (sparam at ss_hot, TX state
voltages at 16 dBm at sf_cold from the operating point). The 0.6 um form
that keeps R_on has 30 series and 14 shunt fingers, because the R_on of a
20 um finger rises 1.49 times at 0.6 um (AC run at ss_hot, 1.26 V on source
and drain, gate at 3.0 V).

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 12 12

   * - Form
     - Spiral (um)
     - Loss (dB)
     - Isolation (dB)
     - M_TSH gate-drain (V)
     - M_TSH drain-source (V)
   * - 0.45 um, 20 and 10 fingers (drawn)
     - 180
     - 1.441
     - 26.85
     - 2.669
     - 2.072
   * - 0.6 um, same fingers
     - 180
     - 1.843
     - 25.10
     - not run
     - not run
   * - 0.6 um, 30 and 14 fingers
     - 200
     - 1.534
     - 22.92
     - 2.675
     - 2.085

The voltages do not move with L, because the swing sets them, so the
longer channel buys only the 0.3 V of rating. At 3.3 V the M_TSH gate-drain
crossing would move about 1.6 dB higher, and the junction of M_TSH at
ss_hot, which reaches -0.45 V just above 18.0 dBm (abs_max bench), would
bind instead, so the absolute maximum input power would rise by about
0.7 dB. For it the 0.6 um form pays 0.09 dB of loss at
its best spiral, 3.9 dB of isolation, a 200 um spiral that takes the whole
IP over its 0.15 mm² aim, and 88 finger instances in place of 60 in every
transient bench. The 0.45 um form is kept, and its absolute maximum input
power of 17.39 dBm lies 3.4 dB above the 14 dBm at which the specification
asks for P1dB.
