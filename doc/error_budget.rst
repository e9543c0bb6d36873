=====================================
Leota switch core: loss error budget
=====================================

1 Design
========

The core is a series-shunt SPDT of sg13_hv_nmos at L = 0.45 um with every
RF node biased at V_B = k·VDDH, k = 0.42. The series devices M_TS and M_RS
are 400 um (160 fingers of 2.5 um) and the shunts M_TSH and M_RSH are
200 um (80 fingers of 2.5 um). Each port reaches its RF node through a 1.5-turn
TopMetal2 spiral of 0.56 nH and a 4 pF cap_cmim blocking capacitor. Pads are
30 fF, and each outer capacitor plate carries 35 fF of estimated plate and
wiring capacitance.

Every figure below is a schematic figure at 5.8 GHz unless stated. The
commands are run from the project root. ``core_sparam`` and ``device`` are
run with ``signoff sim signoff/leota.toml BENCH --corner CORNER``.

2 Device figures
================

The device testbench measures a 100 um device of twenty 5 um fingers with
source and drain at V_B. The junction areas are left to the kit subcircuit,
which computes as = 20.5 um² and ad = 19 um² for this device, and the
operating point shows 16.3 fF of source junction capacitance at ss_hot, so
the junctions are present. The figures at k = 0.42 are given in the
following table (command ``make device``).

==========================================  ======  =======  ======  =======  =======
Figure, k = 0.42, per um of width            tt      ss_cold  ss_hot  sf_cold  ff_cold
==========================================  ======  =======  ======  =======  =======
R_on·W, gate at VDDH (ohm·um)                2661    2589     4303    1883     1634
C_off, gate floating (fF)                    0.119   0.122    0.124   0.116    0.114
Off-device shunt per side, floating (fF)     0.138   0.140    0.140   0.139    0.135
C_j drain side (fF)                          0.078   0.083    0.083   0.080    0.074
C_j source side (fF)                         0.085   0.090    0.089   0.086    0.080
Junction conductance per side (uS)           1.69    1.92     1.88    1.76     1.49
Channel to body, on (fF)                     0.115   0.109    0.111   0.114    0.119
Channel-to-body conductance, on (uS)         6.33    6.29     6.60    6.11     6.09
==========================================  ======  =======  ======  =======  =======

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

The capacitances are the imaginary part of the admittance at 5.8 GHz
divided by ω. The kit model places a body resistance of about 0.002/W_finger
ohm behind the junctions and the channel, so at 5.8 GHz these capacitances
carry a real part, listed as conductance. That conductance does not scale
linearly with width, because the body resistance of the model depends on
finger width only. The budget therefore takes device losses from the full
network and not from the per-um figures.

3 Insertion loss
================

The TX-to-ANT loss at ss_hot is split in the table below by adding the loss
mechanisms one at a time to a lumped nodal network in ngspice. The network
uses each device's two-port admittance at its switch bias (5.8 GHz,
ss_hot), the spiral model, the kit's blocking and bypass capacitors and
rhigh bias resistors. With R_G left out it gives 1.969 dB, against 1.970 dB
from the transistor core with R_G made ideal. This network is not yet a
testbench of the project. Each step is the increase over the row above, so
the rows add up to the transistor figure.

=============================================  =========  ===============================
Term, added in this order                      Loss (dB)  Run
=============================================  =========  ===============================
Reactive network only (residual mismatch,      0.11       nodal network, ss_hot
spiral substrate, capacitor series R)
Series on-resistance, M_TS 10.8 ohm            0.85       nodal network, ss_hot
Junction and channel-to-body conductance       0.70       nodal network, ss_hot
Spiral metal loss, two spirals (Q 15)          0.23       nodal network, ss_hot
Bias resistors R_B                             0.09       nodal network, ss_hot
Gate resistors R_G                             0.07       core_sparam, ss_hot, R_G ideal
Total, schematic                               2.03       ``core_sparam --corner ss_hot``
=============================================  =========  ===============================

