# Domino cells not drawn yet, judged on their hand-written schematics: the circuit study's benches
# at the locked corners, with the locked rows of those cells restated under the same names,
# figures and limits (tests/test_study.py holds them equal to signoff/zedrail.limits.toml). A
# cell moves to signoff/zedrail.toml, whose benches simulate its extracted netlist, once it is
# drawn: there a named cell without a layout fails drc and lvs.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100

[library]
cells = ["dr_and2_1"]
schematic = "cells/{cell}/{cell}.cdl"
precharge = "!CLK"
legal = "!(aT & aF) & !(bT & bF)"

[models]
no_liberty = "dr_and2_1 has no layout, so no extracted netlist to characterise; its [[spec]] rows judge the schematic"

# The bench commands run from the project's root, which is a copy of it when signoff plants a fault.
[[bench]]
name = "margins_dr_and2_1"
command = "PYTHONPATH=src python3 -m zedrail.cli margins dr_and2_1"
cell = "dr_and2_1"

[[bench]]
name = "onehot_dr_and2_1"
command = "PYTHONPATH=src python3 -m zedrail.cli onehot dr_and2_1"
cell = "dr_and2_1"

[[spec]]
name = "dr_and2_1_keeper_trip_loose"
figure = "margins_dr_and2_1.keeper_trip_pct"
max = 50
unit = "% of VDD"
cell = "dr_and2_1"
about = "keeper against pull-down: level of the last-arriving input, ramped slowly in evaluation with the other input valid, at which a dynamic node crosses VDD/2"

[[spec]]
name = "dr_and2_1_noise_floor"
figure = "margins_dr_and2_1.keeper_trip_pct"
min = 25
unit = "% of VDD"
cell = "dr_and2_1"
stretch = true
about = "the same level read as input noise immunity"

[[spec]]
name = "dr_and2_1_cs_droop"
figure = "margins_dr_and2_1.cs_droop_pct"
max = 20
unit = "% of VDD"
cell = "dr_and2_1"
about = "worst charge-sharing sequence: largest drop of a non-evaluating dynamic node, over every sequence of two valid input pairs and every arrival order; the first pair's inputs return to the spacer before CLK falls, so the internal nodes it discharged stay discharged"

[[spec]]
name = "dr_and2_1_cs_glitch"
figure = "margins_dr_and2_1.cs_glitch_pct"
max = 10
unit = "% of VDD"
cell = "dr_and2_1"
about = "largest rise of the output rail that must stay low, in the same sequences"

[[spec]]
name = "dr_and2_1_hold"
figure = "margins_dr_and2_1.hold_leak_x"
min = 1000
unit = "x own leakage"
cell = "dr_and2_1"
about = "CLK stopped high after a precharge, each input state that leaves a rail unevaluated: the largest leak current added to that rail's dynamic node that it survives (above 90% of VDD for 10 ms), as a multiple of the node's own leakage at the same corner (the current that holds the node at VDD in that state, simulated with gmin at most 1e-15 S)"

[[spec]]
name = "dr_and2_1_hold_time"
figure = "margins_dr_and2_1.hold_ms"
min = 10
unit = "ms"
cell = "dr_and2_1"
stretch = true
about = "the same, with no added leak: time the node stays above 90% of VDD, over a 20 ms window (a good cell prints the window)"

[[spec]]
name = "dr_and2_1_one_rail"
figure = "onehot_dr_and2_1.violations"
max = 0
unit = "evaluations"
cell = "dr_and2_1"
about = "over every valid input pair: evaluations where not exactly one rail rose above 90% of VDD, the other rose above 10%, or a rail stayed up in precharge"
