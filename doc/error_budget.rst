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

Loss against the body resistance of a ring rises from a few ohms to a peak
near 100 ohm at these sizes, and falls again above it. On the near side the
junctions are held at VSS and load every RF node with their full
capacitance. On the far side they float with the signal. The forms below
were compared at ss_hot on the schematic, each with its spiral re-tuned.
Compression and junction onset come from 20 ns tone runs at 0, 10, 14, 17,
20 and 23 dBm with the bias of the operating point, so they describe the
start of a burst and not the settled bias of the p1db bench. The junction
figure is the lowest voltage of any n+ node of M_TS or M_TSH against the
body node that its junction sees. CPU time is that of one such run with
every node saved.

==================================  ======  ======  ======  ========  ========  ======  ===========  =====
Form                                IL      Iso     RL ANT  Onset     P1dB      Spiral  Rings        CPU
                                    (dB)    (dB)    (dB)    (dBm)     (dBm)     (um)    (um²)        (s)
==================================  ======  ======  ======  ========  ========  ======  ===========  =====
One finger of 20 um per ring,       2.06    34.8    16.3    14.4      16.3      260     about 4,700  17.3
16 series and 8 shunt fingers
One ring per device, 0.6 um         1.39    27.9    21.1    20.5      above 23  180     about 2,600  11.0
fingers, 504 and 252 um
Three rings per device, 0.6 um      1.59    28.1    22.2    19.6      above 23  180     about 3,200  11.8
fingers
Isolated p-well per device,         2.21    32.6    19.5    below 0   above 20  200     about 2,100  14.8
20 um fingers
Isolated p-well per device,         1.26    28.0    21.3    below 0   above 23  180     about 7,200  10.5
0.6 um fingers
==================================  ======  ======  ======  ========  ========  ======  ===========  =====

With one finger per ring the junctions are held at VSS and conduct from
14.4 dBm, and the loss does not reach 2.0 dB with wiring added, so that side
of the peak is closed. The isolated p-wells take their bias from V_B through
30 kohm, so the n+ to p-well junctions have no DC reverse bias and conduct
from below 0 dBm on the start of a burst. The kit's isolbox model describes
the reverse direction only and has no bipolar effect, so the vertical NPN
that each forward peak drives is not simulated, and netgen does not know the
isolbox device. The wells with narrow fingers give the least loss, but that
figure rests on conduction that the kit does not model. One ring per device
of 0.6 um fingers is chosen. It has the most margin on every row that rests
on modelled behaviour, and its three-ring split (Section 4) stays within the
limit.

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
