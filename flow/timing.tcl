# DESIGN
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

set corner $::env(TIMING_CORNER)
set period $::clk_period

# REPORTS
set report [file join $::env(TIMING_REPORTS) timing_$corner.rpt]
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report
report_parasitic_annotation -report_unannotated >> $report

# COMPARATOR CLOCK GATE
# OpenSTA infers no gating check on this gate, so the gate is found behind
# the comp_clk port buffers and its enable is timed here.
# evaluate must settle before clk rises at the gate and change only after clk
# has fallen there.
proc driver_pin {net} {
    foreach pin [get_pins -quiet -of_objects $net] {
        if {[get_property $pin direction] eq "output"} { return $pin }
    }
    error "no cell drives [get_full_name $net]"
}

set port_net [[[ord::get_db_block] findBTerm comp_clk] getNet]
set gate_pin [driver_pin [get_nets [$port_net getName]]]
while {[string match sg13g2_buf_* [get_property [get_cells -of_objects $gate_pin] ref_name]]} {
    set buffer [get_cells -of_objects $gate_pin]
    set gate_pin [driver_pin [get_nets -of_objects [get_pins [get_full_name $buffer]/A]]]
}
set gate [get_cells -of_objects $gate_pin]
if {![string match sg13g2_and2_* [get_property $gate ref_name]]} {
    puts stderr "comp_clk is driven by [get_property $gate ref_name], not an AND gate"
    exit 1
}
set clock_pin ""
set enable_pin ""
foreach name {A B} {
    set pin [get_pins [get_full_name $gate]/$name]
    if {[llength [get_property $pin clocks]]} { set clock_pin $pin } else { set enable_pin $pin }
}
if {$clock_pin eq "" || $enable_pin eq ""} {
    puts stderr "the comp_clk gate [get_full_name $gate] has no clock and enable pair"
    exit 1
}

# Reading an arrival before the timing is updated crashes OpenROAD
report_worst_slack -max > /dev/null
set enable_late [expr {max([get_property $enable_pin arrival_max_rise], [get_property $enable_pin arrival_max_fall])}]
set enable_early [expr {min([get_property $enable_pin arrival_min_rise], [get_property $enable_pin arrival_min_fall])}]
set gate_setup [expr {$period + [get_property $clock_pin arrival_min_rise] - $::clk_jitter - $enable_late}]
set gate_hold [expr {$enable_early - [get_property $clock_pin arrival_max_fall]}]
if {!([string is double -strict $gate_setup] && [string is double -strict $gate_hold]
      && abs($gate_setup) < 2 * $period && abs($gate_hold) < 2 * $period)} {
    puts stderr "the comp_clk gate check found no arrivals at [get_full_name $gate]"
    exit 1
}
set gate_report [open $report a]
puts $gate_report "comp_clk gate [get_full_name $gate]: enable [get_full_name $enable_pin]"
puts $gate_report [format "  setup slack %.3f ns, hold slack %.3f ns" $gate_setup $gate_hold]
close $gate_report

# FIGURES
# An unconstrained design reports an infinite slack, which must not pass
foreach {check bound gate_slack} [list setup max $gate_setup hold min $gate_hold] {
    set slack [worst_slack -$bound]
    if {![string is double -strict $slack] || abs($slack) > 1e20} {
        puts stderr "no constrained $check path at the $corner corner"
        exit 1
    }
    puts [format "%s_slack_%s_ns = %.4f" $check $corner [expr {min($slack, $gate_slack)}]]
}
