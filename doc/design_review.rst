Design review: cases from the second reading
============================================

Cases found by reading the plan and the specification a second time, without simulation. Each entry
says whether the case held for the plan, what the project does about it, and where that stands.

Case 1: dr_and2_1 loads aT with twice the gates of aF
-----------------------------------------------------

*Held.* Counting gates in yT = aT.bT and yF = aF.(bT + bF) + aT.bF: aT drives two devices, aF one,
bT and bF two each. Dummies with their gates tied off balance only the dynamic nodes, so whenever
a = 1 the driving cell charges one more gate than when a = 0, every cycle. A side-channel bench that
drives the inputs from ideal sources does not see that charge, since the sources deliver it.

Rule for dr_and2_1 (its cell is not drawn yet): every input rail carries the same number of gates.
aF gets a dummy nfet whose gate is aF (source and drain tied off), so aT, aF, bT and bF each load two
gates. The side-channel benches drive the inputs through real dual-rail cells and count those
drivers' supply charge with the cell under test.

State: not built yet. The rule stands in the pending row for dr_and2_1, and the side-channel
bench's part in the pending row for the side-channel study.
