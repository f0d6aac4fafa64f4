# imsep

imsep extracts process variation from the ASAP7 kit's model files and writes statistical Liberty that OpenSTA can time. It follows "Extraction of Device Variation Using Circuit Variation Analysis" (Mattausch): corner models are turned into shifts of four BSIM-CMG parameters, die-to-die and within-die variation are separated with matching circuits, and the cells are to get NLDM tables with LVF sigma tables. Every number comes from our own ngspice runs of the kit's models and cell netlists.

The design is described in `doc/` and the current results in `reports/`. Stage 1 (corner extraction), stage 2 (matching circuits, virtual populations and the separation into within-die sigmas and die-to-die legs, committed in `models/sigmas.toml` for R, L and SL), and the NLDM tables of the INVBUF and AO groups are built. LVF, the rings and timed paths are not yet, so the libraries carry no sigma tables, and `signoff/pending` lists what is open.

## Commands

| Command | What it does |
|---|---|
| `make` | installs what is missing (a virtual environment in `build/venv`) and builds the default sample, the AO group in R at tt_25c, into `build/lib/` |
| `make test` | stage 1 for R afresh into `build/models/`, the stage-2 populations of R into `build/stats/`, the unit tests on every core, the same sample build and `signoff run signoff/imsep.toml`, as CI runs them |
| `make release` | fits the corner cards into `models/` with `reports/corners.md`, simulates the stage-2 populations of every flavour and separates them into `models/sigmas.toml` with `reports/separation.md`, characterises every built group and flavour into `lib/`, and runs the energy-window matrix of each library into `reports/energy_window.csv` |
| `make reports PREVIOUS=REV` | runs signoff on the committed libraries and writes `reports/nldm.md` from it, with each library's internal energy against the one committed at revision REV |

`imsep cells --group AO --flavour R --corner tt_25c --corner tt_125c --out build/lib` runs one group by hand, and `--jobs N` sets the number of ngspice workers (default all cores). `--cell INVx1` limits a run to some cells of the group, and `--library-config` and `--cell-config` name other files in place of `config/liberty.toml` and `config/cells.toml`. Before the first ngspice run, `imsep cells` checks its arguments, both files, the kit netlist and LEF of each cell and the output folder, and an error names the file and key at fault. Each library and its JSON summary are written to a temporary file and renamed into place, so a stopped run leaves the last whole file.

Results are cached in `build/cache/` under a hash of the deck and of every file it includes. Each entry carries a digest of its own values, and an entry that does not read back or whose digest does not match is named on stderr, deleted and simulated again. `--no-cache` reads nothing from the cache and writes every entry afresh. A deck whose analysis asks for more than 10,000,000 points (its span over its largest step, or the points of its sweeps) is refused by name before it runs.

`imsep energy-window --group AO --flavour R --corner tt_25c` runs every edge of the group's cells at 5 ps and the smallest load, once in its own energy window and once in four times it, and replaces those cells' rows of `reports/energy_window.csv` (another file with `--csv`). Each row carries a digest of the decks that made it and of the window rule's own functions and constants, not of the whole text of the modules that hold them, so a moved module or a changed import line leaves every row current. The unit tests fail on a row that is missing or stale for a committed library.

`imsep corners --flavour R --out build/models` fits the FF and SS deltas of PHIG, U0, XL and EOT for the R cards and writes the corner cards. The corner figures are taken on one fin-3 device at L = 20 nm. Ion is taken at abs(Vgs) = abs(Vds) = 0.7 V, and Vth where abs(Id) = 100 nA x Weff/L at abs(Vds) = 0.05 V. gm and gds are central differences of 5 mV at abs(Vgs) = abs(Vds) = 0.7 V. Vth in saturation is neither fitted nor held to the 5%. `imsep replay --models models` runs all 17 rows of the sign design from written cards and prints their errors against the kit's FF and SS cards. `imsep directions` measures the fast direction of each parameter, which `config/params.toml` keeps. A temperature given with `--temperature` outside -40 to 125 C is simulated and reported as extrapolated.

