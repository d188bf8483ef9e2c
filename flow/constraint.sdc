current_design trim_ctrl

source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name CLK -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT BUDGETS
set outside [at_mean_arrival CLK]
set asynchronous [get_ports {por_n en trim_start tm step slope_in wait_sel[*] code_force[*]}]
set_input_delay {*}$outside -max 2.0 $asynchronous
set_input_delay {*}$outside -min 0.1 $asynchronous
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Every input is asynchronous to CLK, so each keeps a 100 ns bound and no hold or removal check. EN, TM,
# TRIM_START, STEP and slope_in enter two-flop synchronisers, WAIT and CODE_FORCE are held static by the
# tester around the synchronised edges that read them, and por_n is released by the analog power-on reset.
set_max_delay 100 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
