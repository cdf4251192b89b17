# one corner: STA_LIB (its Liberty files), the final odb and its extraction, the project's SDC
foreach var {STA_LIB STA_ODB STA_SPEF STA_SDC} {
  if { ![info exists ::env($var)] || $::env($var) eq "" } {
    puts "sta.tcl: error: $var is not set"
    exit 1
  }
}
foreach lib $::env(STA_LIB) {
  read_liberty $lib
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
# a design with nothing to time would read as met
if { [llength [all_registers]] == 0 || [llength [all_clocks]] != 1 } {
  puts "sta.tcl: error: [llength [all_registers]] registers, [llength [all_clocks]] clocks"
  exit 1
}
# every endpoint timed but the first flop of the CLK status synchroniser, whose input is asynchronous
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
report_checks -path_delay min
