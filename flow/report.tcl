set results $::env(REPORT_RESULTS)
set case $::env(REPORT_CASE)

foreach liberty $::env(REPORT_LIBERTY) {
  read_liberty $liberty
}
read_db $results/6_final.odb

# the stopped case has no clock, so every net is quiet
if {$case ne "stopped"} {
  read_sdc $::env(REPORT_SDC)
}
read_spef $results/6_final.spef

switch $case {
  timing {
    set_propagated_clock [all_clocks]
    report_parasitic_annotation -report_unannotated
    check_setup -verbose
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
    report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
    report_clock_skew -digits 3
  }
  search {
    # every data net switches in one cycle of ten, and the clock in every cycle
    set_propagated_clock [all_clocks]
    set_power_activity -global -activity 0.1
    set_power_activity -input -activity 0.1
    report_power -digits 4

    set block [ord::get_db_block]
    set count 0
    foreach instance [$block getInsts] {
      if {[[$instance getMaster] getType] eq "CORE"} {
        incr count
      }
    }
    set micron [$block getDbUnitsPerMicron]
    set core [$block getCoreArea]
    puts "core cells $count"
    puts [format "core area %.1f um^2" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
  }
  done {
    # after DONE the clock still runs up to the latch and the gate. Cutting the gate's arcs stops it
    # there, and every data net is quiet.
    set_propagated_clock [all_clocks]
    set latch [get_cells -filter "ref_name == sky130_fd_sc_hd__dlxtn_1" *]
    set enable [get_nets -of_objects [get_pins -of_objects $latch -filter "direction == output"]]
    set gate [get_cells -of_objects $enable -filter "ref_name != sky130_fd_sc_hd__dlxtn_1"]
    if {[llength $latch] != 1 || [llength $gate] != 1} {
      error "expected one clock gate latch and one gate, found [llength $latch] and [llength $gate]"
    }
    set_disable_timing $gate
    set_power_activity -global -activity 0
    set_power_activity -input -activity 0
    report_power -digits 4
  }
  stopped {
    set_power_activity -global -density 0
    set_power_activity -input -density 0
    report_power -digits 4
  }
  default {
    error "unknown report case $case"
  }
}
