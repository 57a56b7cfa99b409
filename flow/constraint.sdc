current_design modalyn_logic

# the asap7 liberty is in ps and fF
set clk_period 2000
set clk2g_period 500
set io_delay [expr {0.2 * $clk_period}]

# clocks
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name clk2g -period $clk2g_period [get_ports clk2g]

# 16 ps covers a move of each aligner in one cycle at an ideal half phase step (7.8 ps); on the
# transistors a move can be larger, so a clk2g period can be shorter and the setup slack must
# cover the rest
set_clock_uncertainty -setup 16 [get_clocks clk2g]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# demux nibble, retimed on the rising edge of clk2g and taken on its falling edge
set_input_delay -max 125 -clock clk2g [get_ports {nibble[*]}]
set_input_delay -min 10 -clock clk2g [get_ports {nibble[*]}]

# register bus, comparator and select readback in the clk domain
# term_cmp and the selects are asynchronous and enter two-flop synchronisers, so their delay
# only keeps the wire to the first flop short
set clk_inputs {}
foreach port [all_inputs -no_clocks] {
    set name [get_full_name $port]
    if {$name ne "rst_n" && ![string match nibble* $name]} {
        lappend clk_inputs $port
    }
}
set_input_delay $io_delay -clock clk $clk_inputs

# codes to the slice, register read data and words all leave from clk
set_output_delay $io_delay -clock clk [all_outputs]

set_input_transition 20 [all_inputs]
set_load 4 [all_outputs]

# rst_n reaches only the clear pins of the two reset synchronisers, which retime its release
set_false_path -from [get_ports rst_n]

# signal_detect is asynchronous and only sets the detect catch, which a two-flop synchroniser retimes
set_false_path -from [get_ports signal_detect]

# clk and clk2g are unrelated. The fifo crossing is bounded rather than cut: one clk2g period
# on the data path keeps the skew between gray pointer bits below one write, and lets a word
# settle before its pointer clears the two-flop synchroniser. Any other path between the clocks
# stays timed at their nearest edges (250 ps), so a new crossing is not hidden.
set crossing_bound $clk2g_period
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks clk2g] -to [get_cells {u_fifo.u_write_pointer_sync.meta*}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks clk] -to [get_cells {u_fifo.u_read_pointer_sync.meta*}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_cells {u_fifo.memory*}] -to [get_cells {u_fifo.read_data*}]
