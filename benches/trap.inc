* ------------------------------------------------------------------------------
* trap.inc   Solver settings of the mode and hot benches
* ------------------------------------------------------------------------------
* The including deck defines tstop and sets xtrtol in its control section.
* reltol 1e-3 let vb drift by tens of mV over the run. reltol stays at 1e-4
* with trtol 70, which ngspice cuts to 1 when XSPICE devices are present
* unless xtrtol is set. Trapezoidal integration has none of gear's damping of
* the tones: at tt on the extracted cells, the switching deck read TX to ANT
* loss of 1.500 dB with gear at 6 ps, 1.435 dB with trap at 6 ps and
* 1.457 dB with trap at 12.5 ps, against 1.413 dB from sparam. The 12.5 ps
* step divides the clock period; 12 ps stopped with "timestep too small" at a
* clock edge, with either method.
.options reltol=1e-4 trtol=70 method=trap
.tran 5p {tstop} 0 12.5p
