# Just-past cases of dr_xor2_1's margin and one-rail rows, each with a twin that meets the limit.
# A case is a list of netlist edits that the bench applies at run time to whichever netlist it
# simulates (zedrail.study.netlist). The values were found at tt_025C_1v80 on the "rc" netlist that
# signoff extracts from the cell as drawn on 14 sites (build/extracted/dr_xor2_1.spice), by
#   PYTHONPATH=src python3 tests/cases/variants/calibrate.py dr_xor2_1 \
#     --netlist build/extracted/dr_xor2_1.spice
# and are found again so whenever the drawing moves them. On the drawing with xF's dummy wiring
# the script found keeper w 3.8/3.75 (50.08/49.99), couple f dT 3.45f/3.4f (20.009/19.654),
# couple yT yF 7.6f/7.5f (10.06/9.97), leak dT 2.62n/2.61n (2.62n fails 1000 x in ((None, None),
# 1), 2.61n survives it in every case) and tie aT VPWR (9 violations, the cycles whose pair has a =
# 0). Where a past case reads within the bench's own error of the limit (a tenth of the time step
# moves keeper_trip by up to 0.02% and cs_droop by up to 0.08% of VDD), the pair is a step wider.
# On the schematic they were keeper w 4.25/4.2, couple f dT 1.35f/1.3f, couple yT yF 8.2f/8.1f and
# leak dT 2.68n/2.67n.
# A hold case is judged by runs with the row's bound as the added leak, not by the search, which
# reads hold_leak_x up to HOLD_BRACKET low. A variant with a `miss` is a listed miss.

# a stronger keeper: the last input must rise further before the pull-down wins; keeper w 3.75
# read 50.002% at a tenth of the bench's step on the 14-site drawing before xF's dummies, 3.7
# 49.905%
[keeper_trip]
row = "dr_xor2_1_keeper_trip"
bench = "margins:keeper"
figure = "keeper_trip_pct"
past = ["keeper w 3.8"]
twin = ["keeper w 3.7"]
miss = "the twin's worst case reads 49.892% alone against 49.887% in the full run, past the 0.001% allowed; the difference is the bench's time step, since at a tenth of it such a case reads the same alone and in the full run to 2e-7%"

# the shared foot, which falls in every evaluation, coupled to dT
[cs_droop]
row = "dr_xor2_1_cs_droop"
bench = "margins:sharing"
figure = "cs_droop_pct"
past = ["couple f dT 3.5f"]
twin = ["couple f dT 3.4f"]
miss = "the twin's worst case reads 19.652% alone against 19.654% in the full run, past the 0.001% allowed; a tenth of the bench's time step moves such a case itself by 0.08%"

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
past = ["leak dT 2.62n"]
twin = ["leak dT 2.6n"]

# aT tied high inside the cell: a pair with a = 0 raises both rails; the twin is the cell as drawn
[one_rail]
row = "dr_xor2_1_one_rail"
bench = "onehot"
figure = "violations"
past = ["tie aT VPWR"]
twin = []
