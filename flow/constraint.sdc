# CLOCKS
# clk_word comes from the lane's word divider (125 MHz). clk_host is the host's own clock (100 MHz in
# the benches); the two have no phase relation.
create_clock -name clk_word -period 8.0  [get_ports clk_word]
create_clock -name clk_host -period 10.0 [get_ports clk_host]

# The clocks are asynchronous. -allow_paths keeps the crossings timed, so that the data-path-only
# bound below applies to them; without it the group would cut every crossing path, bound included.
set_clock_groups -name word_host -asynchronous -allow_paths \
    -group [get_clocks clk_word] -group [get_clocks clk_host]

# CROSSINGS
# Every path between the domains is a handshake bus or a synchroniser's first stage (rtl/lira_cdc.sv).
# Each gets one clk_word period of data path, with the clock trees left out, and no hold check: the
# handshake holds a bus for at least two cycles of the receiving clock before it is read.
set word_period 8.0
set_max_delay $word_period -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks clk_host]
set_max_delay $word_period -ignore_clock_latency -from [get_clocks clk_host] -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks clk_host]
set_false_path -hold -from [get_clocks clk_host] -to [get_clocks clk_word]

# RESET
# rst_n reaches only the two reset synchronisers' asynchronous clears; their release is synchronous.
set_input_delay 0.0 -clock clk_host [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# WORD FROM THE LANE
# The deserialiser's word register loads on a launch edge two symbols before clk_word rises: about
# 4.15 ns before it (4 ns of symbols and the comparator's latency). The word then holds until the next
# load, 8 - 4.15 = 3.85 ns after the rising edge, which bounds both the arrival and the hold.
set word_lead 4.15
set_input_delay -max [expr {$word_period - $word_lead}] -clock clk_word [get_ports {word[*]}]
set_input_delay -min [expr {$word_period - $word_lead}] -clock clk_word [get_ports {word[*]}]

# ANALOG CONTROLS
# The sequencer drops two words after any change of code, trim, swap or sel (rtl/lira_cal_seq.sv).
# The first word it keeps holds symbols launched from 9.85 ns after the clk_word edge of the change,
# each sampled 0.5 ns or more after its launch. A trim took up to 4.5 ns to reach its latch, so the
# logic delivers the controls within 5.85 ns of the edge, and 2.15 ns of the period is the slice's.
# The controls are static between changes and carry no hold requirement at the slice.
set control_time 5.85
set word_controls [get_ports {code1[*] code2[*] code3[*] trim1[*] trim2[*] trim3[*] swap[*] sel[*]}]
set_output_delay -max [expr {$word_period - $control_time}] -clock clk_word $word_controls
set_output_delay -min 0.0 -clock clk_word $word_controls

# boost is written on clk_host while the sequencer is idle; it must settle within half a host period.
set host_period 10.0
set_output_delay -max [expr {$host_period / 2}] -clock clk_host [get_ports {boost[*]}]
set_output_delay -min 0.0 -clock clk_host [get_ports {boost[*]}]

# HOST PORT
# The host launches its write port from a register and samples host_rdata on its own clock, each
# with 20 % of the period outside this block.
set host_io [expr {0.2 * $host_period}]
set_input_delay -max $host_io -clock clk_host [get_ports {host_write host_addr[*] host_wdata[*]}]
set_input_delay -min 0.0 -clock clk_host [get_ports {host_write host_addr[*] host_wdata[*]}]
set_output_delay -max $host_io -clock clk_host [get_ports {host_rdata[*]}]
set_output_delay -min 0.0 -clock clk_host [get_ports {host_rdata[*]}]

# LOADS AND DRIVES
# Inputs are driven by a small buffer, and every output drives 10 fF of wire to the slice or the host.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [delete_from_list [all_inputs] [get_ports {clk_word clk_host}]]
set_load 0.010 [all_outputs]

# ON-CHIP VARIATION
# 5 % on every delay: late paths 5 % slower, early paths 5 % faster, data and clock alike.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
