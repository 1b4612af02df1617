current_design cal_sar

set clock_period 125.0
set io_delay [expr {$clock_period * 0.2}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# cmp comes from the comparator's latch, which is set on the falling edge
set_input_delay -clock clk -clock_fall $io_delay [get_ports cmp]
set_output_delay -clock clk $io_delay [get_ports {code[*] half tone[*] tone_en cmp_en precharge done}]

# rst_n only clears the synchroniser, and its release is resynchronised
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
