# the power read-back sets 3.2 ns, the divider's own rate at 2.5 GHz
if {![info exists ck_div8_period]} {
  set ck_div8_period 2.42
}
set ref_clk_period 6.4

create_clock -name ref_clk -period $ref_clk_period [get_ports ref_clk]
create_clock -name ck_div8 -period $ck_div8_period [get_ports ck_div8]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {en rst_n}]
set_load 0.01 [all_outputs]
set_input_delay -clock ref_clk -max 1.0 [get_ports {en rst_n}]
set_input_delay -clock ref_clk -min 0.2 [get_ports {en rst_n}]
set_output_delay -clock ref_clk -max 1.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# The clocks are unrelated but stay out of clock groups, because OpenSTA
# drops every path delay between groups. Each crossing is bounded by one
# destination period instead and has no hold check.

# window gate and clear into the ck_div8 synchronisers
set window_from [get_pins {gate$*/CLK clear$*/CLK}]
set window_to [get_pins {counter.sync_gate.meta$*/D counter.sync_clear.meta$*/D}]
set_max_delay $ck_div8_period -ignore_clock_latency -from $window_from -to $window_to
set_false_path -hold -from $window_from -to $window_to

# count bus, read two reference cycles after it froze
set count_from [get_pins {counter.count*/CLK}]
set count_to [get_pins {count_read*/D}]
set_max_delay $ref_clk_period -ignore_clock_latency -from $count_from -to $count_to
set_false_path -hold -from $count_from -to $count_to

# asynchronous reset into the ck_div8 reset synchroniser
set reset_to [get_pins {sync_rst_div.meta$*/RESET_B sync_rst_div.q$*/RESET_B}]
set_max_delay $ck_div8_period -ignore_clock_latency -from [get_ports rst_n] -to $reset_to
set_false_path -hold -from [get_ports rst_n] -to $reset_to

set_timing_derate -early 0.95
set_timing_derate -late 1.05
