# Just-past cases of dr_xor2_1's margin and one-rail rows, each with a twin that meets the limit.
# A case is a list of netlist edits that the bench applies at run time to whichever netlist it
# simulates (zedrail.study.netlist). The values were found at tt_025C_1v80 on the "rc" netlist that
# signoff extracts from the cell as drawn on 15 sites (build/extracted/dr_xor2_1.spice), by
#   PYTHONPATH=src python3 tests/cases/variants/calibrate.py dr_xor2_1 \
#     --netlist build/extracted/dr_xor2_1.spice
# and are found again so whenever the drawing moves them. There the pairs read: keeper_trip_pct
# 50.04/49.95, cs_droop_pct 20.31/19.96, cs_glitch_pct 10.05/9.97; leak dT 2.61n fails 1000 x in
# ((0, 0), 1) while 2.6n survives it in every case; tie aT VPWR gives 9 violations (the cycles whose
# pair has a = 0). On the schematic they were keeper w 4.25/4.2, couple f dT 1.35f/1.3f, couple yT
# yF 8.2f/8.1f and leak dT 2.68n/2.67n.
# A hold case is judged by runs with the row's bound as the added leak, not by the search, which
# reads hold_leak_x up to HOLD_BRACKET low. A variant with a `miss` is a listed miss.

# a stronger keeper: the last input must rise further before the pull-down wins
[keeper_trip]
row = "dr_xor2_1_keeper_trip"
bench = "margins:keeper"
figure = "keeper_trip_pct"
past = ["keeper w 3.8"]
twin = ["keeper w 3.75"]
miss = "the twin's worst case run alone reads 49.937% against 49.949% in the full run, past the 0.001% a case may move with the cases before it"

# the shared foot, which falls in every evaluation, coupled to dT
[cs_droop]
row = "dr_xor2_1_cs_droop"
bench = "margins:sharing"
figure = "cs_droop_pct"
past = ["couple f dT 3.55f"]
twin = ["couple f dT 3.5f"]
miss = "the twin's worst case run alone reads 19.957% against 19.959% in the full run, past the 0.001% a case may move with the cases before it"

# the two output rails coupled: the one that rises lifts the one that must stay low
[cs_glitch]
row = "dr_xor2_1_cs_glitch"
bench = "margins:sharing"
figure = "cs_glitch_pct"
past = ["couple yT yF 7.6f"]
twin = ["couple yT yF 7.5f"]

# a fixed leak on dT: the keeper then holds less than 1000 times the node's own leakage
[hold]
row = "dr_xor2_1_hold"
bench = "margins:hold"
figure = "hold_leak_x"
past = ["leak dT 2.61n"]
twin = ["leak dT 2.6n"]

# aT tied high inside the cell: a pair with a = 0 raises both rails; the twin is the cell as drawn
[one_rail]
row = "dr_xor2_1_one_rail"
bench = "onehot"
figure = "violations"
past = ["tie aT VPWR"]
twin = []
