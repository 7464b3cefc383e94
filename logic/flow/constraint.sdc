# dac_logic: 100 MHz sample clock. The register takes D on the rising CLK edge; the
# thermometer lines go through the level shifters to the switch drivers, which take them on
# the falling edge after it.
current_design dac_logic

set period 10.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# 5% derate on every delay, late paths slower and early ones faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# D comes from the SoC with 2 ns of its own clock-to-output and wiring, held 0.5 ns
set_input_delay -max 2.0 -clock clk [get_ports D*]
set_input_delay -min 0.5 -clock clk [get_ports D*]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {D* EN}]

# EN is asynchronous: it resets the synchroniser and is released through it
set_false_path -from [get_ports EN]

# The thermometer lines must reach the drivers 3 ns before the falling CLK edge (level
# shifter 2.5 ns at the slow corner, driver setup 0.5 ns, no credit for the clock path),
# and may not change before it (the drivers hold for the clock path delay, so 0 is safe).
set_output_delay -max 3.0 -clock clk -clock_fall [get_ports {THM* THL*}]
set_output_delay -min 0.0 -clock clk -clock_fall [get_ports {THM* THL*}]
# input buffer 3.7 fF (its input charge over a 1.2 V edge, simulated at tt) and 5 fF of wire
set_load 0.0087 [get_ports {THM* THL*}]
