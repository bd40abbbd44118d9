# One Liberty corner on the routed block: worst setup and hold slack, or power.
# Run by flow/flow.py as `openroad -no_init -exit flow/sta.tcl` with
#   ABELIA_LIB   the corner's Liberty
#   ABELIA_ODB   6_final.odb
#   ABELIA_SPEF  6_final.spef, the flow's extraction
#   ABELIA_SDC   flow/abelia_cal.sdc (clocks, ports, the 5% derate)
#   ABELIA_MODE  timing or power
# flow/reports.py reads what it prints.

foreach name {ABELIA_LIB ABELIA_ODB ABELIA_SPEF ABELIA_SDC ABELIA_MODE} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
foreach name {ABELIA_LIB ABELIA_ODB ABELIA_SPEF ABELIA_SDC} {
  if {![file readable $::env($name)]} {
    error "$name: no file $::env($name)"
  }
}

read_liberty $::env(ABELIA_LIB)
read_db $::env(ABELIA_ODB)
read_sdc $::env(ABELIA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ABELIA_SPEF)
report_parasitic_annotation -report_unannotated

if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked paths"
}
puts "check_setup clean"

switch $::env(ABELIA_MODE) {
  timing {
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay max -digits 4
    report_checks -path_delay min -digits 4
  }
  power {
    # A counting window: the static pins hold still, both clocks run at the SDC's rates, the edge
    # counter counts every divided-clock cycle and the window timer every reference cycle (bit i
    # of a binary count makes 2^-i transitions per cycle of its clock)
    set_power_activity -input -activity 0
    set counted {edges 0 timer 0}
    foreach inst [get_cells *] {
      if {[regexp {^(edges|timer)\[([0-9]+)\]} [get_full_name $inst] -> register bit]} {
        set clock [expr {$register eq "edges" ? "div_clk" : "ref_clk"}]
        set output [get_pins -of_objects $inst -filter "direction == output"]
        set_power_activity -pins $output -activity [expr {pow(2.0, -$bit)}] -duty 0.5 \
          -clock [get_clocks $clock]
        dict incr counted $register
      }
    }
    if {[dict get $counted edges] != 10 || [dict get $counted timer] != 7} {
      error "expected 10 edge-counter and 7 timer flip-flops, found $counted"
    }
    puts "annotated flip-flops: $counted"
    report_power -digits 5
  }
  default {
    error "ABELIA_MODE must be timing or power, not $::env(ABELIA_MODE)"
  }
}
