current_design ardtherm_ctrl

# 4 MHz, 50 % duty
create_clock -name clk -period 250 -waveform {0 125} [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

# bs from the macro's latch: it may move up to 20 ns after the rising edge and then holds to the next one
set_input_delay -max 20 -clock clk [get_ports bs]
set_input_delay -min 0 -clock clk [get_ports bs]

# start and len from the chip's logic, which may spend 50 ns of the cycle
set_input_delay -max 50 -clock clk [get_ports {start len[*]}]
set_input_delay -min 0 -clock clk [get_ports {start len[*]}]

# rst_n asserts asynchronously, but the chip releases it from its own clk domain, so the release is timed
# (recovery and removal) with the same budget as start
set_input_delay -max 50 -clock clk [get_ports rst_n]
set_input_delay -min 0 -clock clk [get_ports rst_n]

# rst and chop gate the macro's swlogic from the next rising edge on; 10 ns are kept for its wiring and gates
set_output_delay -max 10 -clock clk [get_ports {rst chop}]
set_output_delay -min 0 -clock clk [get_ports {rst chop}]

# count and done go to the chip's logic, which needs 50 ns of the cycle after them
set_output_delay -max 50 -clock clk [get_ports {count[*] done}]
set_output_delay -min 0 -clock clk [get_ports {count[*] done}]
