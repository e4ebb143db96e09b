# Each topology's worst register-to-register path at one corner, from the routed netlist.
# tarc block sets TARC_LIBS, TARC_NETLIST, TARC_SDC, TARC_SPEF (may be empty) and TARC_CORNER.

foreach lib $::env(TARC_LIBS) {
  read_liberty $lib
}
read_verilog $::env(TARC_NETLIST)
link_design tarc_add8
read_sdc $::env(TARC_SDC)
if {$::env(TARC_SPEF) ne ""} {
  read_spef $::env(TARC_SPEF)
}
set_propagated_clock [all_clocks]

foreach topology {kit mirror ripple manchester dynamic} {
  set ends [get_pins "results*reg_s_${topology}/D reg_co_${topology}/D"]
  if {[llength $ends] != 9} {
    error "expected 9 result registers for $topology, found [llength $ends]"
  }
  puts "TARC_PATH_BEGIN $topology $::env(TARC_CORNER)"
  report_checks -to $ends -path_delay max -group_path_count 1 -format full -digits 4
  puts "TARC_PATH_END $topology $::env(TARC_CORNER)"
}
