current_design sar_sequencer

# 1 MHz from the CLK pin
create_clock -name clk -period 1000 [get_ports clk]
# period jitter of the board's oscillator, and a margin for hold
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# drivers and loads, as in the top netlist
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk en ovr ovr_code[*]}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports por]
# cmp_out comes from level_down, whose thick-oxide inverter at 1.2 V gives slow edges
set_input_transition -max 1.5 [get_ports cmp_out]
set_input_transition -min 0.5 [get_ports cmp_out]
# each output drives a kit buffer ahead of a level_up shifter
set_load 0.01 [all_outputs]

# 5% on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# port budgets against the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# cmp_clk leaves on the falling edge and strobes the comparator, whose decision returns through level_up, the latch
# and level_down by the next rising edge; that loop takes at least a nanosecond and is given half of the 500 ns
set_input_delay {*}$outside -clock_fall -max 250 [get_ports cmp_out]
set_input_delay {*}$outside -clock_fall -min 1 [get_ports cmp_out]

# por, en, ovr and ovr_code change with no relation to clk
set_input_delay {*}$outside 0 [get_ports {por en ovr ovr_code[*]}]
# each bit of ovr and ovr_code enters a two-stage synchroniser, so hold does not apply; the bound keeps the
# wire to the first stage short
set_max_delay 10 -ignore_clock_latency -from [get_ports {ovr ovr_code[*]}]
set_false_path -hold -from [get_ports {ovr ovr_code[*]}]
# en enters a synchroniser the same way, and also gates done and cmp_en with no clock, a path that the input and
# output delays bound; the bound to the first stage names the registers so that it leaves that path out
set_max_delay 10 -ignore_clock_latency -from [get_ports en] -to [all_registers -data_pins]
set_false_path -hold -from [get_ports en]
# por clears every register of reset_sync and sets en_sync at once, and its release reaches the rest through those
# synchronisers, so removal at either does not apply
set_max_delay 10 -ignore_clock_latency -from [get_ports por]
set_false_path -hold -from [get_ports por]

# the outputs pass level_up (at most 50 ns) to the analog side, which takes them with no clock
set_output_delay {*}$outside -max 100 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
