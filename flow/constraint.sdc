current_design sar_control

# CLOCK
set clk_period 1562.5
set clk_jitter 1.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup $clk_jitter [get_clocks clk]
set_input_transition 1.0 [get_ports {clk rst_n}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR INPUTS
# The comparator evaluates while comp_clk is high and decides within 250 ns of
# its rising edge at worst. Two kit buffers (comp_clk out, comp_p and comp_n
# back) add at most 1 ns. The delay counts from comp_clk at the port, so it
# carries the clock tree and the gate. The falling clk edge takes the result.
set comparator_ns 251
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {comp_p comp_n}]
set_input_delay -clock clk -reference_pin [get_ports comp_clk] -max $comparator_ns [get_ports {comp_p comp_n}]
set_input_delay -clock clk -reference_pin [get_ports comp_clk] -min 0 [get_ports {comp_p comp_n}]

# RESET
# rst_n is asynchronous to clk. It is released through two synchronizing
# registers, so it keeps a bound on its delay and no hold or removal check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 10
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# sample, comp_clk and dac drive sg13g2_buf_1 in the converter (2.5 fF) over
# an estimated 7.5 fF of wire. A quarter period is left outside the block,
# which gives the CDAC the second half of the low phase to settle before the
# next evaluation. code, valid and phase are read on the next rising edge.
# comp_clk has no output delay. Its edges are timed through comp_p and
# comp_n, which count from it, and its enable by the gate check in
# flow/timing.tcl.
set output_ns [expr {$clk_period / 4}]
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max $output_ns [get_ports {sample dac[*] code[*] valid phase[*]}]
set_output_delay -clock clk -min 0 [get_ports {sample dac[*] code[*] valid phase[*]}]
