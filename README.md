# zedrail

A Python package and a 12-track standard-cell library for SKY130 that draws, describes and
characterises dual-rail domino gates with keepers (the ASIC form of the dynamic differential logic of
partial-DDL designs), and builds a shuttle macro to bring them up in silicon.

So far the library holds the template, our own PCells, `inv_1`, `tap_1` and `fill_1`, their LEF,
Liberty at tt and ss from our own characteriser, an ORFS platform (`platform/zedrail12t`) and a
routed test block of every row cell. `dr_and2_1` is drawn (`doc/dr_and2_1_layout.md`) on the
circuit its study chose (`doc/dr_and2_1_study.md`); its dynamic margins are signed off on its
extracted netlist, it has Liberty and a Verilog model with precharge and evaluate paths, it routes
in the test block, and `doc/kit_comparison.md` sets it beside the kit's and2_1. `dr_xor2_1` is
drawn (`doc/dr_xor2_1_layout.md`) on the circuit its study chose (`doc/dr_xor2_1_study.md`), and
its dynamic margins are signed off on its extracted netlist; it awaits its timing views, so the
characteriser, the Verilog writer and the test block leave it out. Everything not built yet is a
row of `signoff/pending`, which `make test` prints.

## On a fresh machine

    make          # installs the package (pip install -e .) and builds every view signoff
                  # compares: GDS, LEF, Liberty of each corner, the Verilog specify delays, the
                  # platform's and the test block's generated files; routes the test block. A
                  # second make on a built tree runs no ngspice and no flow
    make lib      # Liberty alone (JOBS=N ngspice processes at once; default: the core count)
    make block    # places and routes the test block with ORFS into build/block (see below)
    make views    # copies what was built into cells/, lef/, lib/, platform/ and block/ (the
                  # committed views)
    make test     # the test block, pytest, then the sign-off run; prints signoff/pending
    make study    # each domino cell's circuit study: its tables in doc/CELL_study.md

The targets that write documents (`make study`, `make layout-doc`, `make compare`, `make
block-doc`) name the commit they ran at and refuse a tree that differs from it, listing the
changed files, so that every figure in doc/ can be made again from a commit.

