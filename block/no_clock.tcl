# the chain has no clock net, and clock_tree_synthesis stops on RSZ-0110 without a buffer
rename clock_tree_synthesis ""
proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis left out: the block has no clock net"
}