The split above was taken with 5 um fingers. Halving the finger width to
2.5 um lowers the total to 1.74 dB (``core_sparam --corner ss_hot``). The
0.29 dB saved is the junction and channel-to-body term, which depends on
finger width through the body resistance of the model, so that term is about
0.41 dB now. The split itself was not run again at 2.5 um.

Note that the off-capacitance of M_RS and M_TSH costs no loss directly. The
power that leaks to RX is 29.7 dB down (0.005 dB), and its share of the
capacitance is absorbed by the spirals. Opening both off paths in the nodal
network raises the loss to 2.17 dB because the match degrades. The device
capacitance likewise costs no loss of its own once compensated. Its real
part, the conductance through the body resistance of the kit model, is the
0.70 dB term, which an estimate from capacitance alone does not show.

The loss is compared with the limits in the next table. Extraction is
allowed 0.10 dB. A nodal run with 30 fF more on each inner node costs
0.02 dB, and the rest covers wiring resistance.

=====================================  =========
Item at ss_hot                         Loss (dB)
=====================================  =========
Schematic, from Section 3              1.74
Extraction allowance                   0.10
Expected extracted                     1.84
Specification limit, extracted         2.00
Schematic target                       1.60
=====================================  =========

The schematic misses its 1.6 dB target by 0.14 dB at ss_hot, and the
expected extracted figure leaves 0.16 dB to the specification's 2.0 dB
limit. The other corners are at or below 1.37 dB (Section 6).

4 Return loss
=============

Reflections at ANT are added as amplitudes in the table below. The target
is 13 dB (|Γ| ≤ 0.224) on the schematic, and the specification's limit is
10 dB extracted.

==============================================  ======  =================================
Contribution                                    |Γ|     Run
==============================================  ======  =================================
Design, worst over 5 to 6 GHz, TX and RX,       0.053   ``core_sparam``, ss_hot
worst corner (25.5 dB)
Extraction, 30 fF more on txi, anti and rxi     0.034   nodal network, ss_hot
Spiral inductance, outer diameter ±5 %          0.018   nodal network, ss_hot
Spiral model error allowance                    0.100   allocation
Sum                                             0.205   13.8 dB
==============================================  ======  =================================

5 Isolation
===========

Isolation is set by the RX shunt, whose R_on at ss_hot is 21.5 ohm, and by
the 50 fF off-capacitance of M_RS. The worst figures are at ss_hot, as the
table shows (2.5 um fingers).

========================================  ===========  ======================
Figure at ss_hot                          Value (dB)   Run
========================================  ===========  ======================
TX to RX, TX state, 5.8 GHz               29.2         ``core_sparam``
TX to RX, TX state, 2.4 GHz               36.9         ``core_sparam``
TX to ANT, isolate state, 5.8 GHz         22.3         ``core_sparam``
========================================  ===========  ======================

6 Results at every corner
=========================

The core testbench gives the figures below at the five corners (command
``signoff sim signoff/leota.toml core_sparam --corner CORNER``).

=====================================  =====  =======  ======  =======  =======
Figure (dB)                            tt     ss_cold  ss_hot  sf_cold  ff_cold
=====================================  =====  =======  ======  =======  =======
il_tx_ant_db                           1.37   1.23     1.74    1.10     1.11
iso_tx_rx_db                           31.8   32.1     29.2    33.9     34.3
rl_ant_db, 5 to 6 GHz                  30.0   32.4     25.5    30.4     27.6
iso_2g4_db                             38.4   38.5     36.9    39.4     39.1
TX to ANT attenuation, isolate         25.3   25.7     22.3    27.5     27.9
=====================================  =====  =======  ======  =======  =======

7 Compression
=============

The figures in this section were taken with 5 um fingers. The compression testbench steps a 5.8 GHz tone from a 50 ohm source into TX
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
