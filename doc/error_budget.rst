=====================================
Leota switch core: loss error budget
=====================================

1 Design
========

The core is a series-shunt SPDT of sg13_hv_nmos at L = 0.45 um with every
RF node biased at V_B = k·VDDH, k = 0.42. The series devices M_TS and M_RS
are 400 um and the shunts M_TSH and M_RSH are 200 um, all in fingers of
20 um. Each finger is its own instance in the schematic (spice/arms.py types
out the arm netlists), because the kit's HV NMOS card sets the body
resistance per instance (rbulko = 0.002·ng/w) and Magic extracts one device
per finger. Each port reaches its RF node through a 1.5-turn TopMetal2
spiral of 290 um outer diameter and a 4 pF cap_cmim blocking capacitor.
Pads are 30 fF, and each outer capacitor plate carries 35 fF of estimated
plate and wiring capacitance until the core is drawn.

Every figure below is a schematic figure at 5.8 GHz from the sparam bench
(``signoff sim signoff/leota.toml sparam --corner CORNER``) unless stated.

2 Device figures
================

The device testbench measures one 100 um device of twenty 5 um fingers in a
single instance, so its conductance figures carry the body resistance of
that form and not of the per-finger switch. Its on-resistance and
capacitances do not depend on the form, and are given in the following
table (command ``make device``).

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

The bias ratio moves the on-resistance far more than the capacitances, as
the next table shows for ss_hot.

=====================================  ======  ======  ======
Figure at ss_hot, per um               k 0.42  k 0.45  k 0.50
=====================================  ======  ======  ======
R_on·W (ohm·um)                        4303    4891    6423
C_off (fF)                             0.124   0.122   0.119
C_j, mean of both sides (fF)           0.086   0.085   0.084
Channel to body, on (fF)               0.111   0.112   0.115
=====================================  ======  ======  ======

3 Insertion loss
================

The TX-to-ANT loss at ss_hot is split in the table below. Each term was
taken by making one loss mechanism ideal in a copy of the sparam deck at
ss_hot (the spiral sheet resistance set to zero, or the rhigh resistors
replaced by ideal 1 Gohm resistors), and the series term is
20·log10(1 + R_on/100 ohm). These copies are not testbenches of the
project, and the ideal elements appear in no circuit of the IP. The terms
are not exactly additive, so the remainder is listed as its own row.

=============================================  =========  =======================================
Term                                           Loss (dB)  Run
=============================================  =========  =======================================
Series on-resistance, M_TS 10.8 ohm            0.89       device bench R_on at ss_hot
Spiral metal loss, two spirals                 0.52       sparam copy, tm2_rsh = 0
Bias resistors R_B, resistive load             0.09       sparam copy, ideal R_B of equal value
Bias resistors R_B, rhigh parasitics           0.03       sparam copy, ideal R_B of equal value
Gate resistors R_G                             0.07       sparam copy, ideal 1 Gohm R_G
Junctions, body, off path and mismatch         0.11       remainder (1.01 dB with all above ideal)
Total, schematic                               1.71       sparam, ss_hot
=============================================  =========  =======================================

With one instance per finger the kit's body network sits behind a few ohms
instead of 800 ohm, so the junction and channel-to-body term that cost
0.41 dB in the one-instance schematic with 2.5 um fingers falls to about
0.1 dB together with the off path and mismatch. Finger width then hardly
moves the loss, and 20 um fingers keep the instance count at 60, which sets
the CPU time of every transient bench. Widening the series devices to 24
fingers raised the loss to 1.79 dB and narrowing them to 16 fingers to
1.77 dB at ss_hot (sparam, 290 um spirals), so 20 fingers is kept. The
spiral's metal loss is now the second term. The 290 um spiral was chosen
over 260 um for its match (ANT return loss 22.7 against 18.6 dB at ss_hot)
at the same loss.

The loss is compared with the limits in the next table.

