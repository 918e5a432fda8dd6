# Just-past cases of dr_and2_1's margin and one-rail rows, each with a twin that meets the limit.
# A case is a list of netlist edits that the bench applies at run time to whichever netlist it
# simulates (zedrail.study.netlist). The values were found at tt_025C_1v80 on the "rc" netlist that
# signoff extracts from the drawn cell, and are found again whenever the drawing moves them: on the
# hand-written CDL the cases were keeper w 4.4/4.2, couple f dT 1.35f/1.3f, couple yT yF 8.2f/8f
# and leak dT 2.7n/2.6n, which the drawn cell's extra wiring on dT and the outputs shifts.
# A hold case is judged by runs with the row's bound as the added leak, not by the search, which
# reads hold_leak_x up to HOLD_BRACKET low. A variant with a `miss` is a listed miss.

# a stronger keeper: the last input must rise further before the pull-down wins
[keeper_trip]
row = "dr_and2_1_keeper_trip"
bench = "margins:keeper"
figure = "keeper_trip_pct"
past = ["keeper w 3.9"]
twin = ["keeper w 3.85"]

# the shared foot, which falls in every evaluation, coupled to dT
[cs_droop]
row = "dr_and2_1_cs_droop"
bench = "margins:sharing"
figure = "cs_droop_pct"
past = ["couple f dT 1.6f"]
twin = ["couple f dT 1.55f"]

# the two output rails coupled: the one that rises lifts the one that must stay low
[cs_glitch]
row = "dr_and2_1_cs_glitch"
bench = "margins:sharing"
figure = "cs_glitch_pct"
past = ["couple yT yF 8.6f"]
twin = ["couple yT yF 8.5f"]

# a fixed leak on dT: the keeper then holds less than 1000 times the node's own leakage
[hold]
row = "dr_and2_1_hold"
bench = "margins:hold"
figure = "hold_leak_x"
past = ["leak dT 2.62n"]
twin = ["leak dT 2.55n"]

# the past case as the search found it: the search read hold_leak_x = 998.8 for it at tt_025C_1v80
# on this netlist, yet every case survives the row's bound
[hold_as_searched]
row = "dr_and2_1_hold"
bench = "margins:hold"
figure = "hold_leak_x"
past = ["leak dT 2.6n"]
twin = ["leak dT 2.55n"]
miss = "the search reads hold_leak_x below the bound for a leak that every case survives"

# aT tied high inside the cell: a pair with a = 0 raises both rails; the twin is the cell as drawn
[one_rail]
row = "dr_and2_1_one_rail"
bench = "onehot"
figure = "violations"
past = ["tie aT VPWR"]
twin = []
