# kazprim

Matched layout primitives for IHP SG13G2, written in Python. Each primitive is one generator. Its frozen parameter object gives the unit devices, and the same unit list makes both the hdl21 netlist and the KLayout layout. The primitives are proved on a boosted-latch double-tail comparator at VDD = 0.9 V.

## Commands

On a fresh machine, from the repository root:

```
make
make test
```

`make` creates `.venv` (Python 3.11 with the pinned `ihp-hdl21`, `klayout`, `matplotlib` and `pytest`) and writes every netlist to `build/netlist` and every layout to `build/gds`. Besides the reference cells of `kazprim/cells.py`, it writes each reference cell without its ring to `build/gds/ringless` and each group of the comparator at its own sizes to `build/gds/groups`. The block `boosted_comparator` is written to `build/gds/boosted_comparator.gds` from the same parameter object as its netlist. The comparison block `conventional_comparator`, the same first stage with a conventional double-tail latch (thesis figure 3.29), is written the same way from a parameter object derived from the boosted one.

`make test` runs `make`, extracts `pair_abba`, `moscap` and `boosted_comparator` with `signoff extract`, then runs the unit tests and the project's own checks: the kit's KLayout LVS with finger count, the ring check, the geometry check on the reference cells and on both placed comparators, the capacitance balance check and the wiring budget check on the extracted boosted comparator, and the own rule script. It ends with `signoff run signoff/primitives.toml`, `signoff run signoff/comparator.toml` and `signoff run signoff/conventional.toml`. The last runs the comparator's benches on the conventional block from copies that `make` writes to `build/benches/conventional` with the block's name in place. On 2 cores at commit b382d7f the comparator's configuration took 1942 s, the conventional one 232 s and all of `.ci/run` 2436 s. Since commit 1057776 the offset bench runs in continuous operation, and on 8 cores the comparator's configuration took 2177 s. At commit 85b97b6, whose extraction ngspice factors more slowly, it took 2934 s and all of `.ci/run` 3663 s on 8 cores. On 2 cores it would take well over an hour, which was not timed and is past both the architecture's 30 minutes for a configuration and the hour for `.ci/run` (comparator note, section Sign-off runs and CI time). The capacitance balance check also runs on the extracted conventional comparator, with the bounds that `doc/conventional.md` gives for its own nodes.

`make study` runs the comparator's offset budget and writes `doc/offset_budget.md`. It sizes the block in eleven steps on the schematic with the wiring budgets, took 28 minutes with 4 ngspice runs at once at commit c87c17c with nine steps, and is not part of `make test`. The committed report is that run's. It was not run again for the tenth and eleventh steps, the mends of commits 1057776 and f7e5625 for continuous operation and for CLK from `sg13g2_buf_4`, and its offset searches now run in continuous operation, each about twice as long.

`make energy LABEL='...'` extracts the comparator, splits its energy per decision by the group that draws it from VDD on the schematic, on the schematic with the wiring budgets and after extraction, and measures the cost of each budgeted net. It saves the run under its label in `doc/energy_split/` and writes `doc/energy_split.md` from every saved run. It takes a few minutes and is not part of `make test`.

`make floorplan` draws the comparator's floorplan from its GDS into `doc/floorplan.png` and prints its area by group.

`make spread` extracts the comparator five times with `signoff extract` and measures its systematic offset with every resistor shorted, with each net's resistors shorted in turn and on each distinct extraction, at every corner and Vicm. It writes `doc/extraction_spread.md` and is not part of `make test`.

`make thesis` holds the boosted latch's design equations from the thesis (section 3.2) against ngspice on the block: the steady levels Vx and Vy and the range of X at twelve values of X, three corners and two supplies, and the regeneration time constant from the operating point, from a small kick and from the block's decision, on the schematic and after extraction. It writes `doc/thesis_study.md` with two plots, took 2 minutes with `WORKERS=4`, and is not part of `make test`.

`make compare` extracts both comparators and compares them on the same benches: delay and the highest clock rate against VDD from 0.6 V to 0.9 V at tt and ss, the offset sigma split into the first stage and the latch, and the energy and figure of merit of the thesis. It writes `doc/conventional.md` with its plot, reads the sign-off values that `make test` leaves in `build/signoff`, and is not part of `make test`.

`make crossings` extracts both comparators and the primitives' reference cells and runs the comparators' delay and resolve benches and the primitives' characterisation benches at the crossings beyond the three corners: both temperatures at each process, the skewed processes, VDD 0.81 V and the wiring capacitance scaled by 0.8 and 1.2. It writes `doc/crossings.md` with its plot, beside the run made before the crossings were mended, and is not part of `make test`. The crossings that failed before the mend are kept in the comparator's configuration, as the corner `fs_cold` and the rows `crossing_lowvdd` and `crossing_wiring`.

`make balance` draws each matched group of the comparator alone with its ring, extracts it with `signoff extract` and writes the capacitance of each differential net pair to `doc/group_balance.md`. It takes under a minute.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC, Magic and netgen LVS, extraction and the specification's benches |
| KLayout with the kit's SG13_dev PCells | layouts, under `klayout -zz -r` |
| ngspice | benches, with `PDK=ihp-sg13g2` and the kit's `.spiceinit` |
| Magic and netgen | called by `signoff` |
| the IHP SG13G2 kit under `PDK_ROOT` | models, PCells, DRC and LVS decks |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the one list of what is not built or not met.

## Layout of the repository

| folder | holds |
|---|---|
| `kazprim/primitives` | the generators and their parameter objects |
| `kazprim/blocks` | blocks built from the primitives, each with its own parameter object |
| `kazprim/benches` | ngspice benches, and the command bench that runs one of them with the extracted wiring scaled |
| `kazprim/study` | design studies whose reports are committed in `doc` |
| `kazprim/checks` | the project's own checks |
| `kazprim/views` | views drawn from the built layout, such as the floorplan picture |
| `signoff` | sign-off configurations, the locked limits and the pending list |
| `tests` | unit tests, `cases` written here, `fixtures` from elsewhere, and `faults` patches and damage scripts |
| `doc` | the design review table and reports |
