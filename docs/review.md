# Design review: findings and the tests that hold them

One row per finding of the design review of the architecture (the design review, one round,
2026-12-20: DR-1 to DR-11). Each issue that builds the part a finding concerns adds the test or run
that shows the fix holds and updates the row. State: **holds** (the test or run exists and passes),
**open** (the part is not built yet; the part that will carry it is named).

| id | finding | test or run that shows the fix | state |
|---|---|---|---|
| DR-1 | CTS leaves domino CLK pins unbalanced | a shuttle row comparing each register's CLK arrival with its driver's in the extracted macro | open: the shuttle macro (order of work, step 9) |
| DR-2 | register-driven races unguarded, and only at lenient corners | spec row dr_dfxtp_1_race (locked, with `at`); just-past clock-skew cases for each driver | open: dr_dfxtp_1 (step 5) |
| DR-3 | ring-oscillator divider gives runt pulses | a shuttle row on the pin's frequency and duty cycle; a test with the latch removed must fail it | open: the shuttle macro (step 9) |
| DR-4 | routed check cannot see every cell | a test comparing the masters of the final database with the library's row cells; signoff's routed check | open: the ORFS platform and first block (step 7) |
| DR-5 | pin access grid does not survive placement | `tests/test_template.py`: inv_1's A and Y each hold an mcon square on an li1 track crossing at sites 0, 1, 7, 30, rows 0, 1, 4, in N, FS, FN and S; a pin exactly round one crossing is reached in all four, the same pin one 5 nm grid step off is reached in none, and a pin on met1's 0.17 x grid is not reached | holds for inv_1 (pytest in `make test`) |
| DR-5 | (the other cells) | each new cell adds its pins to that test | open: each cell's issue |
| DR-8 | the 8-core budget does not bound a 2-core CI | `.ci/run` on a clean clone, timed on all cores and under `taskset -c 0,1`; each issue's closing note gives both times | holds: see the table below |
| DR-6 | Icarus samples a precharged zero | the Icarus/ngspice comparison run; a test that a planted flipped LFSR bit is reported with its cycle | open: the shuttle acceptance (step 9) |
| DR-7 | kit side-channel figures undefined; missing figures fail | tests of the post-processing on a never-moving output and on unequal values in both orders | open: the side-channel study (step 6) |
| DR-9 | characterisation pays the model load per point | the characteriser prints its job count per corner; a test that a corner's job list stays within 100 | open: the characteriser (step 3) |
| DR-10 | the macro transient does not fit as planned | shuttle.toml's bench minutes from a measured run; the acceptance run's time in the issue's note | open: the shuttle macro (step 9) |
| DR-11 | the hold figure is censored | spec rows dr_and2_1_hold / dr_xor2_1_hold (locked); the keeper_cut fault; a just-past case | open: dr_and2_1 (step 2) |

## CI time (DR-8)

| run | cores | `.ci/run` wall time | budget |
|---|---|---|---|
| `.ci/run` on a clean clone of commit 58db7d7, empty HOME | 8 | 22 s (make test 15 s) | 30 min |
| the same under `taskset -c 0,1` | 2 | 27 s (make test 19 s) | 90 min |

Both runs end in SIGNOFF OPEN, every failing item on the pending list; lock was not applicable there,
as those clones had no locked copy beside them. The runs are short because only the drawn checks and
logic of two cells run yet; each issue re-times them.

The second review of the plan (its cases, one by one) is kept in the document "Design review:
cases from the second reading".