`.ci/run` does the same with an empty HOME, after checking that the tools it calls are present.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). `make test` runs
  `signoff run signoff/zedrail.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means every failing item is on `signoff/pending`. `make test`
  accepts PASS and OPEN and fails on FAIL or ERROR. A domino cell whose circuit is chosen but not
  yet drawn is judged on its schematic in a second configuration of kind models, with the
  locked rows restated; no cell is in that state now.
- Python 3.10 or newer with the `klayout`, `numpy` and `liberty-parser` modules (installed by
  `make setup`), and pytest. Liberty is read and written only through liberty-parser.
- ngspice (one thread a process), which the characteriser runs.
- The SKY130 kit under `$PDK_ROOT` (`sky130A`): signoff's checks read it; the characteriser takes
  its models (`libs.tech/combined`) and, from the kit's Liberty of the same corner, its thresholds,
  transition limit and each drive's grid (the kit inverter of that drive).
- OpenROAD-flow-scripts at `$FLOW_HOME` with its sky130hd platform, OpenROAD (`openroad`, `sta`)
  and KLayout, for the test block; GNU `time` (Debian's package `time`, which `.ci/run` installs
  when it is missing) records the flow's wall time.

## Adding a cell

A cell is three things: its folder `cells/<cell>/` (the hand-written CDL and Verilog model, and the
LEF that `make views` writes), its generator (`draw_<family>` in `src/zedrail/cells/<family>.py`)
and its description in `src/zedrail/library.py`. The description gives the cell's kind (static,
domino, register, tap or fill), its ports in netlist order, the Liberty function of each output,
and for a domino cell its clock, rail pairs, dynamic nodes, the net pairs whose wiring must match
and the candidates of its circuit study, and the kit cell it is compared with. The generators, the
characteriser, the benches, the test block, the kit comparison and the Makefile's per-cell targets
read it. From the rail pairs follow the two input sets, and neither is typed: signoff's legal set
(no pair with both rails high, so the spacer is legal) and the benches' valid set (exactly one rail
of each pair high). The cell's `[[cell]]` entry in `signoff/zedrail.toml` must agree with the
description, which `tests/test_library.py` checks for every described cell.

## Layout of the repository

| path | what |
|---|---|
| `src/zedrail/template.py` | the 12-track template: every number, with its rule or reason |
| `src/zedrail/library.py` | the description of every cell |
| `src/zedrail/netlist.py`, `waves.py`, `corners.py` | what the characteriser and the benches share: the .subckt reader, the reader of ngspice's waveforms, and the corners of the locked configuration with the kit's models |
| `src/zedrail/tech.py` | the kit's layer numbers and the design rules the PCells use, by rule name |
| `src/zedrail/pinaccess.py` | the landings of each signal pin on the li1 track grid, placed and flipped (`zedrail pinaccess`); every pin needs landings on two met1 tracks |
| `src/zedrail/pcells/` | our PCells on klayout.db: `mos.py` (devices, series stacks, keepers, and rows of devices of their own widths on one notched diffusion), `contacts.py`, `wells.py` |
| `src/zedrail/cells/` | cell generators (`frame.py`: the outline, rails, wells, implant and hvtp bands all share, and the check that refuses a frame breaking the template; `wiring.py`: the li1 columns, mcons, met1 wires and gate pads that the domino cells draw with) |
| `src/zedrail/views/` | the CDL's pin directions and devices, the LEF writer and its antenna areas, and the label check (`labels.py`: each label on the schematic net that its layout net matches) |
| `src/zedrail/char/` | the characteriser: jobs, ngspice decks, measurements, Liberty writer, Verilog delays |
| `src/zedrail/study/` | the domino benches (keeper, charge sharing, hold, one rail, supply charge), the netlist edits they apply, and the circuit study |
| `benches/<cell>/` | the topologies each domino cell's circuit study set beside its chosen `cells/<cell>/<cell>.cdl` |
| `cells/<cell>/` | every committed view of a cell: the hand-written CDL, the Verilog (its `specify` block written by `zedrail verilog`) and the LEF written from the drawn GDS by `make views` (signoff compares it with a rebuild) |
| `lef/` | the SITE's LEF, `zr12t.lef` |
| `lib/` | Liberty of each corner, written by `make views` from `make lib` (committed; compared likewise) |
| `src/zedrail/platform.py`, `platform/zedrail12t/` | the ORFS platform: `config.mk`, `tapcell.tcl` and `lef/zedrail_12t.lef` generated (committed, compared likewise); `setRC.tcl` and the two step hooks hand-written |
| `src/zedrail/block.py`, `block/` | the test block: its netlist, SDC and ORFS `config.mk` generated (committed, compared likewise); the dont_touch hook and the check_antennas script hand-written |
| `signoff/` | `zedrail.toml`, the locked `zedrail.limits.toml`, `compare.toml` (the kit comparison's extraction) and `pending` |
| `doc/test_block.md` | the routed test block's figures, written by `make block-doc` |
| `doc/kit_comparison.md` | our cells beside the kit's, written by `make compare` |
| `doc/dr_and2_1_layout.md` | dr_and2_1's drawing: placement, pins, width, and the extracted wiring and margins beside the schematic's; tables written by `make layout-doc` |
| `doc/dr_and2_1_study.md` | dr_and2_1's circuit study: candidates, figures at tt and ss, the choice, sizes, the layout match it needs; tables written by `make study` |
| `doc/dr_xor2_1_layout.md`, `doc/dr_xor2_1_study.md` | the same for dr_xor2_1 |
| `doc/design_review.rst` | the design review's findings, the test or run that shows each fix, and the CI times |
| `tests/` | pytest; `tests/cases` holds test inputs written here (CDL files, layout variants, the domino rows' just-past cases in `variants/`) |

Built files go to `build/` and are never committed: `build/gds/<cell>.gds`, the view tree's
`build/cells/<cell>/<cell>.lef` and `build/lef/zr12t.lef`,
`build/extracted/` (the netlists `signoff extract` writes), `build/char/` (one folder a job, with
its deck, log and waveforms), `build/lib/`, `build/verilog/`, `build/platform/`, `build/blocksrc/`,
`build/block/` (the flow's work folder `orfs/`, and `6_final.odb`, `.def`, `.v`, `.gds`, the logs,
the antenna log, `pin_access.txt` and `report.md`).

## Commands

Each step of the Makefile is a `zedrail` command (`zedrail -h` lists them, `zedrail STEP -h`
gives a step's options), so a step can be run alone: one cell's GDS, LEF or Liberty, a kit cell
characterised beside ours, the test block's files, or a domino bench on a given netlist.

## Characterisation

A job is one arc of one cell at one corner, or one cell's leakage states: one ngspice process (one
thread) that loads the models once and runs every point in one session, in its own folder under
`build/char/CORNER/CELL/`. A corner's plan holds at most 100 jobs and the characteriser prints its
count; `-j` sets how many run at once; nothing is limited by time. A run whose output has not
settled at the end of its window runs again with its settling time doubled, in a further ngspice
process of the same job folder, at most twice (`CHAR_RERUNS`, `CHAR_RERUN_FACTOR`), and is then
refused; the kit's xor2_1 at ss needs one such re-run for its largest loads. A run's largest time
step follows its output edge, a share of the edge the kit inverter of the same drive makes into
the run's load, with a floor (`CHAR_STEP_EDGE_SHARE`, `CHAR_STEP_PS_MIN`), and the decks run
ngspice's KLU solver; `tests/test_char_step.py` holds the figures within 0.5% or 0.5 ps (energies
1% or 0.1 fJ) of a run at a tenth of the step. The tables are cell_rise,
cell_fall, rise_transition and fall_transition on the kit's 7 x 7 grid of the same drive and
corner, internal energy per arc, leakage per input state and input capacitance; a delay is that of
the slowest side state. The definitions of energy, leakage, capacitance, max_capacitance and
max_transition are in the docstrings of `char/measure.py` and `char/limits.py`. The kit's Liberty
has no tap or fill cell; tap_1 and fill_1 are in ours as its decap cells are in the kit's: area and
supply pins, no timing.

## Domino benches

`zedrail margins` and `zedrail onehot` are the benches signoff runs as `command` benches for
each domino cell, at each corner: one ngspice session a bench and corner, driven through its pipe
so that the hold search can choose its next run while the models stay loaded. The netlist is an
argument (the CDL until the cell is drawn, then the extracted one), and every figure is computed
from the waveforms, never by a `.meas`; the definitions are in `doc/dr_and2_1_study.md` and the
docstrings of `study/bench.py`. A bench can edit the netlist it simulates (`--edit`), which is
how the study measures the wiring sensitivity and how each row's just-past case and its twin
(`tests/cases/variants/`) are applied to whichever netlist is current.

## The ORFS platform and the test block

`platform/zedrail12t` is an ORFS platform of the library: use it with `PLATFORM = zedrail12t` and
`PLATFORM_HOME = <this project>/platform`, after `make gds`. It reads the kit's tech LEF,
make_tracks.tcl, pdn.tcl (met1 follow-pins 0.48 wide on the cell rails), fastroute.tcl, setRC.tcl,
KLayout tech and RC rules from `$FLOW_HOME/platforms/sky130hd`, and copies none. SC_LEF is one file,
the SITE first; PLACE_SITE is the template's site; `tapcell.tcl` places tap_1 as tap and endcap at
the template's distance; FILL_CELLS is fill_1; LIB_FILES is our tt Liberty; GDS_FILES our drawn
cells.

The stock flow assumes cells the library does not have yet. Until they land, these steps are off,
each by a setting in `platform/zedrail12t/config.mk` that gives its reason, and each comes back on
when its cell does:

| step | off by | reason | back with |
|---|---|---|---|
| synthesis, tie fan-out repair | `SYNTH_NETLIST_FILES` in the design; `SKIP_REPAIR_TIE_FANOUT` | no tie cell | conb_1 |
| repair_design in the resize step | `PRE_RESIZE_TCL` hook `no_buffer_resize.tcl` | no buffer: RSZ-0022 "no buffers found" | buf_4 |
| timing repair, timing-driven placement, port buffering | `SKIP_INCREMENTAL_REPAIR`, `SKIP_CTS_REPAIR_TIMING`, `GPL_TIMING_DRIVEN=0`, `DONT_BUFFER_PORTS`, `REMOVE_ABC_BUFFERS` | they insert, resize or remove buffers | buf_4 |
| clock_tree_synthesis | `PRE_CTS_TCL` hook `no_clock_buffer_cts.tcl` | no clock buffer: RSZ-0110 | clkbuf_8 |
| antenna repair | `SKIP_ANTENNA_REPAIR*` | no diode cell; check_antennas still runs on the routed block and any violation fails `make block` | a diode cell, if one is needed |

The test block (`block/`, generated by `zedrail block` from the template) is a structural netlist
that instantiates every row cell the flow does not place itself: 360 inv_1 in two trunks that fan
out to four branches each, ten ports; the flow adds tap_1 and fill_1. Every instance is dont_touch
from the power-grid step on. `make block` runs ORFS on it (`NUM_CORES=$(JOBS)`, ORFS's steps one
after another) into `build/block/orfs`, runs OpenROAD's check_antennas on the final database and
fails on any violation, reads from that database the access points the detailed router kept for each
master pin (`src/zedrail/odb_access_points.py`, run by OpenROAD's Python), and prints
`build/block/report.md` (rows, sites, utilisation, detailed-route violations by iteration, the
router's pin-access summary, antennas, the flow's and the route step's time, and the access points
of each master pin with the met1 tracks they sit on). The route reads the committed platform and
block files; the block's GDS is re-streamed from the cells' GDS whenever one of them changes, so a
cell fault reaches signoff's routed LVS. signoff's `[routed]` checks that the block uses every row
cell as now drawn and that its GDS passes DRC and LVS with each transistor's body;
`tests/test_block.py` checks that its masters are exactly the row cells (design review DR-4). A cell
drawn before its Liberty and Verilog delays is on `AWAITING_TIMING_VIEWS` in `zedrail.cells`, and
the block, the characteriser and `zedrail verilog` leave it out until then (its routed `uses` item
is pending, as are its logic, liberty and arcs items). The tap-strap fault
(`tests/cases/faults/tap_strap_cut.patch`) must fail routed's LVS.
