# pll_ctrl constraints

# create the clocks
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name fb -period 5.0 [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# fb runs apart from clk during the search, and the synchronizers are the only crossings
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks fb]

# drivers in the analog top
set_driving_cell -lib_cell sg13g2_dfrbp_2 -pin Q [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports fb]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {phase[*]}]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [get_ports {tune_low tune_high}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_write}]

# loads of the analog top and the register host, in pF
set_load 0.045 [get_ports {band[0]}]
set_load 0.080 [get_ports {band[1]}]
set_load 0.145 [get_ports {band[2]}]
set_load 0.280 [get_ports {band[3]}]
set_load 0.025 [get_ports hold]
set_load 0.050 [get_ports en]
set_load 0.010 [get_ports {lock cal_fail reg_rdata[*]}]

# tune monitor registers on clk_logic
set_input_delay -clock clk -max 1.0 [get_ports {tune_low tune_high}]
set_input_delay -clock clk -min 0.1 [get_ports {tune_low tune_high}]

# Give the asynchronous inputs half a period, so that only the wire to the first synchronizer stage counts.
set_input_delay -clock clk -max 5.0 [get_ports {phase[*] rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {phase[*] rst_n}]

# register host on clk
set_input_delay -clock clk -max 4.0 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock clk -min 0.1 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_output_delay -clock clk -max 4.0 [get_ports {lock cal_fail reg_rdata[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {lock cal_fail reg_rdata[*]}]

# static controls of the bank, preset and bias
set_output_delay -clock clk -max 2.0 [get_ports {band[*] hold en}]
set_output_delay -clock clk -min 0.0 [get_ports {band[*] hold en}]

# derate early and late paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05
