# Hand-written step hook (POST_PDN_TCL) of the test block: from placement on, every instance is
# dont_touch, so no step removes or resizes a cell and the routed block holds exactly the cells
# generated (design review DR-4). Not earlier: global_connect skips dont_touch instances
# (ODB-0383), which left every cell's supply pins unconnected in the database; the floorplan's
# dead-logic and buffer removal find nothing in this netlist, and the DR-4 test counts its cells.
set_dont_touch [get_cells *]
