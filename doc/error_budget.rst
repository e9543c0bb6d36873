=====================================
Leota switch core: loss error budget
=====================================

1 Design
========

The core is a series-shunt SPDT of sg13_hv_nmos at L = 0.45 um with every
RF node biased at V_B = k·VDDH, k = 0.42. The series devices M_TS and M_RS
are 504 um and the shunts M_TSH and M_RSH are 302 um, all in fingers of
0.6 um. Each device is drawn as one guard ring holding an array of 42
fingers by 20 rows (shunts 12 rows), and the schematic writes it as one
sg13_hv_nmos instance with that finger count. The table
spice/leota_devices.tab holds these instances, and both spice/arms.py and
layout/leota_core.tcl read it. Each port reaches its RF node through a
1.5-turn TopMetal2 spiral of 250 um outer diameter and a 4 pF cap_cmim
blocking capacitor. Pads are 30 fF.

The kit's HV NMOS card sets the body network of an instance from its finger
width alone (rbulko = rwello = 0.002·ng/w, that is 0.002/finger width), so
each ring carries 3.3 kohm. That is far above the reactance of the drain
and source junctions at 5.8 GHz, so the junctions follow the signal on the
body network and load the RF nodes little. The extracted rows simulate the
same form. layout/merge_rings.py writes Magic's extraction with the
fingers of each ring as one instance (ng, widths, junction areas and
perimeters summed per net), and signoff's ``extracted`` key takes that
netlist. layout/wires.py types the extraction's wiring capacitance out into
spice/leota_wires.spice, so the schematic with wire loads
(spice/leota_core_wired.spice) carries the capacitance of the drawing.

Figures are at 5.8 GHz and ss_hot, the corner of highest loss. Section 3
comes from trial runs of the schematic outside the project, with 30 fF of
wiring on each RF node. The other sections name their runs.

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
doc/records/body_forms.csv, 1.7 CPU-minutes for the five forms). Each form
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
Isolated wells, ring on VDDH                   230     1.508   29.6    21.4
Isolated wells, ring through rhigh (drawn)     180     1.445   27.0    19.2
Well diodes doubled, ring through rhigh        190     1.456   27.6    19.4
Well diodes doubled, ring on VDDH              240     1.553   30.9    21.6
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
Isolated wells, ring on VDDH                   0.20         -0.65     2.10         3.00
Isolated wells, ring through rhigh (drawn)     0.13         -0.22     2.76         1.41
Well diodes doubled, ring through rhigh        0.14         -0.36     2.80         1.62
Well diodes doubled, ring on VDDH              0.28         -0.79     2.43         3.00
=============================================  ===========  ========  ===========  ===========

The lowest junction is at txi against M_TSH's well in every form with
wells, and at txi against VSS with bodies on VSS. The least reverse voltage
of the diodes is at M_TS's well in every form.

With bodies on VSS the form is the per-finger schematic of the guard-ring
layout, and its 1.676 dB is close to the 1.68 dB that the design review gave
for that form (R22). The junctions are held at VSS, load every RF node with their whole
capacitance and conduct at 17 dBm. Isolated wells take 0.23 dB off the loss
and most of the compression, and cost 6.8 dB of isolation, which stays
above the 20 dB limit.

The measurements favour the ring left to its rhigh. Held on VDDH, the ring
puts the well's isolbox capacitance from the well to an AC ground, so the
well follows the signal less and the junctions load the RF nodes more, at a
cost of 0.06 dB of loss and a 230 um spiral in place of 180 um. On its
resistor the ring follows the well, so the loss moves by only 0.011 dB when
the diodes are doubled (0.045 dB with the ring on VDDH), and at 17 dBm its
most forward junction reaches -0.22 V against -0.65 V.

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

The card fits a ring's body network from finger width alone, so the loss
row must not rest on that fit. The own row il_body_margin judges the loss
on the schematic with wire loads, with each ring's instance split in three,
a third of the card's body resistance (leota_core_margin, typed out by
spice/arms.py). The limit is the specification's 2.0 dB. At ss_hot the
margin copy reads 1.981 dB against 1.78 dB for the schematic with wire
loads (``signoff sim signoff/leota.toml il_body_margin --corner ss_hot``),
so the row holds by 0.02 dB. Narrower fingers would widen that margin, but
the core's floorplan does not fit a wider or taller array.

5 Insertion loss
================

The TX-to-ANT loss at ss_hot on the extracted core is split in the table
below. The spiral term was taken by setting tm2_rsh to zero in the sparam
bench, and the series term is 20·log10(1 + R_on/100 ohm) with the model
bench's fitted R_on of 9.10 ohm. The remainder holds the junctions, the
wiring capacitance, the bias and gate resistors and the residual mismatch.

=============================================  =========  =============================================
Term                                           Loss (dB)  Run
=============================================  =========  =============================================
Series on-resistance, M_TS 9.10 ohm            0.76       model bench, r_on_tx_ohm at ss_hot
Spiral metal loss, two spirals                 0.45       sparam, tm2_rsh = 0 against the corner's value
Junctions, wiring, resistors and mismatch      0.53       remainder
Total, extracted                               1.74       sparam, ss_hot
=============================================  =========  =============================================

The drawn core carries far more wiring capacitance than the schematic's
first estimate. The source and drain columns of 840 fingers run at a
0.83 um pitch, and 80 fF lie across each series device and 54 fF across
each shunt (spice/leota_wires.spice). Staggering the Metal2 columns so that
each runs under the other net's plate only, and strapping the gates at the
array ends only, took the extracted loss at ss_hot from 2.19 to 1.92 dB with
the first spirals, and the 250 um spiral then gave 1.74 dB. The schematic
with wire loads reads 1.78 dB and ANT return loss 17.3 dB at ss_hot
(core_wired), against 1.745 dB and 18.2 dB for the extracted core
(core_il), within 0.05 dB and 2 dB.

The loss is compared with the limit in the next table.

=====================================  =========
Item at ss_hot                         Loss (dB)
=====================================  =========
Schematic with wire loads, core_wired  1.78
Extracted, sparam                      1.74
Body-network margin, il_body_margin    1.98
Specification limit, extracted         2.00
=====================================  =========

6 Return loss and isolation
===========================

ANT return loss is 18.2 dB at ss_hot extracted (sparam), so reflection is
not a loss term of note there. The spiral is centred on the least loss at
ss_hot, and the lowest return loss over the corners falls at ff_cold.

Isolation is set by the RX shunt and by the capacitance across the off M_RS, which the wiring doubles. The RX
shunt was widened from 252 to 302 um for that reason, which took TX to RX
isolation at ss_hot from 22.6 to 23.7 dB and the 2.4 GHz figure from 29.8
to 30.5 dB at a cost of 0.01 dB of loss.

7 Results at every corner
=========================

The figures at every corner are in the datasheet, Section 5, from the CI
run that it names.
