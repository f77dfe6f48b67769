current_design answer

set clock_period 73.7
create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# the core's registers launch TX_EN, TXD, MOD and RST_N on CLK and read ETU on CLK
set_input_delay -clock clk -max 15.0 [get_ports {TX_EN TXD MOD RST_N}]
set_input_delay -clock clk -min 0.5 [get_ports {TX_EN TXD MOD RST_N}]
set_output_delay -clock clk -max 15.0 [get_ports {MODX ETU}]
set_output_delay -clock clk -min 0.0 [get_ports {MODX ETU}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {TX_EN TXD MOD RST_N}]
set_load 0.01 [get_ports {MODX ETU}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built]} {
  set_propagated_clock [all_clocks]
}
