# Hand-written. The flow sources $PLATFORM_DIR/setRC.tcl by name; the wire and via RC are the
# kit's, read from the sky130hd platform, not copied.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