`imsep population --flavour R` runs stage 2 for one flavour at TT and 25 C. It checks each matching circuit's operating point (on the nominal die, on a die three sigmas fast in PHIG, and for each saturated device at three sds of its own Vds from its sensitivities to every transistor of its copy and to the die deltas), measures every observable's sensitivity to every transistor's PHIG, U0, XL and EOT, checks that `copies` in `config/population.toml` is at least the K that the predicted spreads need, and simulates two populations of 100 dies (with and without within-die deltas) into `build/stats/R/`. It also simulates the Hessian of every observable over each structure's transistors and the die-level observables over the range of the die deltas, which the separation needs. A die deck that fails its operating point is run again with each copy's structures of one type in decks of their own, a cascode that still fails is solved by continuation in its copy's deltas, and the summary counts these reruns. A die is never dropped or drawn again.

The draws come from the fixed base seed 20240607, which CI and the release use. `imsep population --flavour R --seed N` draws from base seed N into `build/stats/seed-N/R/`, so the method can be scored on seeds it was never run on, and `imsep separation --flavour R --seed N` separates those populations. The base seed is in every summary and stamp, and `--write` and `--report` refuse any seed but the fixed one. The report's seed study section lists every separated seed folder in `build/stats/` beside the fixed seed, and fails on a seed folder that has not been separated.

`imsep separation --flavour R` separates both populations of a flavour and prints the three figures of the spec rows (`d2d_error_pct`, `wid_error_pct`, `zero_wid_pct`, read by signoff as `separation.d2d_error_pct` and so on) and `stale_sigmas`, the count of sigmas that differ from `models/sigmas.toml` by more than one unit of their fourth digit (all of them when the file is missing). With `--write` it writes the flavours whose figures meet their bounds into `models/sigmas.toml`, and `--report reports/separation.md` writes the report from every flavour in `build/stats/`. `doc/matching.rst` describes the circuits and `doc/separation.rst` the separation.

The corner cards in `models/` are ngspice model files for the R, L or SL cells. Include `models/asap7_R_ff_fit.pm` where the kit's `7nm_FF.pm` would go to simulate the R cells at the fitted FF corner. Only PHIG, U0, XL and EOT differ from the kit's TT card.

## The libraries

Each file in `lib/` holds one group of cells in one flavour at one operating condition, named `imsep_{GROUP}_{FLAVOUR}_tt_0p70v_{T}c.lib`. The operating condition is the kit's TT card at 0.7 V and 25 or 125 C. Every cell has delay and transition tables for each timing group, pin capacitance, leakage for every input state and internal energy for each arc. Each input of AOI22xp5 has one timing group, which holds its slowest side state at each point. OpenSTA therefore times a path whose AOI22xp5 side inputs hold a faster state slow, beyond the specification's 10% for whole timed paths. Its min delays through AOI22xp5 are those of the slowest state, which is optimistic for hold checks. There are no LVF sigma tables yet.

Internal energy is the supply's energy over a window, less the starting state's leakage up to the input's 50% crossing, the final state's after it and, for a rising output, the load's C V^2. How the window ends depends on the final state. Where every stack node has an on path of the right kind to a rail (pfets to VDD, nfets to VSS), the state is driven, and its window grows until four times it would add at most 1% more energy. Where a node has no such path, for example the node between the A nfets of AOI22xp5 once A1 is low and Y is high, it settles only through subthreshold current for about 100 ns. Such a weakly held state's window ends once the supply current above the final state's leakage is below 1% of its peak and every strongly held node is within 1% of the supply of its final level, and the charge drawn after that counts as the final state's leakage. `reports/nldm.md` gives how much that is, up to four times the window, for every weakly held state at 5 ps and its smallest load.

| Group | Cells | Load index (fF) |
|---|---|---|
| INVBUF | INVx1, BUFx8 | 0.72 to 46.08 for INVx1, 5.76 to 368.64 for BUFx8 |
| AO | AOI22xp5 | 0.36 to 23.04 |

The slew index is 5 to 320 ps for every cell, and each output's `max_capacitance` is the last point of its load index, which is the kit's own index for that cell. A table may carry extra points where interpolation missed a cell centre, and `reports/nldm.md` lists them.

