# ------------------------------------------------------------------------------
# constraint.sdc   Sequencer clock, port budgets and derate
# ------------------------------------------------------------------------------
current_design leota_seq

# ==============================================================================
# Clock
# ==============================================================================
set clk_period 12.5
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# ==============================================================================
# Port budgets
# ==============================================================================
# MODE is launched 1 ns after the clock edge by the radio's timing logic, and
# RST_N comes from the same domain. The enables drive the level shifters.
set_input_delay  -max 2.5 -clock clk [get_ports {MODE[0] MODE[1] RST_N}]
set_input_delay  -min 1.0 -clock clk [get_ports {MODE[0] MODE[1] RST_N}]
set_output_delay -max 2.5 -clock clk [get_ports {EN_TX EN_RX}]
set_output_delay -min 0.0 -clock clk [get_ports {EN_TX EN_RX}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {MODE[0] MODE[1] RST_N}]
set_load 0.02 [get_ports {EN_TX EN_RX}]

# ==============================================================================
# Derate
# ==============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05
