# Hand-written step hook (PRE_CTS_TCL). The library has no clock buffer yet (clkbuf_8 is not
# drawn), and clock_tree_synthesis stops with RSZ-0110 "No clock buffer candidates". Until
# clkbuf_8 lands, the command only says that it was skipped; drop this hook from config.mk when it
# does. A design that needs a clock tree cannot be built on the platform before then.
proc clock_tree_synthesis { args } {
  puts "zedrail12t: clock_tree_synthesis skipped: the library has no clock buffer yet (clkbuf_8)"
}
