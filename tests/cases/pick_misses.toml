# Entries of dr_and2_1 at tt_025C_1v80 where a side state other than the one the characteriser
# picks at the middle entry is the slowest. Each is a [[miss]] table with arc ("CLK->yF"), edge
# (output "rise" or "fall"), entry ([slew index, load index]) and state (the slower state's
# Liberty when), with the measured amount in ps and % in a comment on its state line.
#
# None is listed: at the corner entries [0][0], [0][6], [6][0] and [6][6] the state picked for
# CLK->yF (each edge), aF->yF and bF->yF is the slowest.
