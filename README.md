# imsep

imsep extracts process variation from the ASAP7 kit's model files and writes statistical Liberty that OpenSTA can time. It follows "Extraction of Device Variation Using Circuit Variation Analysis" (Mattausch): corner models are turned into shifts of four BSIM-CMG parameters, die-to-die and within-die variation are separated with matching circuits, and the cells get NLDM tables with LVF sigma tables. Every number comes from our own ngspice runs of the kit's models and cell netlists.

The design is described in `doc/` and the current results in `reports/`.

## Commands

| Command | What it does |
|---|---|
| `make` | installs what is missing (a virtual environment in `build/venv`) and builds the default sample, the AO group in R at tt_25c and tt_125c, into `build/lib/` |
| `make test` | the unit tests, the same sample build and `signoff run signoff/imsep.toml`, as CI runs them |
| `make release` | characterises every built group and flavour into `lib/` |
| `make reports` | runs signoff on the committed libraries and writes `reports/nldm.md` from it |

`imsep cells --group AO --flavour R --corner tt_25c --corner tt_125c --out build/lib` runs one group by hand, and `--jobs N` sets the number of ngspice workers (default all cores).

## Tools the project needs

- ngspice 45 with the kit's `bsimcmg.osdi`, OpenSTA (`sta`) and Yosys, on PATH.
- The ASAP7 kit under `$PDK_ROOT/asap7` (model cards, OSDI model and the cell netlists) and its LEF under `$FLOW_HOME/platforms/asap7/lef` for cell areas.
- `signoff`, the sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- Python 3.11 with the packages of `pyproject.toml`, installed by `make`. All of them are served by PyPI, including liberty-parser, which the tests use to read every written library back.

## What CI rebuilds

CI rebuilds the AO group in R at both corners into `build/lib/` and signoff's `rebuilt` check holds it to the committed `lib/` files. The other committed libraries (the INVBUF group in R, L and SL and the AO group in L and SL) are written by `make release` and are not rebuilt in CI. Signoff still simulates every cell of every committed library again in its `logic` and `arcs` checks and compares the tt_25c tables with the kit's own.

## Layout

| Path | Holds |
|---|---|
| `imsep/` | the Python package (`kit`, `spice`, `pool`, `cells`, `nldm`, `liberty`, `report`, `cli`) |
| `decks/` | SPICE deck templates with `${name}` placeholders |
| `config/` | cells and their functions, and the Liberty header facts of the kit |
| `lib/` | release Liberty by group, flavour and corner, generated and committed |
| `reports/` | short generated reports |
| `signoff/` | signoff configuration, the locked limits and the open list `signoff/pending` |
| `doc/` | the design review table |
| `tests/` | pytest tests, `cases/` for inputs we write, `fixtures/` for files from elsewhere, `faults/` for planted patches |
