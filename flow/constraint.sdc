# CLOCK
create_clock -name clk -period 2.5 [get_ports clk]

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {data_a data_b mode[*] rst_n}]

# Each lane drives the serialiser's input inverter (about 5 fF of gate) over
# about 100 um of wire (about 15 fF).
set_load 0.020 [get_ports {lane_a lane_b}]

# MISSION LANES
# data_a and data_b come from the chip's rising-edge flip-flops on this clock.
# 1.0 ns covers their clock-to-Q at the slow corner (about 0.85 ns with the
# derate), a short wire and skew against our clk. 0.2 ns is the least at the
# fast corner.
set_input_delay -clock clk -max 1.0 [get_ports {data_a data_b}]
set_input_delay -clock clk -min 0.2 [get_ports {data_a data_b}]

# SERIALISER LANES
# Lanes must settle within 1.0 ns of the falling clk edge at the port, clock
# latency included, so the setup check against the next falling edge needs
# 2.5 - 1.0 ns of output delay. The hold check runs against the launching
# falling edge, so a lane may not move before it.
set_output_delay -clock clk -clock_fall -max 1.5 [get_ports {lane_a lane_b}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {lane_a lane_b}]

# TESTER INPUTS
set_input_delay -clock clk 0.0 [get_ports {mode[*] rst_n}]

# mode changes with no timing against clk and only feeds the first flip-flop
# of the two-stage synchroniser, so it is not timed.
set_false_path -from [get_ports {mode[*]}]

# rst_n is released with no timing against clk. At its release every register
# except the synchroniser's first stage already has its reset value at its D
# input (mode_q holds ZERO, so the PRBS state reloads its seed and the lane pair
# loads zero; the lanes themselves have no reset), so recovery and removal have
# nothing to protect.
set_false_path -from [get_ports rst_n]
