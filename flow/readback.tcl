read_liberty $::env(READBACK_LIB)
read_db $::env(READBACK_ODB)
read_spef $::env(READBACK_SPEF)

if {$::env(READBACK_MODE) == "power"} {
  set ck_div8_period 3.2
}
source $::env(READBACK_SDC)
set_propagated_clock [all_clocks]

if {$::env(READBACK_MODE) == "power"} {
  report_power
} else {
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4

  # every crossing path with its bound
  foreach {name from to} [list \
      window $window_from $window_to \
      count $count_from $count_to \
      reset [get_ports rst_n] $reset_to] {
    puts "crossing $name"
    report_checks -path_delay max -from $from -to $to \
      -group_path_count 1000 -endpoint_path_count 1 -digits 4
  }
}
puts "readback done"
