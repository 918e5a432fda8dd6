# Just-past cases of dr_and2_1's margin and one-rail rows, each with a twin that meets the limit.
# A case is a list of netlist edits that the bench applies at run time to whichever netlist it
# simulates (zedrail.study.netlist). The values were found at tt_025C_1v80 on the "rc" netlist that
# signoff extracts from the cell as drawn on 15 sites, and are found again whenever the drawing
# moves them. On the 17-site drawing the cases were keeper w 3.9/3.85, couple f dT 1.6f/1.55f and
# couple yT yF 8.6f/8.5f; the leak pair on dT is the same on both.
# A hold case is judged by runs with the row's bound as the added leak, not by the search, which
# reads hold_leak_x up to HOLD_BRACKET low. A variant with a `miss` is a listed miss.

# a stronger keeper: the last input must rise further before the pull-down wins. The trip level
# moves by up to 0.02% of VDD with a tenth of the bench's time step, so the twin keeps a step of
# width more below the limit than the search gave: keeper w 3.6 reads 50.011% at a tenth of the
# step, 3.55 reads 49.909%.
[keeper_trip]
row = "dr_and2_1_keeper_trip"
bench = "margins:keeper"
figure = "keeper_trip_pct"
past = ["keeper w 3.65"]
twin = ["keeper w 3.55"]

# the shared foot, which falls in every evaluation, coupled to dT
[cs_droop]
row = "dr_and2_1_cs_droop"
bench = "margins:sharing"
figure = "cs_droop_pct"
past = ["couple f dT 1.75f"]
twin = ["couple f dT 1.7f"]

# the two output rails coupled: the one that rises lifts the one that must stay low
[cs_glitch]
row = "dr_and2_1_cs_glitch"
bench = "margins:sharing"
figure = "cs_glitch_pct"
past = ["couple yT yF 7.8f"]
twin = ["couple yT yF 7.7f"]

# a fixed leak on dT: the keeper then holds less than 1000 times the node's own leakage
[hold]
row = "dr_and2_1_hold"
bench = "margins:hold"
figure = "hold_leak_x"
past = ["leak dT 2.62n"]
twin = ["leak dT 2.55n"]

# the past case as the search finds it: at tt_025C_1v80 on this netlist the search reads
# hold_leak_x = 994.8 for it and 1014.3 for the twin, yet every case survives the row's bound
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
