current_design ardtherm_ctrl

# 4 MHz, 50 % duty
create_clock -name clk -period 250 -waveform {0 125} [get_ports clk]

# phi1e follows the rising edge of clk through the macro's clkgen by 8 to 10 ns at the typical corner,
# and by more than 10 ns at 1.08 V (slow corner, and 110 C). The timer is not given that delay, so the
# crossing from clk carries its own bound below.
create_clock -name phi1e -period 250 -waveform {0 125} [get_ports phi1e]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [delete_from_list [all_inputs] [get_ports {clk phi1e}]]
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

# swap and the selects steer the front end, whose settling counts from the phi1e edge, so they must
# arrive within 5 ns of it
set_output_delay -max 0 -clock phi1e [get_ports {swap sela[*] selb[*]}]
set_output_delay -min 0 -clock phi1e [get_ports {swap sela[*] selb[*]}]
set_max_delay -from [get_clocks phi1e] -to [get_ports {swap sela[*] selb[*]}] 5

# The rotation register reads from the clk domain only bs_sampled and cycle_ran, launched on the falling
# edge of clk, and the release of rst_n, which finds the register loading its reset value (rst_n also
# gates the rotation outputs). The falling edge is about half a period from either phi1e edge, so the
# crossing needs no hold check and its delay is bounded to 100 ns, well inside that half period.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks phi1e] 100
set_false_path -hold -from [get_clocks clk] -to [get_clocks phi1e]
