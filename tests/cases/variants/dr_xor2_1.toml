# Just-past cases of dr_xor2_1's margin and one-rail rows, each with a twin that meets the limit.
# A case is a list of netlist edits that the bench applies at run time to whichever netlist it
# simulates (zedrail.study.netlist). dr_xor2_1 is not drawn yet: these values were found at
# tt_025C_1v80 on its schematic, cells/dr_xor2_1/dr_xor2_1.cdl, by tests/cases/variants/calibrate.py
# to the resolution of dr_and2_1's values. tests/test_study_sim.py runs them on the "rc" netlist
# that signoff extracts (build/extracted/dr_xor2_1.spice), on which the drawn cell's wiring moves
# them: find them again there with
#   PYTHONPATH=src python3 tests/cases/variants/calibrate.py dr_xor2_1 \
#     --netlist build/extracted/dr_xor2_1.spice --write
# and say so here. The edits name f, dT, yT and yF, which the layout must label (and the charge
# test's xT and xF). On the schematic the pairs read: keeper_trip_pct 50.03/49.93, cs_droop_pct
# 20.25/19.55, cs_glitch_pct 10.006/9.933; leak dT 2.68n fails 1000 x in ((None, None), 1) while
# 2.67n survives it in every case; tie aT VPWR gives 9 violations (the cycles whose pair has a = 0).
# The search (signoff's hold_leak_x) reads 993.9 at 2.67n, as dr_and2_1's hold_as_searched shows;
# that miss is not repeated here.
# A hold case is judged by runs with the row's bound as the added leak, not by the search, which
# reads hold_leak_x up to HOLD_BRACKET low. A variant with a `miss` is a listed miss.

# a stronger keeper: the last input must rise further before the pull-down wins
[keeper_trip]
row = "dr_xor2_1_keeper_trip"
bench = "margins:keeper"
figure = "keeper_trip_pct"
past = ["keeper w 4.25"]
twin = ["keeper w 4.2"]

# the shared foot, which falls in every evaluation, coupled to dT
[cs_droop]
row = "dr_xor2_1_cs_droop"
bench = "margins:sharing"
figure = "cs_droop_pct"
past = ["couple f dT 1.35f"]
twin = ["couple f dT 1.3f"]

# the two output rails coupled: the one that rises lifts the one that must stay low
[cs_glitch]
row = "dr_xor2_1_cs_glitch"
bench = "margins:sharing"
figure = "cs_glitch_pct"
past = ["couple yT yF 8.2f"]
twin = ["couple yT yF 8.1f"]

# a fixed leak on dT: the keeper then holds less than 1000 times the node's own leakage
[hold]
row = "dr_xor2_1_hold"
bench = "margins:hold"
figure = "hold_leak_x"
past = ["leak dT 2.68n"]
twin = ["leak dT 2.67n"]

# aT tied high inside the cell: a pair with a = 0 raises both rails; the twin is the cell as drawn
[one_rail]
row = "dr_xor2_1_one_rail"
bench = "onehot"
figure = "violations"
past = ["tie aT VPWR"]
twin = []
