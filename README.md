# zedrail

A Python package and a 12-track standard-cell library for SKY130 that draws, describes and
characterises dual-rail domino gates with keepers (the ASIC form of the dynamic differential logic of
partial-DDL designs), and builds a shuttle macro to bring them up in silicon.

So far the library holds the template, our own PCells, `inv_1`, `tap_1` and `fill_1`, their LEF,
and Liberty at tt and ss from our own characteriser; everything not built yet is a row of
`signoff/pending`, which `make test` prints.

## On a fresh machine

    make          # installs the package (pip install -e .) and builds every view: GDS, LEF,
                  # Liberty of each corner, the Verilog specify delays
    make lib      # Liberty alone (JOBS=N ngspice processes at once; default: the core count)
    make views    # copies what was built into lef/, lib/ and cells/ (the committed views)
    make test     # pytest, then the sign-off run; prints signoff/pending

`.ci/run` does the same with an empty HOME, after checking that the tools it calls are present.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). `make test` runs
  `signoff run signoff/zedrail.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means every failing item is on `signoff/pending`. `make test` accepts
  PASS and OPEN and fails on FAIL or ERROR.
- Python 3.10 or newer with the `klayout`, `numpy` and `liberty-parser` modules (installed by
  `make setup`), and pytest. Liberty is read and written only through liberty-parser.
- ngspice (one thread a process), which the characteriser runs.
- The SKY130 kit under `$PDK_ROOT` (`sky130A`): signoff's checks read it; the characteriser takes
  its models (`libs.tech/combined`) and, from the kit's Liberty of the same corner, its thresholds,
  transition limit and each drive's grid (the kit inverter of that drive).

## Layout of the repository

| path | what |
|---|---|
| `src/zedrail/template.py` | the 12-track template: every number, with its rule or reason |
| `src/zedrail/tech.py` | the kit's layer numbers and the design rules the PCells use, by rule name |
| `src/zedrail/pcells/` | our PCells on klayout.db: `mos.py`, `contacts.py`, `wells.py` |
| `src/zedrail/cells/` | cell generators (`frame.py`: the outline, rails, wells, implant and hvtp bands all share, and the check that refuses a frame breaking the template) |
| `src/zedrail/views/` | the CDL reader, the LEF writer and its antenna areas |
| `src/zedrail/char/` | the characteriser: jobs, ngspice decks, measurements, Liberty writer, Verilog delays |
| `cells/<cell>/` | hand-written CDL and Verilog; the Verilog's `specify` block is written by `zedrail verilog` |
| `lef/` | LEF written by `make views` from the drawn GDS (committed; signoff compares it with a rebuild) |
| `lib/` | Liberty of each corner, written by `make views` from `make lib` (committed; compared likewise) |
| `signoff/` | `zedrail.toml`, the locked `zedrail.limits.toml`, and `pending` |
| `doc/design_review.rst` | the design review's findings, the test or run that shows each fix, and the CI times |
| `tests/` | pytest; `tests/cases` holds test inputs written here (CDL files, layout variants) |

Built files go to `build/` and are never committed: `build/gds/<cell>.gds`, `build/lef/`,
`build/extracted/` (the netlists `signoff extract` writes), `build/char/` (one folder a job, with
its deck, log and waveforms), `build/lib/`, `build/verilog/`.

## Commands

    zedrail gds [CELL ...]     flat GDS in build/gds
    zedrail lef [CELL ...]     LEF from the drawn GDS and the CDL (--out lef/ or build/lef)
    zedrail cells              the cells the package draws
    zedrail liberty [--corner C] [-j N] [CELL ...]
                               Liberty of each corner of the locked configuration, from ngspice
                               runs on build/extracted/CELL.spice; a kit cell (sky130_fd_sc_hd__inv_1)
                               too, after `signoff extract signoff/zedrail.toml CELL`, to set ours
                               beside the kit's (--name names the library)
    zedrail verilog [CELL ...] each cell's Verilog with specify delays from the tt Liberty

## Characterisation

A job is one arc of one cell at one corner, or one cell's leakage states: one ngspice process (one
thread) that loads the models once and runs every point in one session, in its own folder under
`build/char/CORNER/CELL/`. A corner's plan holds at most 100 jobs and the characteriser prints its
count; `-j` sets how many run at once; nothing is limited by time. The tables are cell_rise,
cell_fall, rise_transition and fall_transition on the kit's 7 x 7 grid of the same drive and
corner, internal energy per arc, leakage per input state and input capacitance; a delay is that of
the slowest side state. The definitions of energy, leakage, capacitance, max_capacitance and
max_transition are in the docstrings of `char/measure.py` and `char/limits.py`. The kit's Liberty
has no tap or fill cell; tap_1 and fill_1 are in ours as its decap cells are in the kit's: area and
supply pins, no timing.
