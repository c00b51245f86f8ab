# tacet_ctrl at CLK = 32 MHz

create_clock -name clk -period 31.25 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {cmp rst_n}]
set_load 0.01 [all_outputs]

# CMP comes from the comparator's SR latch through a kit buffer. The comparator fires in
# the low half and its decision reaches the latch about 2.5 ns after CLK falls at tt, so
# it is launched from the falling edge with three times that and read at the next rising edge.
set_input_delay -clock clk -clock_fall -max 8.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# PERIOD is a static setting from the user's register, with a kit buf_1 standing for its driver,
# and is taken once a conversion at the end of cycle 0. A register on CLK would launch it at the rising
# edge, so its clock-to-output and wire get half the cycle. Hold is cut as for RST_N, because a
# change caught an edge early is read one conversion sooner at most, and a mix of old and new
# bits still runs at 64 or more after the clamp inside.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {period[*]}]
set_input_delay -clock clk 15.6 [get_ports {period[*]}]
set_false_path -hold -from [get_ports {period[*]}]

# RST_N is asynchronous and released through the two-flop synchroniser inside, so its
# removal check is cut and only the recovery check is kept.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Every output drives a kit buffer in the analog blocks or goes to a pin: 2 ns for the
# buffer and its wire.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
