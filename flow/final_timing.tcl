# Final timing of the routed sequencer

# load both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FINAL_ODB)

# The flow's extraction has one RC set, so both corners read the same SPEF.
read_spef -corner slow $::env(FINAL_SPEF)
read_spef -corner fast $::env(FINAL_SPEF)

# constrain with the derate, on the built tree
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# name the latch data inputs, which borrow
set async_pins [all_registers -level_sensitive -async_pins]
set latch_pins {}
foreach pin [all_registers -level_sensitive -data_pins] {
  if {[lsearch -exact $async_pins $pin] < 0} {
    lappend latch_pins $pin
    puts "latch_pin [get_full_name $pin]"
  }
}

# report every endpoint at each corner
foreach corner {slow fast} {
  foreach delay {max min} {
    puts "scene $corner $delay"
    report_checks -path_delay $delay -scenes $corner -format end -group_path_count 100000 -digits 4
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 \
      -group_path_count 5 > $::env(REPORT_DIR)/${delay}_paths_$corner.rpt
  }
  if {[llength $latch_pins] > 0} {
    puts "borrow $corner"
    report_checks -path_delay max -scenes $corner -to $latch_pins -format full -digits 4
  }
  report_check_types -violators -scenes $corner > $::env(REPORT_DIR)/violators_$corner.rpt
}
puts "scene end"

# list what is left out
check_setup -verbose > $::env(REPORT_DIR)/check_setup.rpt
report_power -scene slow
