# rx_digital on clk250 from the divider, read by the flow and by the flow bench's timing

set built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# clocks
# clk250 is 4 ns at 2 Gb/s and 3.2 ns in the 2.5 Gb/s mode. The flow bench's timing sets
# ::clk250_period to time the routed block at the other modes' periods.
set period [expr {[info exists ::clk250_period] ? double($::clk250_period) : 4.0}]
create_clock -name clk250 -period $period [get_ports clk250]
set_clock_uncertainty -setup 0.1 [get_clocks clk250]
set_clock_uncertainty -hold 0.05 [get_clocks clk250]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
# The demux and divider drive the inputs through about 100 um of route, and each output
# goes to a code register or a user's flop through about as much (5 fF plus 0.2 fF/um).
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk250]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.03 [all_outputs]

# demux outputs
# dout and eout change 73 to 250 ps after clk250 rises at the divider's output (the demux
# testbench at ss and ff, all four divider starts, from the ck250 latch rank that shares
# clk250's driver in the divider), with 100 ps for the route on each side. The logic
# captures them on the falling edge, so each side has half a period.
set demux [get_ports {dout[*] eout[*]}]
set_input_delay -clock clk250 -max 0.35 $demux
set_input_delay -clock clk250 -min 0.05 $demux

# register port
set host [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk250 -max 0.8 $host
set_input_delay -clock clk250 -min 0.2 $host
set_output_delay -clock clk250 -max 0.8 [get_ports {reg_rdata[*] trained failed}]
set_output_delay -clock clk250 -min 0.0 [get_ports {reg_rdata[*] trained failed}]

# reset
# rst_n clears the synchroniser asynchronously, and its release reaches the other
# registers only through the synchroniser, so its own arrival needs a bound and no hold.
set_input_delay -clock clk250 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 2.0
set_false_path -hold -from [get_ports rst_n]

# code outputs against the lda and ldb loads
# lda rises on the last cka edge before the next rising clk250 edge, which we bound at an
# eighth to three eighths of a period ahead of it at the divider's output (0.5 to 1.5 ns at
# 4 ns). ldb rises on the ckb edge after lda, a tenth to an eighth of a period later (the
# demux testbench: 426 to 461 ps at ss and ff at 4 ns). The code register needs 0.2 ns of
# setup and of hold around ld, two inverter delays to its switch clocks at ss and the route.
# At 4 ns code_a must settle 1.7 ns ahead of the next edge and code_b 1.3 ns, and code_b
# must not move until 0.2 ns after the edge that launches it. cal steers the summer
# together with the codes, so it keeps both windows.
set lead_min [expr {$period / 8}]
set lead_max [expr {$period * 3 / 8}]
set ldb_min [expr {$period / 10}]
set ldb_max [expr {$period / 8}]
set ld_setup 0.2
set ld_hold 0.2
set code_a_max [expr {$lead_max + $ld_setup}]
set code_a_min [expr {$lead_min - $ld_hold}]
set code_b_max [expr {$lead_max - $ldb_min + $ld_setup}]
set code_b_min [expr {$lead_min - $ldb_max - $ld_hold}]
set_output_delay -clock clk250 -max $code_a_max [get_ports {code_a[*]}]
set_output_delay -clock clk250 -min $code_a_min [get_ports {code_a[*]}]
set_output_delay -clock clk250 -max $code_b_max [get_ports {code_b[*]}]
set_output_delay -clock clk250 -min $code_b_min [get_ports {code_b[*]}]
set_output_delay -clock clk250 -max $code_a_max [get_ports cal]
set_output_delay -clock clk250 -min $code_b_min [get_ports cal]

# word and word_clk
# A user captures word on the rising edge of word_clk with 1 ns of setup and of hold,
# route included. The tree builder stops on a generated clock at a register's output, so
# word_clk is a forwarded clock only once the tree is built, and both ports are held
# close to clk250 until then.
set word [get_ports {word[*]}]
if {$built} {
    # forwarded clock, word_clk toggling on every rising clk250 edge
    create_generated_clock -name word_clk -source [get_ports clk250] -divide_by 2 [get_ports word_clk]
    set_output_delay -clock word_clk -max 1.0 $word
    set_output_delay -clock word_clk -min -1.0 $word
    # word changes only on the clk250 edges where word_clk falls, so the next change after
    # a rising word_clk edge comes one clk250 period later, not on that same edge.
    set_multicycle_path -hold 1 -from [get_clocks clk250] -to $word
    set_propagated_clock [all_clocks]
} else {
    set_output_delay -clock clk250 -max 1.0 [get_ports {word[*] word_clk}]
    set_output_delay -clock clk250 -min 0.0 [get_ports {word[*] word_clk}]
}
