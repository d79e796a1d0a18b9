# TIMING AT ONE CORNER
# One library alone is loaded, so every slack below belongs to its corner.
# Parasitics are the flow's own extraction from the routed layout.
set results $::env(CTRL_RESULTS)
set library $::env(CTRL_LIB)
regexp {_(\d)v(\d\d)\.lib$} $library -> volts hundredths
set supply "$volts.$hundredths"

read_db [file join $results 6_final.odb]
read_liberty $library
read_spef [file join $results 6_final.spef]
set ::clock_tree_built 1
source $::env(CTRL_SDC)

puts "library [file rootname [file tail $library]]"
puts "supply_v $supply"

puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== checks"
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "== area"
report_design_area
puts "== cells"
report_cell_usage

# POWER AT 4 MHZ
# Chopping: the clock runs at 250 ns and bit k of the divider makes one
# transition every 2^k periods, chop one every 16. The other registers and
# every input are held, and OpenSTA carries the activity through the gates.
create_clock -name clk -period 250 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_power_activity -input -activity 0
for {set bit 0} {$bit < 5} {incr bit} {
    set net [format {divider\[%d\]} $bit]
    set pins [get_pins -of_objects [get_nets $net] -filter "direction == output"]
    if {[llength $pins] != 1} {
        error "corner: no single driver of $net"
    }
    set_power_activity -pins $pins -activity [expr {1.0 / (1 << $bit)}] -duty 0.5
}
set pins [get_pins -of_objects [get_nets chop] -filter "direction == output"]
if {[llength $pins] != 1} {
    error "corner: no single driver of chop"
}
set_power_activity -pins $pins -activity [expr {1.0 / 16}] -duty 0.5
puts "== power"
report_power -digits 6
