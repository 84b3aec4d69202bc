# uxel_demo timing at one corner (OpenSTA). uxel/block.py writes $BLOCK_STA_CONFIG (libs, netlist, SPEF).
# Lines starting with "UXEL " are read back by uxel/block.py, each key once.
# Cells without Uxel Liberty are read as empty Verilog modules (black boxes: paths through them are not timed).
source $::env(BLOCK_STA_CONFIG)
read_liberty $kit_lib
if {$uxel_lib ne ""} { read_liberty $uxel_lib }
if {[file size $stubs] > 0} { read_verilog $stubs }
read_verilog $verilog
link_design $design
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef $spef
puts "UXEL spef $spef"
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3 > $rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3 >> $rpt

# ---- limits (the SDC's set_max_fanout/_transition/_capacitance and the Liberty's own): the worst pin of each
# kind (every kind has a section: the SDC sets a limit on every pin), then every pin past its limit
report_check_types -max_slew -max_capacitance -max_fanout -digits 4 > $limits_rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4 > $violators_rpt
puts "UXEL violations max_slew [sta::max_slew_violation_count]"
puts "UXEL violations max_capacitance [sta::max_capacitance_violation_count]"
puts "UXEL violations max_fanout [sta::max_fanout_violation_count]"

# ---- SPEF annotation: every driver that OpenSTA finds without parasitics, with the number of loads on its net
# (0: an output left open, or a supply port whose net has no signal pins)
proc uxel_loads {name} {
  set pin [get_pins -quiet $name]
  if {$pin ne ""} {
    if {[catch {get_nets -quiet -of_objects $pin} net] || $net eq "" || $net eq "NULL"} { return 0 }
  } elseif {[get_ports -quiet $name] ne ""} {
    set net [get_nets -quiet $name]
    if {$net eq ""} { return 0 }
  } else {
    return unknown
  }
  set n 0
  foreach p [get_pins -quiet -of_objects $net] { if {[sta::Pin_is_load $p]} { incr n } }
  foreach p [get_ports -quiet -of_objects $net] { if {[get_property $p direction] eq "output"} { incr n } }
  return $n
}
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set ann [sta::redirect_string_end]
set mode ""
foreach line [split $ann "\n"] {
  if {[regexp {^Found (\d+) unannotated drivers} $line -> n]} {
    puts "UXEL unannotated $n"
    set mode unannotated
  } elseif {[regexp {^Found (\d+) partially unannotated drivers} $line -> n]} {
    puts "UXEL partially_unannotated $n"
    set mode partially
  } elseif {[string trim $line] ne ""} {
    set name [string trim $line]
    puts "UXEL unannotated_driver $mode $name [uxel_loads $name]"
  }
}
puts "UXEL wns_setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "UXEL wns_hold [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "UXEL tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
# the worst path through the CML nets (launch flop -> CMOS->CML -> CML chain -> CML->CMOS -> capture flop);
# how many of the CML nets the netlist has, and "none" when no timed path runs through them
set cml [get_nets -quiet $cml_nets]
puts "UXEL cml_nets [llength $cml]"
set pe {}
if {[llength $cml] > 0} { set pe [find_timing_paths -through $cml -path_delay max] }
if {[llength $pe] > 0} {
  puts "UXEL cml_slack [sta::format_time [[lindex $pe 0] slack] 4]"
  report_checks -through $cml -path_delay max -fields {slew cap input_pins} -digits 3 > $cml_rpt
} else {
  puts "UXEL cml_slack none"
}
