# zedrail

A Python package and a 12-track standard-cell library for SKY130 that draws, describes and
characterises dual-rail domino gates with keepers (the ASIC form of the dynamic differential logic of
partial-DDL designs), and builds a shuttle macro to bring them up in silicon.

So far the library holds the template, our own PCells, `inv_1`, `tap_1` and `fill_1`; everything
not built yet is a row of `signoff/pending`, which `make test` prints.

## On a fresh machine

    make          # installs the package (pip install -e .) and builds every view: GDS, LEF
    make test     # pytest, then the sign-off run; prints signoff/pending

`.ci/run` does the same with an empty HOME, after checking that the tools it calls are present.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). `make test` runs
  `signoff run signoff/zedrail.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means every failing item is on `signoff/pending`. `make test` accepts
  PASS and OPEN and fails on FAIL or ERROR.
- Python 3.10 or newer with the `klayout` and `numpy` modules (installed by `make setup`), and pytest.
- The SKY130 kit under `$PDK_ROOT` (`sky130A`), which signoff's checks read.

## Layout of the repository

| path | what |
|---|---|
| `src/zedrail/template.py` | the 12-track template: every number, with its rule or reason |
| `src/zedrail/tech.py` | the kit's layer numbers and the design rules the PCells use, by rule name |
| `src/zedrail/pcells/` | our PCells on klayout.db: `mos.py`, `contacts.py`, `wells.py` |
| `src/zedrail/cells/` | cell generators (`frame.py`: the outline, rails, wells, implant and hvtp bands all share, and the check that refuses a frame breaking the template) |
| `src/zedrail/views/` | the CDL reader, the LEF writer and its antenna areas |
| `cells/<cell>/` | hand-written CDL and Verilog (with `specify`) |
| `lef/` | LEF written by `make views` from the drawn GDS (committed; signoff compares it with a rebuild) |
| `signoff/` | `zedrail.toml`, the locked `zedrail.limits.toml`, and `pending` |
| `doc/design_review.rst` | the design review's findings, the test or run that shows each fix, and the CI times |
| `tests/` | pytest; `tests/cases` holds test inputs written here (CDL files, layout variants) |

Built files go to `build/` and are never committed: `build/gds/<cell>.gds`, `build/lef/`.

## Commands

    zedrail gds [CELL ...]     flat GDS in build/gds
    zedrail lef [CELL ...]     LEF from the drawn GDS and the CDL (--out lef/ or build/lef)
    zedrail cells              the cells the package draws
