# flash_encoder timing
set period 100.0

create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# input drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {therm[*] rst_n}]

# The comparators change therm only after clk falls, and the specification gives them
# 8 ns to settle, so therm is timed from the falling edge with 2 ns of wiring on top.
# That leaves 40 ns before the register samples it on the next rise.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports {therm[*]}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {therm[*]}]

# rst_n is timed as if launched on the rising clk, for recovery and removal
set_input_delay -clock clk -max 10.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# Half a period is left for the next stage to capture code, and its hold
# requirement is taken as zero. The load is the wiring to it.
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*]}]
set_load 0.05 [get_ports {code[*]}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
