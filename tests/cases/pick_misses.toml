# Entries of dr_and2_1 at tt_025C_1v80 where a side state other than the one the characteriser
# picks at the middle entry is the slowest. Each is a [[miss]] table with arc ("CLK->yF"), edge
# (output "rise" or "fall"), entry ([slew index, load index]) and state (the slower state's
# Liberty when), with the measured amount in ps and % in a comment on its state line.
#
# On the 15-site drawing one corner entry misses: at the slowest input slew and the least load,
# CLK->yF rises 0.36% later with the b pair true than with it false, the state picked at the
# middle. Why the order of the two states turns at this entry was not traced.

[[miss]]
arc = "CLK->yF"
edge = "rise"
entry = [6, 0]
state = "aF&!aT&!bF&bT"    # 1.19 ps (0.36%) slower than aF&!aT&bF&!bT at 334.18 ps
