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
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3 > $rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3 >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $rpt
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
