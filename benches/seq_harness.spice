* ------------------------------------------------------------------------------
* seq_harness.spice   Sequencer in d_cosim with bridges and buffers
* ------------------------------------------------------------------------------
.subckt seq_harness CLK RST_N MODE1 MODE0 EN_TX EN_RX VDDL VSS

* ==============================================================================
* Input bridges
* ==============================================================================
* A single threshold at mid-rail, so the logic never sees an unknown input.
aadc     [%vd(CLK VSS) %vd(RST_N VSS) %vd(MODE1 VSS) %vd(MODE0 VSS)]
+        [clk_d rst_n_d mode1_d mode0_d]  seq_adc
.model   seq_adc  adc_bridge  in_low={0.5*vddl} in_high={0.5*vddl}
+                             rise_delay=10p fall_delay=10p

* ==============================================================================
* Sequencer
* ==============================================================================
* Icarus hands d_cosim the module's inputs and outputs as two vectors, each in
* declaration order with a bus MSB first: d_in is CLK RST_N MODE[1] MODE[0],
* d_out is EN_TX EN_RX.
* The output delay stands in for the clock-to-output delay of the kit's
* flip-flops (sg13g2_dfrbp_1, about 0.25 ns at typical with a buffer load).
aseq     [clk_d rst_n_d mode1_d mode0_d]  [en_tx_d en_rx_d]  seq_cosim
.model   seq_cosim  d_cosim  simulation="ivlng" sim_args=["$ROOT/build/rtl/leota_seq.vvp"] delay=250p

* ==============================================================================
* Output bridges and buffers
* ==============================================================================
adac     [en_tx_d en_rx_d]  [%vd(en_tx_a VSS) %vd(en_rx_a VSS)]  seq_dac
.model   seq_dac  dac_bridge  out_low=0 out_high={vddl} out_undef={0.5*vddl}
+                             t_rise=100p t_fall=100p

xbuf_tx  EN_TX  en_tx_a  VDDL  VSS  sg13g2_buf_1
xbuf_rx  EN_RX  en_rx_a  VDDL  VSS  sg13g2_buf_1

.ends
