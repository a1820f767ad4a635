# the library has no buffer yet, and repair_design stops on RSZ-0022 without one
proc repair_design_helper { } {
  puts "repair_design left out: the library has no buffer"
}
