read_liberty $::env(TIMING_LIB)
read_verilog $::env(TIMING_NETLIST)
link_design decoder
read_sdc flow/constraint.sdc
read_spef $::env(TIMING_SPEF)

# EVERY PORT TIMED
# A port without a path would leave its slack out of the worst one.
foreach port [concat [all_inputs] [all_outputs]] {
  set name [get_full_name $port]
  if {[lsearch [all_inputs] $port] >= 0} {
    set paths [find_timing_paths -from $port -path_delay min_max]
  } else {
    set paths [find_timing_paths -to $port -path_delay min_max]
  }
  if {[llength $paths] == 0} {
    puts stderr "untimed port: $name"
    exit 1
  }
}

# WORST SLACK
puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