The cells keep the kit's names (`INVx1_ASAP7_75t_R`), so a library replaces the kit's file for those cells rather than sitting beside it. OpenSTA links each instance to the first library read that holds its cell, but times it from the last one read. Where the kit's files are read too, read them first and ours after them. AOI22xp5 is then still timed in part from the kit's groups for each side state, because ours has one group for each input, so its tables are used alone only when the kit's AO file is not read. To time a design on the R libraries at 25 C:

```tcl
read_liberty lib/imsep_INVBUF_R_tt_0p70v_25c.lib
read_liberty lib/imsep_AO_R_tt_0p70v_25c.lib
read_verilog design.v
link_design top
```

## Tools the project needs

- ngspice 45 with the kit's `bsimcmg.osdi`, OpenSTA (`sta`) and Yosys, on PATH.
- The ASAP7 kit under `$PDK_ROOT/asap7` (model cards, OSDI model and the cell netlists) and its LEF under `$FLOW_HOME/platforms/asap7/lef` for cell areas.
- `signoff`, the sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- Python 3.11 with the packages of `pyproject.toml`, installed by `make`. All of them are served by PyPI, including liberty-parser, which the tests use to read every written library back.

## What CI rebuilds

CI is held to 110 core-minutes, the CPU time of `.ci/run` and of every process it starts, so that it ends within an hour on a machine of 2 cores. `.ci/run` prints each part's wall and CPU time against its row of the budget in `.ci/budget`.

CI simulates both stage-2 populations of R into `build/stats/R/`, which are not committed, and signoff's `separation` bench separates them for the rows `d2d_recovery`, `wid_recovery` and `zero_wid`, and for our own row `sigmas_current`, which holds the fresh R sigmas to the committed ones. Its fault, each transistor taking another die's delta, simulates the R populations again and must fail `zero_wid`. L and SL are separated by `make release` only.

CI fits stage 1 for R afresh into `build/models/`, and signoff's `rebuilt` check holds the result to the committed R corner cards in `models/`, which signoff's `corners` bench replays with the L and SL cards for the spec row `corner_replay`. CI also rebuilds the AO group in R at tt_25c into `build/lib/`, and the same check holds it to the committed file. The other committed libraries (the INVBUF group in R, L and SL, the AO group in R at tt_125c and in L and SL) and the L and SL corner cards are written by `make release` and are not rebuilt in CI. Signoff still simulates every cell of every committed library again in its `logic` and `arcs` checks and compares the tt_25c tables with the kit's own.

The energy-window matrix of every committed library runs in `make release` too. The unit tests run it afresh on the CI sample only and require its rows to equal the committed ones, and they require a current row for every edge of every committed library, which a changed deck, netlist, model card, ngspice or window rule makes stale.

## Layout

| Path | Holds |
|---|---|
| `imsep/` | the layer every stage shares (`kit`, `spice`, `pool`, `config`, `stamp`), and `cli`, which parses the arguments and calls one command of a stage |
| `imsep/corners/` | stage 1: device benches (`devices`), the sign design, fit, corner cards and replay (`extraction`), `reports/corners.md` (`report`) and the commands |
| `imsep/variation/` | stage 2: the structures as the separation sees them (`structures`), the matching testbenches (`matching`), the population, the separation, the sigmas file, the whole run (`study`), `reports/separation.md` (`report`) and the commands |
| `imsep/cells/` | stage 3: cells and their logic (`logic`), stimulus, NLDM, energy, leakage, the Liberty writer, the energy-window rows (`energy_window`), `reports/nldm.md` (`report`) and the commands |
| `decks/` | SPICE deck templates with `${name}` placeholders |
| `config/` | the varied parameters with their fast directions, the planted population of stage 2, cells and their functions, and the Liberty header facts of the kit |
| `models/` | fitted corner cards and the extracted sigmas, generated by `make release` and committed |
| `lib/` | release Liberty by group, flavour and corner, generated and committed |
| `reports/` | short generated reports, and the energy-window rows of every committed library |
| `signoff/` | signoff configuration, the locked limits and the open list `signoff/pending` |
| `doc/` | the matching circuits and the separation of stage 2, and the design review table |
| `tests/` | pytest tests, `cases/` for inputs we write, `fixtures/` for files from elsewhere, `faults/` for planted patches |

A stage imports only the shared layer and the stages before it, and no two modules import each other in a circle, which `tests/test_layout.py` checks on every run of the unit tests.
