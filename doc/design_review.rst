Design review: findings and the tests that hold them
=====================================================

One row per finding of the design review of the architecture: the first round (DR-1 to DR-11),
the second review's probes and its reading between parts (P-1 to P-13), the third review (R-1 to
R-12), the fourth (F-1 to F-15), and the cases of the second reading. Each issue that builds the
part a finding concerns adds the test or run that shows the fix holds and updates the row.
State: **holds** (the test or run exists and passes), **open** (the part is not built yet; the
part that will carry it is named by its step in the architecture's order of work, Section 12).

First round (DR-1 to DR-11)
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 46 24

   * - id
     - finding
     - test or run that shows the fix
     - state
   * - DR-1
     - CTS leaves domino CLK pins unbalanced
     - a shuttle row comparing each register's CLK arrival with its driver's in the extracted macro
     - open: the shuttle macro (step 12)
   * - DR-2
     - register-driven races unguarded, and only at lenient corners
     - spec row dr_dfxtp_1_race (locked, with ``at``); just-past clock-skew cases for each driver
     - open: dr_dfxtp_1 (step 8)
   * - DR-3
     - ring-oscillator divider gives runt pulses
     - a shuttle row on the pin's frequency and duty cycle; a test with the latch removed must fail it
     - open: the shuttle macro (step 12)
   * - DR-4
     - routed check cannot see every cell
     - ``tests/test_block.py``: the masters of the routed block's final DEF are exactly the library's
       row cells (inv_1 381 and dr_and2_1 6, as generated; tap_1 and fill_1 placed by the flow); a
       list with one master fewer or one from elsewhere fails, naming it; a missing, garbled or
       miscounted DEF fails with its reason. Every instance is dont_touch from the power-grid step
       on and the repair steps are off (platform/zedrail12t/config.mk). signoff's routed check:
       every row cell used as now drawn
     - holds (pytest and signoff in ``make test``; clean-clone CI run of dca231a). dr_and2_1
       joined the block with its timing views: six stages on the clk port, rail to rail
       (doc/test_block.md)
   * - DR-5
     - pin access grid does not survive placement
     - ``tests/test_cells.py``: every signal pin of every cell the package draws holds an mcon
       square on an li1 track crossing at sites 0, 1, 7, 30, rows 0, 1, 4, in N, FS, FN and S;
       ``tests/test_template.py``: a pin exactly round one crossing is reached in all four, the
       same pin one 5 nm grid step off is reached in none, and a pin on met1's 0.17 x grid is not
       reached. ``tests/test_pinaccess.py`` (``zedrail pinaccess``): every signal pin of every
       drawn cell lands on two met1 tracks in every orientation, where a landing is a crossing
       whose router cut is the cell's own or keeps ct.2 from the cell's mcons and whose pad (the
       tech LEF's L1M1_PR, either way round) keeps m1.2 from the cell's met1 and from other
       pins' landings; planted cases: a strap over all but one row, a strap just clear by m1.2 and
       one step nearer, landings that clash, two landings on one track, the cell's own cut on,
       just clear of and near a crossing; inv_1's landings by hand; OpenROAD's li1 access points
       of inv_1 in the routed block on our tracks
     - holds (pytest in ``make test``); tap_1 and fill_1 have no signal pins. inv_1's A now
       reaches three tracks (it reached one). The routed block's table of access points by
       master pin (doc/test_block.md) gives every pin at least two tracks
   * - DR-6
     - Icarus samples a precharged zero
     - the Icarus/ngspice comparison run; a test that a planted flipped LFSR bit is reported with
       its cycle
     - open: the shuttle acceptance (step 12)
   * - DR-7
     - kit side-channel figures undefined; missing figures fail
     - tests of the post-processing on a never-moving output and on unequal values in both orders
     - open: the side-channel study (step 11)
   * - DR-8
     - the 8-core budget does not bound a 2-core CI
     - ``.ci/run`` on a clean clone, timed on all cores and under ``taskset -c 0,1``; each issue's
       closing note gives both times. The budget is now the request's (P-13): within 60 minutes
       under ``taskset -c 0,1`` and 20 on all cores
     - holds: see "CI time" below
   * - DR-9
     - characterisation pays the model load per point
     - the characteriser prints its job count per corner; a test that a corner's job list stays
       within 100
     - holds: one ngspice process an arc (models loaded once, every point in one session), one
       folder a job, ``-j`` by count; ``tests/test_char.py``: a plan of 100 jobs passes and one of
       101 is refused. inv_1: 2 jobs a corner, 6 s a corner on 8 cores (CI run of 497c8e1).
       dr_and2_1: 9 jobs a corner, 392 runs. A CLK run times the evaluate and the precharge edge
       in one transient, and an arc with several side states first runs each once at the middle
       entry (a second, short ngspice process) and sweeps the grid in the slowest. Every deck sets
       ``num_threads=1``: ngspice built with OpenMP runs two threads otherwise, whatever
       OMP_NUM_THREADS says, and eight jobs at once ran five to six times slower each than one.
       A corner of the library took 123 s (tt) and 130 s (ss) on 8 cores and 411 s and 462 s
       under ``taskset -c 0,1`` (the clean-clone CI runs of dcb95cb and d998a4f in "CI time";
       inv_1's 2 jobs a corner are among them)
   * - DR-10
     - the macro transient does not fit as planned
     - shuttle.toml's bench minutes from a measured run; the acceptance run's time in the issue's
       note
     - open: the shuttle macro (step 12)
   * - DR-11
     - the hold figure is censored
     - spec rows dr_and2_1_hold / dr_xor2_1_hold (locked); the keeper_cut fault; a just-past case
     - holds on dr_and2_1's extracted netlist: ``zedrail margins`` reads hold_leak_x as the
       survived leak over the node's own leakage (gmin 1e-15 S, steps of at most 10 us, both
       dynamic nodes started at VDD) and hold_ms over 20 ms, which a good node prints as 20;
       signoff's spec check gives 7.57e6 (tt) and 1.99e5 (ss). ``tests/test_study_sim.py``, on
       that netlist: a fixed leak of 2.6 nA on dT puts hold_leak_x just under 1000 (999) and
       2.55 nA just over (1019), and the keeper cut in the netlist gives 0 at both CI corners.
       The keeper_cut fault in the drawing fails the hold row at both corners (signoff's faults
       check, ``make layout-doc`` and the clean-clone CI runs in "CI time")

Second review (P-1 to P-13)
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 46 24

   * - id
     - finding
     - test or run that shows the fix
     - state
   * - P-1
     - the hold row cannot tell a cut keeper from a working one
     - the locked hold rows (hold_leak_x at least 1000, the node's own leakage defined with gmin at
       most 1e-15 S), copied into the project; the margin bench on dr_and2_1's extracted netlist
       in signoff/zedrail.toml; ``tests/test_study_sim.py`` on that netlist: the keeper cut from
       dT (a netlist edit) survives no added leak at tt and ss (hold_leak_x 0), and a second run
       of its worst case, written in the test with the inputs after CLK as the bench applies
       them, reads its hold time within 5%, while the drawn cell holds 7.6e6 (tt) and 2.0e5 (ss)
       times its node's leakage. The [[fault]] keeper_cut (``tests/cases/faults/keeper_cut.patch``)
       wires the T keeper's gate to VPWR in the drawing, because the keeper shares its drain region
       with dT's precharge pfet and no single cut opens it alone; signoff catches it with
       hold_leak_x 0 at both corners. dr_xor2_1 likewise: the [[fault]]
       xor_keeper_cut turns its T keeper off and fails spec:dr_xor2_1_hold. Its first run erred
       instead of failing: with the keeper off, the other dynamic node settled at its inverter's
       threshold while the bench found a node's own leakage, and the crowbar current's IR drop read
       -0.17 nA on the forced node. The bench now holds the other node at VDD through a resistor
       in the states where its rail does not evaluate either (valid states unchanged within 0.02%)
     - holds (the clean-clone CI runs in "CI time")
   * - P-2
     - implants stop at the rail edge
     - drawn part: ``tests/test_frame.py``. Every cell's nsdm reaches 0.19 below VGND and its psdm
       0.19 above VPWR; tap_1 keeps nsdm across VGND and psdm across VPWR and starts each tap
       nsd.5a inside its own implant; the old edges, tap_1 without its strips and a strip one 5 nm
       step short are refused by ``check_frame``, which ``zedrail gds`` runs on every cell. The same
       held for the hvtp band this issue added: a probe of inv_1, tap_1 and fill_1 placed with gaps
       in flipped rows (the kit's KLayout deck) showed hvtp.1 and hvtp.2 errors where a band that
       stopped at the edge met a diagonal neighbour, and none once it ran 0.19 past VPWR; with
       every gap filled, three staggered rows gave no error at all. Routed part: signoff's routed
       check (KLayout and Magic DRC) on the test block, whose cells of adjacent rows meet at a
       corner in 656 places (fill_1/inv_1 294, inv_1/inv_1 232, inv_1/tap_1 50, fill_1/tap_1 40,
       fill_1/fill_1 40; the block's report, counted from its DEF)
     - holds: routed DRC finds no violation (clean-clone CI run of dca231a)
   * - P-3
     - no filler
     - drawn part: fill_1 (one site, rails, nwell, implant and hvtp bands, markers, no devices; LEF
       CLASS CORE SPACER) passes drc (both decks), lvs, pex, lef and abutment with inv_1 and tap_1
       in every pair and flip (signoff run of the clean clone in "CI time"). Routed part: signoff's
       routed check on the test block, whose rows the flow fills with 267 fill_1 (utilisation with
       fill 100%); DRC finds no nwell or LU error and LVS matches every body
     - holds (clean-clone CI run of dca231a)
   * - P-4
     - the LEF has no antenna areas
     - ``tests/test_views.py``: inv_1's ANTENNAGATEAREA 0.2475 against 0.65 x 0.15 + 1.0 x 0.15,
       and its ANTENNADIFFAREA 0.43725 against (0.65 + 1.0) x 0.265, the drain's drawn length
       (licon.5a + licon.1 + licon.11), written out in the test; the kit's inv_1 LEF has 0.2475 and
       0.429 (its drains are 0.26 long). Pins that drive no gate get none; a device without a size
       fails with its name
     - holds; OpenROAD reading them is P-11
   * - P-5
     - a tap that no longer ties its well passes every cell check
     - the [[fault]] tap_strap_cut (``tests/cases/faults/tap_strap_cut.patch``) deletes tap_1's li1
       strap from the n+ tap to VPWR; its build (``make block``) redraws the GDS and re-streams the
       block; signoff's faults check finds routed's LVS failing: "port vdd lacks 360 pfet_01v8_hvt
       body", the rows' wells left as their own nets
     - holds (faults check of the clean-clone CI run of dca231a)
   * - P-6
     - the planned dr_and2_1 topology leaks the data in its supply charge
     - doc/dr_and2_1_study.md (``make study``): three topologies at tt and ss; the chosen one, every
       internal node and a shared foot precharged, spreads its supply charge by under 0.2% (ideal
       inputs, real driving stages, static inputs) where the planned one spreads it by 10 to 16%;
       the layout must match dT to dF and nT to y within a quarter of a femtofarad (1.76 fC per fF).
       doc/dr_and2_1_layout.md (``make layout-doc`` at d7ca9a7): on the extracted netlist dT and
       dF differ by 0.053 fF of wiring and nT and y by 0.030 fF, with equal junctions, but the
       spread is 2.29% at tt and ss (3.93% with early inputs), because yF couples to CLK and f at
       the foot's edge (0.25 and 0.16 fF against 0.08 and 0.003 fF for yT); netlist edits that
       mirror those couplings bring it to 1.08%. The side-channel rows come with the side-channel
       study
     - holds on the schematic; on the extracted netlist of the redrawn cell the spread is 1.33%
       (F-6), within the stretch bound of 5% but not the schematic's figure: open (the
       side-channel study, step 11)
   * - P-7
     - characterisation on a "c" netlist drops real resistance
     - parasitics "rc" for every cell with devices; signoff's pex and arcs on that netlist
     - holds: inv_1 has ``parasitics = "rc"``; the characteriser simulates the netlist
       ``signoff extract`` writes, and signoff's arcs pass on it at tt and ss (CI run of 497c8e1)
   * - P-8
     - the least width is not the rule's
     - ``tests/test_pcells.py``: ``Mos`` refuses W 0.36 and 0.415 (one grid step short) and draws
       0.42, for nfet and pfet; the template's W_MIN carries the reason
     - holds
   * - P-9
     - inner node labels stop the LEF writer
     - ``tests/test_views.py``: inv_1 with one more li1 shape labelled dT (a test input) gives no
       PIN dT and that shape in OBS; a label that names no port leaves the port without metal,
       which fails with its name. dr_and2_1 labels dT, dF, nT, x, y and f on li1; its LEF has
       PINs for its CDL ports only, and signoff's lef check passes on it
     - holds (the clean-clone CI runs in "CI time")
   * - P-10
     - a cell fault reaches the routed check only as a stale block
     - the block's GDS (``build/block/6_final.gds``) depends in the Makefile on every cell's GDS,
       which depends on the sources; the tap-strap fault's build redraws tap_1 and re-streams the
       block without routing it again, ``uses`` passes and LVS fails (P-5)
     - holds (faults check of the clean-clone CI run of dca231a)
   * - P-11
     - antennas are checked nowhere
     - ``make block`` runs OpenROAD's check_antennas on the routed block and fails on any
       violation (``zedrail antennas``): 0 net and 0 pin violations, so no diode cell is needed
       yet. ``tests/test_block.py`` plants inv_1's input on a li1 wire 5% past and 5% short of
       the length at which li1's side-area ratio reaches 75 (the kit's tech LEF, no diffusion):
       the first fails, the second passes, and OpenROAD's ratio agrees with 2 L t / G within 2%,
       so it reads inv_1's ANTENNAGATEAREA. The shuttle macro's check comes with the macro
     - holds for the test block (clean-clone CI run of dca231a); open for the macro (step 12)
   * - P-12
     - fixed netlist variants go stale, and the hold bound has no just-past case
     - named variants applied at run time to whichever netlist is simulated; hold_leak_x just under
       and just over 1000
     - holds: ``tests/cases/variants/dr_and2_1.toml`` holds each margin and one-rail row's just-past
       case and its twin as netlist edits (a stronger keeper, the foot coupled to dT, the output
       rails coupled, a fixed leak on dT, aT tied high); ``tests/test_study_sim.py`` asserts that
       each past case fails its row and its twin meets it at tt. They went stale as the review
       said they would: found on the CDL, four of the five no longer straddled their limits on the
       drawn cell's extracted netlist, and were found again there (keeper w 3.9/3.85, couple f dT
       1.6f/1.55f, couple yT yF 8.6f/8.5f, leak dT 2.6n/2.55n). ``tests/cases/variants/dr_xor2_1.toml`` holds the same kinds for
       dr_xor2_1, found on its extracted netlist by ``tests/cases/variants/calibrate.py``. A run at
       a tenth of the benches' time step moved keeper_trip by up to 0.02% and cs_droop by up to
       0.08% of VDD, past the margin of both keeper twins (dr_and2_1's 3.6 read 50.011%), so a pair
       whose past or twin lies within that of its limit is a step wider (keeper w 3.55 and 3.7).
       dr_xor2_1's keeper and droop twins read 0.007% and 0.003% apart alone and in the full run,
       past the test's 0.001%, from the same time step: two listed misses
   * - P-13
     - the CI budget was looser than the request
     - ``.ci/run`` on a clean clone within 60 minutes under ``taskset -c 0,1`` and 20 on all cores
     - holds: see "CI time" below

Third review (R-1 to R-12)
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 46 24

   * - id
     - finding
     - test or run that shows the fix
     - state
   * - R-1
     - the kit comparison mixes extraction modes
     - ``make compare`` extracts our logic cells with capacitances only, as ``signoff extract``
       extracts a kit cell (signoff/compare.toml), characterises both alike at tt and ss and says
       so in each table's caption; ``tests/test_compare.py``: a netlist pair extracted "rc" and "c"
       is refused, a "c" pair passes. doc/kit_comparison.md: inv_1 144.3 against 143.8 ps rising
       and 84.5 against 84.2 ps falling at tt, entry [3][3]
     - holds
   * - R-2
     - ``make`` does not build what signoff compares
     - the default target builds the platform's and the block's generated files too; ``.ci/run``
       runs ``make``, then the test command
     - holds (the CI runs in "CI time")
   * - R-3
     - the run window is fitted to the inverter
     - ``tests/test_char.py`` with a stub ngspice: a run that settles in the first window runs
       once, one that settles only in the second runs again alone, one that never settles is
       refused with the old message, and the re-run count is held at and just past CHAR_RERUNS;
       the kit's xor2_1 at ss_100C_1v60 characterised through, 45 of its 392 runs re-run once
       (70 s with 4 processes)
     - holds
   * - R-4
     - a cell's views are spread over five places
     - cells/CELL holds the cell's CDL, Verilog and LEF (lef/ keeps the SITE, lib/ one file a corner);
       ``zedrail lef`` writes the same tree under build/, which the platform reads and signoff's
       rebuilt compares; ``tests/test_cells.py`` runs its tests over every cell the package draws
       through one parametrised fixture
     - holds
   * - R-5
     - comments point at the plan
     - reading: no comment, docstring or message of src/, the Makefile or the README cites the
       plan or the request; the long functions (draw_inv, arc_deck, measure_arc_run, the Liberty
       writer) are in labelled steps; the Makefile's target list and the README's command list,
       which repeated the README and zedrail's help, are gone
     - holds
   * - R-6
     - a LEF supply pin may lose SHAPE ABUTMENT unnoticed
     - ``tests/test_cells.py``: VPWR and VGND of every cell's committed LEF carry SHAPE ABUTMENT, as
       the kit's do; a copy of fill_1's LEF without it on VGND (``tests/cases/lef``) is found
     - holds
   * - R-7, R-9
     - a cell drawn before its timing views stops the build
     - ``tests/test_awaiting.py`` fails on a cell of AWAITING_TIMING_VIEWS without its narrow
       pending rows and on such a row naming a cell that is not on the list; with dr_and2_1 drawn
       and listed, ``make`` and ``make test`` run and signoff ends OPEN on exactly those rows
     - holds (the clean-clone CI runs in "CI time"); the list is empty since dr_and2_1 has its
       timing views, and the tests still hold it to the pending rows for the next cell
   * - R-8
     - schematic benches cannot run in the kind-cells configuration
     - signoff/schematics.toml (kind models, the CDL as schematic, ``no_liberty``) runs
       margins_dr_and2_1 and onehot_dr_and2_1 as command benches at both locked corners;
       ``tests/test_study.py`` holds its restated rows and corners equal to the lock and fails on
       a row whose limit differs, a row the lock lacks and a corner that differs; ``make test``
       fails on FAIL or ERROR of either configuration
     - held while dr_and2_1 was undrawn (SIGNOFF PASS of that configuration in ``make test``);
       with the cell drawn its benches run in signoff/zedrail.toml and the file is retired until
       the next cell is studied before its layout
   * - R-10
     - ``make`` then ``make test`` characterises twice
     - extraction and Liberty are file targets with their inputs (the cells' GDS and CDL, the
       configuration and limits, the characteriser's sources and the template); on a built tree a
       second ``make`` ran no ngspice and no flow (7 s) and ``make -n test`` lists neither
       ``signoff extract`` nor ``zedrail liberty``
     - holds
   * - R-11
     - a bare pending row hides a regression of a caught fault
     - signoff/pending names only zedrail:faults:swap_rails_logic now that keeper_cut and
       swap_rails_lvs are caught, so no caught fault is covered by a row; the spec rows are one
       row a cell (zedrail:spec:dr_xor2_1_* and so on)
     - holds (``signoff lock`` and the faults check of ``make test``)
   * - R-12
     - a cell without devices may lose a well label unnoticed
     - ``tests/test_cells.py``: every CDL port of every cell has a label in its GDS; fill_1 drawn
       without VNB is found. signoff's lvs does not ask a cell without devices for its well labels
       (its pins may be joined to its rails), so this test, not signoff, judges them
     - holds

Fourth review (F-1 to F-15)
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 46 24

   * - id
     - finding
     - test or run that shows the fix
     - state
   * - F-1
     - the characteriser's step bound follows the window, not the edges
     - the largest step is CHAR_STEP_EDGE_SHARE (0.08) of the output edge the kit inverter of the
       cell's drive makes into the run's load from the least input slew, never below
       CHAR_STEP_PS_MIN (2.5 ps); the decks run KLU with a charge tolerance of 1e-16 C
       (template.py gives each figure's measurement). ``tests/test_char_step.py``: inv_1 A->Y and
       dr_and2_1 CLK->yT (evaluate and precharge) at tt, at the four corner entries and the middle,
       within 0.5% or 0.5 ps of a run at a tenth of the step; twice the step, the just-past rule,
       moves a figure past it. dr_and2_1's CLK->yT runs took 1,488 rows and 0.49 CPU-s each
       against 4,021 rows and 2.18 s before, aT->yT 0.50 against 1.61 s (the arcs run side by
       side, one ngspice each, at tt). The library, characterised with ``-j 6`` from clones of
       981e3ff and c98bede one after the other on one machine: tt 202 s against 63 s, ss 192 s
       against 55 s, 1,802 against 552 CPU-s for both corners; dr_and2_1 alone at tt 922 against
       249 CPU-s. signoff's arcs pass on the new Liberty at both corners
     - holds (pytest in ``make test``); the CI's time a corner is in "CI time by part"
   * - F-2
     - the just-past cases repeat whole benches
     - ``tests/test_study_sim.py``: each case runs only its row's part; the twins run every case of
       it and the past cases the twin's worst one (each checked to read the same alone); a hold
       case is judged by 10 ms runs at the locked bound (``Bench.survives``), the past failing in
       one case and the twin surviving all; the keeper cut the same way at both corners. The
       second-simulation tests run one case or one sequence each, at their old tolerances.
       In runs of the file outside CI under ``taskset -c 0-3`` it took 64 s and 176 CPU-s
       against 204 s and 605 CPU-s before
     - holds, past its goal: dr_and2_1's cases take about 138 CPU-s at tt against the goal of 120,
       of which the two charge-sharing twins, which must run every sequence, take 73 s. The hold
       pair as the search found it (2.6n, 2.55n) does not straddle the bound when judged by
       survival, since the search reads hold_leak_x up to HOLD_BRACKET low; the past case is
       2.62n, and the old pair stays as the listed miss hold_as_searched (a strict xfail)
   * - F-3
     - a cell's facts are typed in many places; char and study import each other
     - one description a cell (``src/zedrail/library.py``) read by the generators, the
       characteriser, the benches, the test block, the kit comparison, ``zedrail cells --domino``
       and the Makefile's per-cell targets; one .subckt reader (``src/zedrail/netlist.py``) and the
       waveform reader (``waves.py``) below both. ``tests/test_library.py``: each [[cell]] entry of
       signoff/zedrail.toml against its description (ports, precharge, legal as the states it
       admits), failing on each planted difference; no module of zedrail.char imports
       zedrail.study or back (read with ast, imports inside functions included, planted cases
       flagged); every drawn view was rebuilt identical (GDS by layout diff and XOR, LEF, block,
       platform, Verilog)
     - holds
   * - F-4
     - the slowest side state is picked at the middle entry only
     - ``tests/test_char_pick.py``: every side state of CLK->yF, aF->yF and bF->yF at tt at the
       four corner entries against the state picked at [3][3]; the misses found must equal
       ``tests/cases/pick_misses.toml``. On the 15-site drawing it lists one: CLK->yF rise at
       [6][0], where the state with bT high is 1.19 ps (0.36%) later than the state picked at the
       middle
     - holds at tt with its listed miss (ss and the grid's edges between the corners are not run)
   * - F-5
     - dr_and2_1's pins cost the router 31 iterations
     - every pin reaching two met1 tracks on its own (``tests/test_pinaccess.py``, DR-5); no
       joining met1 around another pin; the test block's detailed route within
       ``BLOCK_ROUTE_ITERATIONS_MAX`` (5) iterations, the last clean
       (``test_the_routed_block_converges_within_its_iterations``, with cases at and just past the
       bound). dr_and2_1 redrawn: the block routes in 4 iterations (29, 7, 10, 0) and its route
       step takes 5 s, against 31 iterations and 141 s on this machine before
       (doc/test_block.md, doc/dr_and2_1_layout.md). dr_xor2_1, drawn by the same rules on 14
       sites, gives every pin two tracks on its own li1 (``zedrail pinaccess``); it joins the test
       block with its timing views
     - holds (pytest in ``make test``)
   * - F-6
     - the drawn dr_and2_1 is unbalanced where both rails share
     - the foot, its CLK poly and the precharge of each rail drawn twice, once beside each output,
       as mirror images (a single foot on the centre line does not fit: the F rail has two more
       pull-down devices than the T rail); the extracted spread at tt and ss; the rail pairs' pin
       capacitances in the Liberty. ``make layout-doc``: spread 1.33% and 1.31% with domino
       inputs (2.29% before), 2.04% and 2.02% with early inputs (3.93%); dT/dF and nT/y within
       the bound. The tt Liberty: aT 2.70, aF 2.48 fF; bT 4.08, bF 2.97 fF (bT's join crosses the
       cell beside the VGND rail, bF's gates are neighbours)
     - open: the spread misses its goal of 1% and the pairs' pin capacitances miss 2%. Netlist
       edits place the cause in bT's join, which couples bT to the precharged f and x by about
       0.2 fF more than bF: 0.35 fF added between bF and x brings the three spreads to 0.16%,
       0.72% and 1.0% (doc/dr_and2_1_layout.md). The cell is 15 sites against the goal of 14.
       dr_xor2_1 meets both goals on 14 sites (``make layout-doc`` at 0b92912): its two halves
       mirror each other about the axis, which carries the CLK line and its contact, and every
       spread is under 1% at tt and ss (0.24% domino, 0.33% real drivers, 0.80% early inputs at
       tt), once xF carries the dummy wiring that balances xT's drops and precharge pfet; its b
       rails' wiring is 0.83 and 0.81 fF, its a rails' 0.34 and 0.34 fF (pin capacitances come with
       its Liberty)
   * - F-7
     - documents behind the cells
     - dr_and2_1's layout and circuit-study notes say what has landed; the targets that write
       documents name a commit of a clean tree and refuse a changed one, listing its files
       (``zedrail.provenance``, ``tests/test_provenance.py``); the kit comparison and the test
       block's figures regenerated at a clean commit
     - holds
   * - F-8
     - the ring divider's NAND latch cannot hold return-to-zero inputs
     - NOR latches; the shuttle's frequency and duty-cycle row, which a NAND variant must fail
     - open: the shuttle macro (step 12)
   * - F-9
     - the per-cell budget shares did not close
     - each part's share as runs times measured seconds, and its time on 8 and 2 cores in "CI
       time by part"
     - holds for the parts built; the register's and the macro's come with them
   * - F-10
     - a step-rule test only on the diagonal hides the hard entries
     - the F-1 test covers the four corner entries and the middle, delays, slews and energies
     - holds
   * - F-11
     - the race row cannot skew a register against itself
     - the register's own qF replayed onto D, advanced by d; its just-past case at the margin plus
       1 ps
     - open: dr_dfxtp_1 (step 8)
   * - F-12
     - one input set cannot serve signoff and the benches
     - ``tests/test_library.py``: dr_and2_1's legal set (9 states of its four rails, the spacer
       among them) and valid set (4), both derived from its rail pairs, neither typed
     - holds
   * - F-13
     - an inner label can name the wrong net unnoticed
     - ``tests/test_labels.py`` (``src/zedrail/views/labels.py``): each cell's layout is extracted
       by KLayout without its texts and matched to the CDL by topology, the supplies pinned by
       position; every label must sit on the schematic net its layout net matches, and no text
       on two nets. An ambiguous match fails. dF labelled x and aT's met1 labelled nT (test
       inputs) fail it; every cell's labels pass
     - holds (pin boxes are not judged, only texts)
   * - F-14
     - the characteriser's energies are not converged at today's step
     - the static power of the states before and after an edge is the mean over the run's flat
       opening and over the last tenth of its window, instead of one row at each end: once a
       node's time constant is far below the step, ngspice's trapezoidal rule leaves the supply
       current alternating from row to row (plus and minus 92 nW about 0.06 nW in dr_and2_1's
       settled state). CLK->yT evaluate energy at [0][6]: 13.149 fJ as built, 14.334 fJ at a
       tenth of that step; 14.334 fJ with the new rule and 14.327 fJ at a tenth of it. The F-1
       test holds energies within 1% or 0.1 fJ
     - holds
   * - F-15
     - signoff cannot judge this register's setup and hold
     - the project's own bench: capture at the stated setup and hold, failure 30% short of them,
       at both corners
     - open: dr_dfxtp_1's timing views (step 8a)

CI time (DR-8, P-13)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 10 25 15

   * - run
     - cores
     - ``.ci/run`` wall time
     - budget
   * - ``.ci/run`` on a clean clone of commit 8d9a24e with the shared copy beside it, empty HOME
       (dr_xor2_1 drawn on 14 sites, its margins signed off on its extracted netlist; awaiting
       its timing views)
     - 8
     - 463 s (make 117 s, make test 341 s)
     - 20 min
   * - the same under ``taskset -c 0,1``
     - 2
     - 720 s (make 203 s, make test 511 s)
     - 60 min
   * - ``.ci/run`` on a clean clone of commit b141c8c with the shared copy beside it, empty HOME
       (dr_and2_1 redrawn on 15 sites; the block routes in 4 iterations)
     - 8
     - 481 s (make 160 s, make test 313 s)
     - 20 min
   * - the same under ``taskset -c 0,1``
     - 2
     - 833 s (make 321 s, make test 504 s)
     - 60 min
   * - ``.ci/run`` on a clean clone of commit 9494d72 with the shared copy beside it, empty HOME
       (comments only since 8cb7cff)
     - 8
     - 653 s (make 281 s, make test 363 s)
     - 20 min
   * - the same under ``taskset -c 0,1``
     - 2
     - 1204 s (make 634 s, make test 562 s)
     - 60 min
   * - ``.ci/run`` on a clean clone of commit e24a233 with the shared copy beside it, empty HOME
       (the characteriser's step rule, the just-past cases by part, the corner-entry pick, step
       rule and label tests)
     - 8
     - 612 s (make 268 s, make test 335 s)
     - 20 min
   * - the same under ``taskset -c 0,1``, of commit 8cb7cff (four module docstrings since e24a233)
     - 2
     - 1200 s (make 605 s, make test 588 s)
     - 60 min
   * - ``.ci/run`` on a clean clone of commit 4ff139d with the shared copy beside it, empty HOME
       (make runs two recipes at once; the margins command runs its three parts at once)
     - 8
     - 1000 s (make 481 s, make test 508 s)
     - 20 min
   * - the same under ``taskset -c 0,1``, of commit 1764a79 (the review table only since 4ff139d)
     - 2
     - 2381 s (make 1499 s, make test 870 s)
     - 60 min
   * - the same, of commit ea23d3b (two recipes at once in make only)
     - 8
     - 1168 s (make 517 s, make test 641 s)
     - 20 min
   * - the same, of commit 1248a70 (one recipe at a time): past its budget
     - 8
     - 1215 s (make 600 s, make test 603 s)
     - 20 min
   * - the same, of commit e2e690d
     - 8
     - 1185 s (make 544 s, make test 632 s)
     - 20 min
   * - ``.ci/run`` on a clean clone of commit dcb95cb with the shared copy beside it, empty HOME
       (dr_and2_1's timing views: its characterisation at both corners in make, and the routed
       block with six dr_and2_1)
     - 8
     - 1089 s (make 520 s, make test 558 s)
     - 20 min
   * - the same under ``taskset -c 0,1``, of commit d998a4f (one test file's cases rewritten)
     - 2
     - 2381 s (make 1391 s, make test 981 s)
     - 60 min
   * - ``.ci/run`` on a clean clone of commit 7f36ddf with the shared copy beside it, empty HOME
       (dr_and2_1 drawn: its margins, faults and the benches' tests on its extracted netlist)
     - 8
     - 671 s (make 98 s, make test 564 s)
     - 20 min
   * - the same under ``taskset -c 0,1``, of commit 4269ce9 (one test folded into another)
     - 2
     - 983 s (make 103 s, make test 871 s)
     - 60 min
   * - ``.ci/run`` on a clean clone of commit f089f75 with the shared copy beside it, empty HOME
       (``make``, then ``make test``, which no longer characterises again)
     - 8
     - 303 s (make 93 s, make test 202 s)
     - 20 min
   * - the same under ``taskset -c 0,1``
     - 2
     - 383 s (make 102 s, make test 271 s)
     - 60 min
   * - ``.ci/run`` on a clean clone of commit b131d37 with the shared copy beside it, empty HOME
       (with dr_and2_1's benches: the study tests in pytest and signoff/schematics.toml)
     - 8
     - 320 s (make test 311 s)
     - 20 min
   * - the same under ``taskset -c 0,1``, of commit c4b6a69 (one more pytest case)
     - 2
     - 399 s (make test 387 s)
     - 60 min
   * - ``.ci/run`` on a clean clone of commit 7dc7cf6 with the shared copy beside it, empty HOME
       (with the routed test block)
     - 8
     - 85 s (make test 81 s)
     - 20 min
   * - the same under ``taskset -c 0,1``
     - 2
     - 73 s (make test 70 s)
     - 60 min
   * - ``.ci/run`` on a clean clone of commit 497c8e1 with the shared copy beside it, empty HOME
     - 8
     - 56 s (make test 52 s)
     - 20 min
   * - the same under ``taskset -c 0,1``
     - 2
     - 55 s (make test 51 s)
     - 60 min
   * - ``.ci/run`` on a clean clone of commit e03bc0a with the shared copy beside it, empty HOME
     - 8
     - 14 s (make test 10 s)
     - 20 min
   * - the same under ``taskset -c 0,1``
     - 2
     - 14 s (make test 10 s)
     - 60 min
   * - ``.ci/run`` on a clean clone of commit 58db7d7, empty HOME (an earlier issue)
     - 8
     - 22 s (make test 15 s)
     - 30 min (then)
   * - the same under ``taskset -c 0,1``
     - 2
     - 27 s (make test 19 s)
     - 90 min (then)

Every run ended in SIGNOFF OPEN, each failing item on the pending list. In the runs of 497c8e1 and
e03bc0a the clone had the shared copy beside it, so lock ran and passed; in those of 58db7d7 it had
none, and lock was not applicable. From 497c8e1 on, make test characterises both corners (about
6 s a corner for inv_1, and about 5 s a corner to read the kit's Liberty) and runs the
characteriser's ngspice tests; each issue re-times the runs. From b131d37 on, make test also runs the
domino benches: pytest, study tests included, took 95 s on 8 cores and 167 s on 2, and
signoff/schematics.toml's spec and faults checks 30 s and 45 s on 8 cores, 27 s and 29 s on 2
(SIGNOFF PASS, the keeper-cut fault caught). From f089f75 on, ``.ci/run`` runs ``make`` before
``make test``; on that clone a second ``make`` took 7 s and ran no ngspice and no flow, and
``signoff run signoff/zedrail.toml`` then ended in SIGNOFF OPEN with no ERROR. From 7f36ddf on,
the domino benches simulate dr_and2_1's extracted netlist: pytest took 257 s on 8 cores and 479 s
on 2 (most of it the benches' tests, each run on the "rc" netlist), and signoff's spec and faults
checks 121 s and 168 s on 8 cores, 150 s and 231 s on 2; the faults check now plants the
keeper cut and the rail swap in the drawing. From dcb95cb on, make characterises dr_and2_1 at both
corners (253 s of the 520 s of make on 8 cores, 873 s of 1391 s on 2) and routes it in the block
(the flow 222 s on 8 cores, 472 s on 2, most of it the detailed router's 31 iterations). The
8-core runs took 1089 s to 1215 s, the last past its 20 minutes: the same commit's parts varied
by up to a minute between runs (characterisation 253 s to 330 s). Two changes brought it to
1000 s at 4ff139d: make runs two recipes at once, so that the characterisation and the block's
flow overlap, and the margins command, which signoff's spec check and the keeper-cut fault run at
both corners, runs its three parts at once (spec 128 s to 79 s, faults 168 s to 135 s). On 2
cores the overlap gains nothing (make 1499 s against 1391 s before it), and the run stays within
its 60 minutes. Tried and not kept: a shorter settling before each input edge (0.5 ns instead of
2 left the input arcs' energy 4% high; the template says where), and one pool for both corners'
jobs (285 s against 253 s for two pools). From e24a233 on, a run's step follows its output edge
and the decks use KLU (F-1): a corner took 65 s and 56 s on 8 cores and 191 s and 205 s on 2,
and pytest 153 s and 225 s with its just-past cases by part (F-2); the 8-core run took 612 s and
the 2-core run 1200 s. The router's passes at dr_and2_1's pins (DR-5, F-5) are the largest part
left that does no measuring. With dr_and2_1 redrawn (F-5) the block's detailed route takes 4
iterations, its step 6.7 s on 8 cores and 15.9 s on 2, and the CI of b141c8c took 481 s and 833 s.



CI time by part
~~~~~~~~~~~~~~~

The parts of the first two runs of the table above (8d9a24e), each against its share of the 60
minutes on 2 cores (the plan's budget table), and what dr_xor2_1 added to them.
The characterisation and the block's flow run side by side in ``make``, and signoff runs its
checks at once, so a part's wall time includes its neighbours' load.

.. list-table::
   :header-rows: 1
   :widths: 26 11 11 20 32

   * - part
     - 8 cores
     - 2 cores
     - share on 2 cores
     - dr_xor2_1's part
   * - characterisation, tt and ss (inv_1 and dr_and2_1, 11 jobs a corner)
     - 56 s, 40 s
     - 103 s, 78 s
     - 15 min, every cell
     - none yet: it awaits its timing views; about 5 min on 2 cores once it has them (some 490
       runs a corner at about 0.5 CPU-s)
   * - test block, place and route (beside the characterisation)
     - 63 s
     - 56 s
     - 6 min, with the macro
     - none yet; the detailed route takes 3.6 s and 7.4 s
   * - pytest, 1078 tests
     - 162 s
     - 205 s
     - 3 min for the just-past cases, 10 min with the rest
     - its just-past cases and keeper cuts 81 CPU-s at tt (dr_and2_1's 110), run outside CI
   * - signoff's spec (margins and one rail of both domino cells, two corners)
     - 54 s
     - 134 s
     - 8 min, three cells
     - about half of it
   * - signoff's faults (two keeper cuts, four swaps, the tap strap)
     - 119 s
     - 166 s
     - 10 min with the other checks
     - its keeper cut and two swaps
   * - signoff's other checks, at once with spec and faults
     - 2 to 30 s each
     - up to 134 s (arcs)
     - in the 10 min above
     - its drawn checks, a few seconds

Two domino cells take some 12 of the 60 minutes on 2 cores today; dr_xor2_1's characterisation
will add about 5, which leaves the register, the six static cells and the macro's rows over 40.

Cases from the second reading
-----------------------------

Cases found by reading the plan and the specification a second time, without simulation. Each entry
says whether the case held for the plan, what the project does about it, and where that stands.

Case 1: dr_and2_1 loads aT with twice the gates of aF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*Held.* Counting gates in yT = aT.bT and yF = aF.(bT + bF) + aT.bF: aT drives two devices, aF one,
bT and bF two each. Dummies with their gates tied off balance only the dynamic nodes, so whenever
a = 1 the driving cell charges one more gate than when a = 0, every cycle. A side-channel bench that
drives the inputs from ideal sources does not see that charge, since the sources deliver it.

Rule for dr_and2_1 (its cell is not drawn yet): every input rail carries the same number of gates.
aF gets a dummy nfet whose gate is aF (source and drain tied off), so aT, aF, bT and bF each load two
gates. The side-channel benches drive the inputs through real dual-rail cells and count those
drivers' supply charge with the cell under test.

State: built. The circuit study put the dummy (XDA, gated by aF) from dT to VPWR rather than
with its ends tied off, so that dT takes the diffusion dF's second pull-down device gives dF; the
drawn cell holds it at the end of the pull-down row, and every input rail loads two gates there.
The study's "real drivers" bench counts the driving stages' charge (doc/dr_and2_1_layout.md); the
side-channel study's benches are on the pending row for that study.