=====================================  =========
Item at ss_hot                         Loss (dB)
=====================================  =========
Schematic, Section 3                   1.71
Extraction allowance                   0.20
Expected extracted                     1.91
Specification limit, extracted         2.00
Extracted, sparam at ss_hot            1.89
=====================================  =========

The allowance covers the wiring capacitance and resistance of the drawn
core. The extraction cost 0.18 dB, within it, and left 0.11 dB to the
limit (``signoff run signoff/leota.toml``, row il_tx_ant).

4 Return loss
=============

Reflections at ANT are added as amplitudes in the table below. The
specification's limit is 10 dB (\|Γ\| ≤ 0.316) extracted.

==============================================  ======  =================================
Contribution                                    \|Γ\|   Run
==============================================  ======  =================================
Design, worst over 5 to 6 GHz, TX and RX,       0.074   sparam, ss_hot (22.7 dB)
worst corner
Extraction, wiring capacitance                  0.050   allocation
Spiral model error allowance                    0.100   allocation
Sum                                             0.224   13.0 dB
==============================================  ======  =================================

5 Isolation
===========

Isolation is set by the RX shunt, whose R_on at ss_hot is 21.5 ohm, and by
the off-capacitance of M_RS. The worst figures are at ss_hot, as the
table shows.

========================================  ===========  ======================
Figure at ss_hot                          Value (dB)   Run
========================================  ===========  ======================
TX to RX, TX state, 5.8 GHz               33.6         sparam
TX to RX, TX state, 2.4 GHz               41.5         sparam
TX to ANT, isolate state, 5.8 GHz         27.3         sparam
========================================  ===========  ======================

6 Results at every corner
=========================

The sparam bench gives the figures below at the five corners on the
per-finger schematic with estimated wire loads.

=====================================  =====  =======  ======  =======  =======
Figure (dB)                            tt     ss_cold  ss_hot  sf_cold  ff_cold
=====================================  =====  =======  ======  =======  =======
il_tx_ant_db                           1.28   1.22     1.71    1.06     0.98
iso_tx_rx_db                           35.7   35.3     33.6    37.5     37.5
rl_ant_db, 5 to 6 GHz                  27.2   24.7     22.7    29.6     31.0
iso_2g4_db                             42.3   42.1     41.5    43.1     42.2
TX to ANT attenuation, isolate         29.6   29.2     27.3    31.4     31.4
=====================================  =====  =======  ======  =======  =======

7 Compression
=============

The figures in this section were taken with the one-instance schematic of 5 um fingers and 185 um spirals, before the per-finger form, and the core_p1db bench was not run again on it. The settled P1dB of the whole switch on the per-finger schematic is in the README. The compression testbench steps a 5.8 GHz tone from a 50 ohm source into TX
at 8, 14, 17, 19, 20 and 21 dBm available, 50 ns a step, and fits the ANT
fundamental over the last 12 cycles of each step. Input P1dB and the onset
of junction forward bias are given in the table (command ``signoff sim
signoff/leota.toml core_p1db --corner CORNER``). The onset is the input
level at which txi first falls 0.45 V below VSS.

=====================================  =====  =======  ======  =======  =======
Figure                                 tt     ss_cold  ss_hot  sf_cold  ff_cold
=====================================  =====  =======  ======  =======  =======
Input P1dB (dBm)                       > 21   21.0     20.0    > 21     > 21
Junction forward-bias onset (dBm)      15.2   14.6     14.3    15.9     16.1
Lowest txi at 20 dBm (V)               -1.75  -1.95    -2.08   -1.59    -1.53
Lowest anti at 20 dBm (V)              -1.29  -1.36    -0.68   -1.26    -1.27
=====================================  =====  =======  ======  =======  =======

The 1 dB point lies well above the onset because the body resistance of the
kit model limits the forward junction current. Between 14.3 dBm and the
P1dB the junctions of M_TS and M_TSH conduct into the substrate on every
negative peak, which the compression figure alone does not show.
