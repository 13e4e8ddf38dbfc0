# Maps sar_control to sg13g2 cells and writes it as a SPICE subcircuit on the
# kit's cell netlists, for the power bench.
yosys -import

set liberty $::env(STDLIB)
set output $::env(OUTPUT)

read_liberty -lib $liberty
read_verilog -sv rtl/sar_control.sv
synth -top sar_control -flatten
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
check -assert

# CELL PORT ORDER
# write_spice lists pins in the order of the cell modules it knows, and the
# Liberty's order is not the SPICE order. Stubs taken from the kit's SPICE
# headers replace them, without VDD and VSS, which are added below.
set stubs "$output.cells.v"
set stream [open $stubs w]
foreach netlist [glob $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/*.spice] {
    set handle [open $netlist r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^\.subckt (sg13g2_\S+) (.*)$} $line -> cell pins]} {
            set logic [lsearch -all -inline -not -regexp $pins {^(VDD|VSS)$}]
            if {$logic eq ""} continue
            puts $stream "(* blackbox *) module $cell ([join $logic {, }]); inout [join $logic {, }]; endmodule"
        }
    }
    close $handle
}
close $stream
read_verilog -lib -overwrite $stubs

write_spice -neg VSS -pos VDD -big_endian $output.raw_spice

# SUBCIRCUIT
# write_spice leaves the top module flat, with bus bits named dac.9 and so on.
set ports {clk rst_n comp_p comp_n sample comp_clk}
foreach bus {dac code} { for {set bit 9} {$bit >= 0} {incr bit -1} { lappend ports $bus.$bit } }
lappend ports valid phase.1 phase.0

set in [open $output.raw_spice r]
set text [read $in]
close $in
foreach port $ports {
    if {![regexp "\[ \]$port\[ \]" $text]} { error "port $port is missing from the mapped netlist" }
}

set out [open $output w]
puts $out "* sar_control mapped to sg13g2 cells by scripts/map_logic.tcl (generated, not committed)"
puts $out ".subckt sar_control $ports VDD VSS"
foreach line [split $text "\n"] {
    if {[regexp {^(X\S+ .*) (sg13g2_\S+)$} $line -> head cell]} {
        puts $out "$head VDD VSS $cell"
    }
}
puts $out ".ends sar_control"
close $out
file delete $output.raw_spice $stubs
