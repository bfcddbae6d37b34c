# dumrx logic constraints, times in ps and loads in fF

# demux clock
create_clock -name clk_div -period 640 [get_ports clk_div]

# Put the word clock on the divider's register, whose output is the inverse of word_clk and clocks
# the falling-edge registers directly. Behind the inverter, word_clk keeps the RTL's phase.
set divider_output [get_pins -of_objects [get_cells {deser.word_clk$*} -filter "ref_name =~ DFF*"] \
    -filter "direction == output"]
create_generated_clock -name word_clk -source [get_ports clk_div] -divide_by 4 -invert $divider_output

set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set port_buffer [get_name [lindex [get_lib_cells {*/BUFx2_ASAP7_75t_*}] 0]]
set_driving_cell -lib_cell $port_buffer -pin Y [all_inputs]
set_load 2 [all_outputs]

# The demux's outputs change 297 to 308 ps after clkq rises (demux bench at the three corners),
# widened by 40 to 50 ps each way for the route.
set demux_bits [get_ports {q[*] qe[*]}]
set_input_delay -clock clk_div -max 360 $demux_bits
set_input_delay -clock clk_div -min 260 $demux_bits

# Time the host port and the outputs to the analog blocks from word_clk as it leaves the logic,
# a fifth of its period each way.
set word_clock_port [get_ports word_clk]
set host_inputs [get_ports {host_addr[*] host_wdata[*] host_write}]
set analog_outputs [get_ports {data_trim[*] error_code[*] pi_* code_i[*] code_mean[*] state[*] cal_idle}]
set word_outputs [concat $analog_outputs [get_ports {rx_data[*] host_rdata[*]}]]
set_input_delay -clock word_clk -reference_pin $word_clock_port -max 512 $host_inputs
set_input_delay -clock word_clk -reference_pin $word_clock_port -min 0 $host_inputs
set_output_delay -clock word_clk -reference_pin $word_clock_port -max 512 $word_outputs
set_output_delay -clock word_clk -reference_pin $word_clock_port -min 0 $word_outputs

# The trim DACs, interpolators and status lines take their controls without a clock, so those
# outputs carry no hold check.
set_false_path -hold -to $analog_outputs

# Bound the asynchronous reset to one demux clock period and leave out its hold check. Its
# release is synchronised to each clock in reset_sync.
set_max_delay 640 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The word domain's reset synchroniser takes the demux domain's reset asynchronously, bounded alike.
set reset_crossing [list -from [get_cells {sync_div.rst_sync_n$*} -filter "ref_name =~ DFF*"] \
    -to [get_cells {sync_word.*} -filter "ref_name =~ DFF*"]]
set_max_delay 640 -ignore_clock_latency {*}$reset_crossing
set_false_path -hold {*}$reset_crossing

# The word domain reads the handed-over word three clk_div periods after it was loaded, and the
# next word is loaded one clk_div period after that read.
set handover [get_cells {deser.word_data[*]$* deser.word_error[*]$*} -filter "ref_name =~ DFF*"]
set_multicycle_path 3 -setup -start -from $handover -to [get_clocks word_clk]
set_multicycle_path 3 -hold -start -from $handover -to [get_clocks word_clk]
