# uxel_demo place and route (OpenROAD). Run by uxel/block.py, which writes $BLOCK_CONFIG (paths, boxes, nets).
# Lines starting with "UXEL " are read back by uxel/block.py: each key once, each check under its own label.
# The thread count and the routers' seeds ($threads, $seed) are uxel/block.py's constants THREADS and SEED, never
# the machine's core count: two runs on any machine give the same block.
source $::env(BLOCK_CONFIG)
set_thread_count $threads

read_lef $tech_lef
foreach l $lefs { read_lef $l }
# every timed corner's kit and Uxel Liberty: placement repair and CTS see each corner's cells
define_corners {*}$corners
foreach corner $corners files $libs {
  foreach l $files { read_liberty -corner $corner $l }
}
read_verilog $verilog
link_design $design
read_sdc $sdc

# ---- floorplan: kit rows (CoreSite) and Uxel double rows (UxelDoubleSite) from the same y; never -flip_sites
initialize_floorplan -site CoreSite -additional_sites UxelDoubleSite -die_area $die -core_area $core
# the tech LEF's own tracks (Metal2 at x = 0.48k): the Uxel Metal2 pins lie on them wherever placed
make_tracks
set block [ord::get_db_block]
set nrows [dict create]
foreach row [$block getRows] {
  set s [[$row getSite] getName]
  dict incr nrows $s
}
dict for {s n} $nrows { puts "UXEL rows $s $n" }

# ---- pins on Metal2 (top/bottom) and Metal3 (left/right)
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2

# ---- power: supplies by pin name; Metal1 rails on every kit row edge (every double-row edge and centre is one),
# extended to a TopMetal1/TopMetal2 core ring in the core margin. No stripes over the rows: a Metal1-to-TopMetal1
# via stack inside a row would land on the Metal2 inside the Uxel cells (pdngen does not look at cell OBS).
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid grid -layers {TopMetal1 TopMetal2} -widths {2.0 2.0} -spacings {2.0 2.0} -core_offsets {1.0 1.0}
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
add_pdn_connect -grid grid -layers {TopMetal1 TopMetal2}
pdngen

# ---- protect the bias and CML nets: nothing may buffer or resize on them (nets, not instances: instance
# dont_touch would make global_connect skip their supplies)
foreach n $protect { set_dont_touch [get_nets $n] }

source [file join [file dirname [info script]] rc.tcl]

# check_placement under its own label: "UXEL <label> ok", or "UXEL <label> failed: <message>" on one line
proc uxel_check_placement {label} {
  if {[catch {check_placement -verbose} msg]} {
    puts "UXEL $label failed: [string map [list "\n" " "] $msg]"
  } else {
    puts "UXEL $label ok"
  }
}

# ---- placement
set_routing_layers -signal Metal2-Metal5 -clock Metal2-Metal5
global_placement -density 0.6
# ---- the SDC's limits (fanout, transition, capacitance) repaired with kit buffers on placement estimates:
# never with a Uxel cell, never on the protected nets; the STA of each corner judges the routed block
set_dont_use [get_lib_cells uxel_*]
set ninst [llength [$block getInsts]]
estimate_parasitics -placement
repair_design
puts "UXEL repair_inserted [expr {[llength [$block getInsts]] - $ninst}]"
unset_dont_use [get_lib_cells uxel_*]
detailed_placement
uxel_check_placement check_placement_dp

# ---- clock tree (kit buffers; the CML nets are dont_touch)
set_propagated_clock [all_clocks]
clock_tree_synthesis -root_buf sg13g2_buf_4 -buf_list {sg13g2_buf_4} -sink_clustering_enable
global_connect
set_propagated_clock [all_clocks]
detailed_placement
uxel_check_placement check_placement_cts

foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {[string match uxel_* [$m getName]]} { puts "UXEL orient [$inst getName] [$inst getOrient]" }
}

# ---- routing (route_s: wall seconds, for the cost record only; nothing is judged by it). Seeds stated: the
# global router perturbs no capacity (0 %) and the detailed router swaps no nets in its order (-or_k 0)
set t0 [clock milliseconds]
set_global_routing_layer_adjustment Metal2-Metal5 0.05
set_global_routing_random -seed $seed -capacities_perturbation_percentage 0
global_route -allow_congestion -verbose
detailed_route -output_drc $out/drt.rpt -output_maze $out/maze.log -verbose 1 -or_seed $seed -or_k 0
set t1 [clock milliseconds]
puts "UXEL route_s [format %.1f [expr {($t1 - $t0) / 1000.0}]]"
puts "UXEL drt_violations [detailed_route_num_drvs]"

# pins without access points: every signal pin of every instance must have a preferred access point
set noap 0
foreach inst [$block getInsts] {
  foreach it [$inst getITerms] {
    set n [$it getNet]
    if {$n eq "NULL" || [$n getSigType] eq "POWER" || [$n getSigType] eq "GROUND"} continue
    if {[llength [$it getPrefAccessPoints]] == 0} {
      incr noap
      puts "UXEL no_access [$inst getName]/[[$it getMTerm] getName]"
    }
  }
}
puts "UXEL pins_without_access $noap"

# ---- fill: fill cells only (kit sg13g2_fill_* and uxel_fill_*; no decaps)
set std_area 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set std_area [expr {$std_area + [ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
}
set cb [$block getCoreArea]
set core_area [expr {[ord::dbu_to_microns [$cb dx]] * [ord::dbu_to_microns [$cb dy]]}]
puts "UXEL std_area [format %.2f $std_area]"
puts "UXEL core_area [format %.2f $core_area]"
puts "UXEL util [format %.2f [expr {100.0 * $std_area / $core_area}]]"
set before [dict create]
foreach inst [$block getInsts] { dict incr before [$inst getName] }
filler_placement $fills
global_connect
set nfill [dict create]
foreach inst [$block getInsts] {
  if {![dict exists $before [$inst getName]]} { dict incr nfill [[$inst getMaster] getName] }
}
dict for {m n} $nfill { puts "UXEL fill $m $n" }
# the count of new instances, apart from the per-master lines: uxel/block.py checks that they agree
puts "UXEL fill_total [expr {[llength [$block getInsts]] - [dict size $before]}]"
uxel_check_placement check_placement_fill

# ---- outputs
write_def $out/$design.def
write_verilog $out/${design}_final.v
write_cdl -include_fillers -masters $cdl_masters $out/${design}_top.cdl
# one SPEF per timed corner, each extracted with that corner's OpenRCX ruleset (block/constraints.toml [rc])
define_process_corner -ext_model_index 0 X
foreach {corner rules} $rcx {
  extract_parasitics -ext_model_file $rules
  write_spef $out/${design}_$corner.spef
  puts "UXEL spef $corner $rules"
}
write_db $out/$design.odb
