.. ----------------------------------------------------------------------------
.. crossings.rst   Shortest benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

=============================
Leota range crossings
=============================

1 Crossings
===========

The five sign-off corners hold the process at its slow, fast and mixed
extremes together with the supply and temperature that hurt each most. The
specification's ranges also allow combinations that none of them covers.
Each block's shortest bench is run once at the crossings in the next table,
from crossings/leota_crossings.toml (``make crossings``), which lies outside
signoff/ and is not part of CI.

==========  =======  ====  ======  ====  =========  =======
Crossing    Process  VDDH  VDDL    Temp  Passives   tm2_rsh
==========  =======  ====  ======  ====  =========  =======
ff_hot_low  ff       3.0   1.08    85    typical    0.011
fs_cold     fs       3.6   1.32    -40   typical    0.011
fs_hot      fs       3.0   1.08    85    typical    0.011
ss_bcs      ss       3.0   1.08    85    bcs        0.0075
ff_wcs      ff       3.6   1.32    -40   wcs        0.0145
==========  =======  ====  ======  ====  =========  =======

2 Results
=========

Every figure below is a schematic figure with estimated wire loads, from
``signoff run crossings/leota_crossings.toml`` on the isolated-well form
(commit 805fd26), which ended SIGNOFF PASS.
The limits are the specification's.

=============================  =======  ==========  =======================  =====  =======
Block                          Bench    Crossing    Figure                   Value  Verdict
=============================  =======  ==========  =======================  =====  =======
Core and spirals               sparam   ff_hot_low  IL TX to ANT (dB)        1.25   met
Core and spirals               sparam   fs_cold     IL TX to ANT (dB)        0.774  met
Core and spirals               sparam   fs_hot      IL TX to ANT (dB)        1.3    met
Core and spirals               sparam   ss_bcs      IL TX to ANT (dB)        1.48   met
Core and spirals               sparam   ff_wcs      IL TX to ANT (dB)        0.747  met
Core and spirals               sparam   ff_hot_low  Isolation TX to RX (dB)  28.3   met
Core and spirals               sparam   fs_cold     Isolation TX to RX (dB)  31.6   met
Core and spirals               sparam   fs_hot      Isolation TX to RX (dB)  27.9   met
Core and spirals               sparam   ss_bcs      Isolation TX to RX (dB)  26.9   met
Core and spirals               sparam   ff_wcs      Isolation TX to RX (dB)  32     met
Core and spirals               sparam   ff_hot_low  ANT return loss (dB)     20.7   met
Core and spirals               sparam   fs_cold     ANT return loss (dB)     23.6   met
Core and spirals               sparam   fs_hot      ANT return loss (dB)     20.4   met
Core and spirals               sparam   ss_bcs      ANT return loss (dB)     19.1   met
Core and spirals               sparam   ff_wcs      ANT return loss (dB)     24.9   met
Level shifters and sequencer   bbm      ff_hot_low  Break-before-make (ns)   9.11   met
Level shifters and sequencer   bbm      fs_cold     Break-before-make (ns)   8.57   met
Level shifters and sequencer   bbm      fs_hot      Break-before-make (ns)   9.06   met
Level shifters and sequencer   bbm      ss_bcs      Break-before-make (ns)   9.67   met
Level shifters and sequencer   bbm      ff_wcs      Break-before-make (ns)   7.72   met
VDDL-absent detector and bias  powerup  ff_hot_low  Power-up state errors    0      met
VDDL-absent detector and bias  powerup  fs_cold     Power-up state errors    0      met
VDDL-absent detector and bias  powerup  fs_hot      Power-up state errors    0      met
VDDL-absent detector and bias  powerup  ss_bcs      Power-up state errors    0      met
VDDL-absent detector and bias  powerup  ff_wcs      Power-up state errors    0      met
=============================  =======  ==========  =======================  =====  =======

No block stopped working or missed a row at a crossing, so no crossing was
added as a row. The worst loss is at ss_bcs (1.48 dB), and the shortest
break-before-make interval is at ff_wcs (7.7 ns), where the slow rhigh delay
meets fast drivers.
