# Hand-written step hook (PRE_RESIZE_TCL). The library has no buffer yet (buf_4 is not drawn), and
# the resize step's repair_design stops with RSZ-0022 "no buffers found". Until buf_4 lands, the
# step's helper only says that it was skipped; drop this hook from config.mk when it does.
proc repair_design_helper { } {
  puts "zedrail12t: repair_design skipped: the library has no buffer cell yet (buf_4)"
}
