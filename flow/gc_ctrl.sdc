# gc_ctrl constraints

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# 5% derate on cells and nets, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# The bench moves SEL, GAIN0, GAIN1 and PD on falling CLK edges, through its
# own source resistance and edges, so they are timed from the falling edge.
set inputs [get_ports {pd sel gain0 gain1}]
set_input_delay -clock clk -clock_fall -max 5 $inputs
set_input_delay -clock clk -clock_fall -min 0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]

# The outputs feed the switch drivers and must settle within 20 ns of the edge.
set outputs [get_ports {s3 sh ga gb hold ready}]
set_output_delay -clock clk -max 80 $outputs
set_output_delay -clock clk -min 0 $outputs
set_load 0.02 $outputs
