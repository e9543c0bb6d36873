* ------------------------------------------------------------------------------
* clocked.inc   Supplies, clock, reset and sequencer for mode benches
* ------------------------------------------------------------------------------
* The including deck defines rst_release, rst_fall and rst_rise, and drives
* mode1_src and mode0_src.
.include ../spice/leota.spice
.include seq_harness.spice

* ==============================================================================
* Supplies
* ==============================================================================
vvddh  vddh  0  {vdd}
vvddl  vddl  0  {vddl}

* ==============================================================================
* Clock, reset and MODE through 50 ohm, 100 ps edges
* ==============================================================================
vclk   clk_src  0  pulse(0 {vddl} 0 100p 100p 6.15n 12.5n)
vrst   rst_src  0  pwl(0 0 {rst_release} 0 {rst_release+100p} {vddl} {rst_fall} {vddl} {rst_fall+100p} 0 {rst_rise} 0 {rst_rise+100p} {vddl})
rclk   clk_src    clk     50
rrst   rst_src    rst_n   50
rmode1 mode1_src  mode1   50
rmode0 mode0_src  mode0   50

xseq   clk rst_n mode1 mode0 en_tx en_rx vddl 0  seq_harness
xdut   tx rx ant en_tx en_rx vb vddh vddl 0  leota
