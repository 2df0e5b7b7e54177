# Boosted comparator

`boosted_comparator` is comparator (I) of the thesis *Implementation of Low Voltage, High Speed Dynamic Comparators* (sections 3.2 and 3.3), with the input into OUTP1 and OUTN1 and the delayed clock CLKD. It runs at VDD = 0.9 V. The block is built in `kazprim/blocks/comparator.py` from the primitives. From one parameter object `make` writes its netlist to `build/netlist/boosted_comparator.spice` and its layout to `build/gds/boosted_comparator.gds`, and `signoff` signs it off on the netlist that Magic extracts from that layout.

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | input | differential input, common mode 0.6 V to 0.9 V |
| CLK | input | comparison when high, reset when low |
| OUTP, OUTN | output | buffered latch nodes, high in reset; OUTN falls when INP > INN |
| VDD, VSS | supply | 0.9 V nominal |

## Design

One frozen parameter object, `BoostedComparator`, holds the parameter object of each group. The netlist instantiates one subcircuit a group, and each subcircuit is written from the group's unit list. The layout places the same unit lists, so a change to a group moves both views.

| instance | primitive | devices | W a side | L |
|---|---|---|---|---|
| `mt` | single device | Mt | 1.2 um | 0.13 um |
| `mi` | NMOS `pair_abba`, 4 units of one 2 um finger | Mi+ (A), Mi- (B) | 8 um | 0.26 um |
| `mr` | PMOS `pair_abba`, shared gate | Mr+ (A), Mr- (B) | 1 um | 0.13 um |
| `m78` | NMOS `pair_abba`, units of two fingers | M7 (A), M8 (B) | 12 um | 0.13 um |
| `m12` | NMOS `pair_abba`, units of two fingers | M1 (A), M2 (B) | 6 um | 0.13 um |
| `m34` | PMOS `pair_abba`, units of two fingers | M3 (A), M4 (B) | 8 um | 0.2 um |
| `ms` | `tgate_pair` | Ms3, Ms4 (NMOS), Ms1, Ms2 (PMOS) | 3 um and 0.6 um | 0.2 um and 0.13 um |
| `clkb_inverter` | inverter | CLKB from CLK | NMOS 3 um, PMOS 1 um | 0.13 um |
| `clkd_inverter` | inverter | CLKD from CLKB | NMOS 1 um, PMOS 6 um | 0.13 um |
| `buffer_first` | matched inverter pair | LP to LPB, LN to LNB | NMOS 1.2 um, PMOS 2.4 um | 0.13 um |
| `buffer_second_a`, `buffer_second_b` | inverter each | LPB to OUTP, LNB to OUTN | NMOS 1 um, PMOS 2 um | 0.13 um |

Every matched group has a dummy at each end of each row, tied to its bulk, and the switches also have one between the two inner units of each row (see the note *Primitives*, section Transmission gate pair). M1 and M2, and M3 and M4, are `pair_abba` groups with their gates on named nets (design review R10). The crossings run through `tgate_pair`. Ms1 and Ms2 are driven from DIN and DIP as the thesis proposes in section 3.3.2. The second buffer stage is a single inverter on each side, its two halves placed at mirror places beside M7 and M8 and beside M3 and M4.

The report *Offset budget of the boosted comparator* sized the block through the six steps of its section Sizing steps. A seventh step, extracted load, came from the layout. It stands in the study's code, but the report has not been written with it (see Not done yet). At the schematic's sizes the first layout carried 25 fF to 35 fF of wiring on each differential node, and its extracted netlist made no decision within the 2 ns compare phase at any corner (exploration runs before commit bf8a7e8, whose figures were not kept). Latch pairs about three times as wide won the speed back. `signoff run` at commit 5383b4b, with M7 and M8 still at 3 um, then read an offset sigma of 13.4 mV and 17.3 mV, so M7 and M8 went to four times their width and the tail to 1.2 um. For the same load the first buffer stage grew to four times its width, and the second stage and the clock inverters to twice theirs.

## Operation

In reset, Mr+ and Mr- hold DIP and DIN at VDD. M7 and M8 then hold OUTP1 and OUTN1 at VSS, M3 and M4 pull LP and LN to VDD, and the switches are off. When CLK rises, the tail discharges DIP and DIN at rates set by the input. CLKD follows CLK through two inverters. On the schematic `tests/test_comparator.py` (`test_clock_delay`) measured its rising edge 53.0 ps after CLK at tt, at commit 56a7acc. The extracted netlist's clock wiring delays it further, which this note does not measure. CLKD turns on Ms3 and Ms4, and current from LP and LN through the switches lifts OUTP1 and OUTN1. The side whose M7 or M8 is released first wins, and the latch regenerates. When INP > INN, DIN falls first, OUTP1 rises, M4 turns off and LN falls, so OUTN falls.

The 1.2 um tail keeps the first stage integrating while the latch regenerates. M7 and M8 are twice as wide as M1 and M2, so the signal current into OUTP1 and OUTN1 outweighs the latch devices' mismatch. The two buffer stages keep the user's load off LP and LN.

## Layout

The layout stands on seven device rows drawn by the row placer of the note *Primitives*: four NMOS rows below and three PMOS rows above, inside one NWell ring, with one substrate ring around the whole block. Each row holds several groups side by side, each group split about the block's vertical axis, so that the block is mirror-symmetric. The groups' own rings are off, and their bulk tracks end on the block's rings. `make floorplan` draws the picture below from the GDS with `kazprim/views/floorplan.py`.

![Floorplan of boosted_comparator](floorplan.png)

| row, bottom to top | groups, from the ends inward | width, um | height, um |
|---|---|---|---|
| 1, NMOS | `ms` NMOS half (Ms3, Ms4) | 11.48 | 3.24 |
| 2, NMOS | `m12` (M1, M2), `buffer_first` NMOS | 15.09 | 4.47 |
| 3, NMOS | `mi` (Mi+, Mi-) | 11.29 | 3.90 |
| 4, NMOS | `m78` (M7, M8), second buffer NMOS, then the CLKD inverter, Mt and the CLKB inverter in the middle | 14.58 | 5.72 |
| 5, PMOS | `mr` (Mr+, Mr-), `ms` PMOS half (Ms1, Ms2) | 13.05 | 5.29 |
| 6, PMOS | `m34` (M3, M4), second buffer PMOS | 11.85 | 4.31 |
| 7, PMOS | `buffer_first` PMOS, then the CLKD and CLKB inverters in the middle | 9.48 | 4.47 |

Groups that share a net stand next to each other. Mi lies below M7 and M8 and the reset Mr+ and Mr- lies just across the well edge above them, so DIP and DIN join four groups in three rows. M7 and M8 and M1 and M2 sit one row apart on OUTP1 and OUTN1, the switches lie beside the latch on OUTP1 and LP, and the first buffer shares its rows with M1, M2 and the clock cells.

- A track runs only from the first to the last contact of its net in its row, plus its via landing. Where another net's contact lies between, the track falls in pieces, and each piece reaches a strap of its net.
- The tracks of a differential pair in one row take one span, mirrored about the axis, because the A units of an ABBA group lie outside its B units. The second buffer's OUTP and OUTN share one height, one half on each side.
- Nets of several rows are joined by vertical Metal3 straps. The A side of each differential net runs left of the axis and the B side at the mirror place, two track pitches (0.82 um) from their neighbours, and the two straps of a pair span one height. A strap joins only the rows that its net reaches. From the axis outward stand CLK, CLKD and CLKB, TAIL, LPB and LNB, OUTP1 and OUTN1, DIN and DIP, LP and LN, and OUTP and OUTN. OUTP1 and OUTN1 stand inside DIN and DIP because outside them OUTN1's largest driver-to-terminal resistance ran 0.38 ohm above OUTP1's, past its bound in the extraction spread study.
- The ports INP, INN, CLK, OUTP and OUTN are labelled on their first Metal2 track, and VDD and VSS on their rings. The inner nets carry text labels without pins, which the extraction and the geometry check read.

### Floorplan and area

Each row's box is split among its units in proportion to their Activ widths, and what no row covers counts as rings and routing. `kazprim/views/floorplan.py` printed this table at commit e4e59a1.

| group | area, um2 | budget, um2 |
|---|---|---|
| first stage | 49.44 | 90 |
| first-stage reset | 31.86 | 35 |
| latch inputs | 52.93 | 35, over |
| NMOS latch pair | 41.80 | 40, over |
| PMOS latch pair | 43.10 | 40, over |
| transmission gates | 74.37 | 50, over |
| clock cells and output buffers | 101.06 | 60, over |
| rings and routing | 190.51 | 150, over |
| block | 585.07 | 600, the area row |

The block is 16.49 um wide and 35.48 um tall, against 12.88 um and 46.39 um for the first layout. Its aspect ratio of 2.15 to 1 misses the architecture's 2:1 (see Not done yet). The rows are as tall as their track stacks, and the groups' shares of the area grew because each row now carries the tracks of every group in it. `tests/test_area.py` keeps the six groups over their budgets as listed misses.

## Extraction

`signoff` extracts the layout with Magic, with resistance and capacitance (`parasitics = "rc"` in `signoff/comparator.toml`), and every bench of the configuration runs on that netlist. `make test` writes the same netlist with `signoff extract` to `build/extracted/boosted_comparator.spice` for the project's own checks. At commit de4a885 the extracted netlist holds 945 resistors, 698 of them on VDD and VSS, and 552 capacitors, against 1,445 resistors and 520 capacitors for the first layout. The seven rows first gave 1,585 resistors, 1,338 on the supplies. Each loop of a net adds resistors to Magic's unsimplified extraction, and the supply nets had one for every bulk track tied to both sides of its ring and for every terminal landed on two or three bulk tracks. A bulk terminal now lands on its nearest bulk track only, and a bulk shield, which carries no current, on one side of its ring. That cut one 66 ns pattern run at tt from 30.4 s to 20.3 s on one thread (exploration before commit 917a48b, both netlists run side by side on one core each), against 9.9 s with the supply resistors shorted.

### Wiring against its budget

`kazprim/checks/wiring.py` sums the capacitors of each inner net over all its resistor pieces, with a coupling capacitor counted on both of its nets, and holds the net to the budget table of the architecture (section Floorplan, wiring and energy), kept in `kazprim/blocks/wiring_budget.toml`. A net over its budget fails unless `signoff/pending` lists it. `make test` runs it, and on the extraction of commit de4a885 it printed:

| net | wiring, fF | budget, fF | first layout, fF |
|---|---|---|---|
| DIP, DIN | 26.61, 26.58 | 3 | 26.3, 26.4 |
| OUTP1, OUTN1 | 33.37, 33.33 | 5 | 35.0, 35.0 |
| LP, LN | 34.17, 34.08 | 5 | 34.8, 34.8 |
| LPB, LNB | 13.91, 13.72 | 3 | 17.5, 17.5 |
| OUTP, OUTN | 6.57, 6.55 | 3 | |
| CLKB | 9.74 | 3 | 12.4 |
| CLKD | 16.78 | 3 | 18.4 |
| TAIL | 11.70 | 3 | |
| CLK | 10.95 | 10 | |

Every net is over its budget and stands open in `signoff/pending` with its figure, for the resizing issue to close. The first layout's figures come from its note at commit 3e0df43, which listed only the nets shown. The compact rows barely moved the differential nets, for three reasons.

- The tracks of a pair lie side by side in every row of an ABBA group, since both nets reach the whole group. LP couples 13.2 fF to LN of its 34.2 fF, DIN 8.7 fF to DIP and OUTP1 7.6 fF to OUTN1. The pair's other coupling goes to the supply tracks (11.0 fF from OUTP1 to VSS) and to the same side's nets (5.3 fF from LP to OUTP1).
- The groups themselves carry much of it. Each matched group drawn alone with its ring at the block's sizes and extracted (`make balance`, exploration before commit ac2d71d, not kept) gave about 12.6 fF on DIN, and the block adds about 14 fF through straps, longer balanced tracks and the stubs to the gate tracks.
- The sizes of commit a1817c8 made the groups wide. M7 and M8 are 12 um a side, M1 and M2 6 um and M3 and M4 8 um, so the rows are 11 um to 15 um wide and a pair's tracks span most of them.

A track pitch wider than 0.41 um would cut the pair coupling, but each extra pitch costs 0.41 um of height in a row, and the block stands at 585 of its 600 um2. The resizing issue shrinks the groups and with them every track.

### Capacitance balance

`kazprim/checks/capacitance.py` sums the extracted capacitance of each differential pair and holds the difference to a bound. The bound keeps the systematic offset from that pair's wiring under a third of the 0.5 mV that the offset_systematic limit leaves for capacitance (design review R15), at the larger offset per 0.1 fF of the pair's two nodes in the report *Offset budget of the boosted comparator*. A pair whose shifts all lie below the study's resolution gets no bound, and the check says so. `make test` runs it on the extracted netlist, and on the extraction of commit de4a885 it printed:

| pair | first, fF | second, fF | difference, fF | bound, fF | offset, mV |
|---|---|---|---|---|---|
| DIP, DIN | 26.607 | 26.580 | +0.027 | 0.044 | 0.105 |
| LP, LN | 34.170 | 34.081 | +0.089 | 0.129 | 0.115 |
| OUTP1, OUTN1 | 33.372 | 33.327 | +0.045 | 0.123 | 0.061 |

These bounds come from the budget's run at commit 5a46420, at the sizes before the last sizing step (see Not done yet).

- The two straps of a pair span one height, and a pair's tracks in one row take one span mirrored about the axis.
- `tests/test_capacitance.py` adds a capacitor just past the bound to each of the six nets in turn and the check fails, and one just inside and it passes. A netlist without one of the nets fails. An ngspice AC run of the extracted netlist without its devices gives DIN's total within 1 % of the check's sum.

### Geometry of the placed groups

`python -m kazprim.checks.geometry --blocks build/gds` runs the geometry check of the note *Primitives* on the block, with the groups DIN and DIP, OUTP1 and OUTN1, LP and LN, and LPB and LNB. Every group reads 0.0 nm between its centroids, each of the seven rows has a dummy at each end, and each ring is one closed loop around its devices (60 NMOS and 38 PMOS fingers). `tests/test_geometry.py` deletes a dummy, cuts the substrate ring and moves one unit on copies of the block, and each copy fails with its fault's words. One case is a listed miss: OUTP1 and OUTN1 join m78, m12 and the switches, so a small move of one M7 unit moves the joined centroids less than M7's own.

## Results after extraction

The figures below come from `signoff run signoff/comparator.toml` at commit de4a885, on the extracted netlist of the seven-row layout, with nominal models except where samples are named. Each row holds at tt 27 C, ss 0 C and ff 85 C with VDD 0.9 V unless the row names fewer corners. The figures in brackets are the first layout's, from its run at commit 3e0df43 at the same sizes.

| row | limit | tt 0.6 V | tt 0.9 V | ss 0.6 V | ss 0.9 V | ff 0.6 V | ff 0.9 V |
|---|---|---|---|---|---|---|---|
| delay (ns) | at most 1.5 | 1.097 (1.126) | 1.032 (1.063) | 1.398 (1.437) | 1.290 (1.326) | 0.872 (0.916) | 0.860 (0.927) |
| pattern | at least 16 | 16 (16) | 16 (16) | 16 (16) | 16 (16) | 16 (16) | 16 (16) |
| offset_systematic (mV) | within ±1 | -0.1875 (+0.3125) | -0.1875 (+0.3125) | -0.1875 (+0.1875) | -0.1875 (+0.3125) | -0.1875 (+0.4375) | -0.1875 (+0.5625) |
| energy (fJ) | at most 150 | 421.0 (443.0), missed | 405.1 (426.8), missed | | | | |

The delay is the slower of +1 mV and -1 mV. On the seven-row layout the -1 mV decision is the slower one at every point, by 33 ps to 39 ps, which agrees with the negative systematic offset. The offset search resolves 0.125 mV.

| row | limit | Vicm 0.6 V | Vicm 0.9 V |
|---|---|---|---|
| offset, sigma of 40 samples at tt (mV) | at most 8 | 5.34 (4.31) | 6.16 (5.04) |
| offset_mean of the same samples (mV) | within ±3 | -0.79 (-1.13) | -1.21 (-1.29) |
| offset_stretch (mV, stretch) | at most 4 | 5.34, missed | 6.16, missed |

The lowvdd_yield row (tt, VDD 0.81 V, ±30 mV, window 2.0 ns) resolved 40 of 40 samples at Vicm 0.6 V and at 0.81 V. The area row reads 585.07 um2 against 600 um2. The project's own row `offset_load`, with 5 fF on one output and 6 fF on the other in both orders, read -0.1875 mV at every corner and Vicm, inside its ±1 mV bound. Noise and kickback have no bench yet.

The sigma rose by about 1 mV at both Vicm at the same sizes. We have not traced it, and the resizing issue measures the offset budget again on this layout.

### Energy

The energy row is missed by a factor of 2.8, and it stands in `signoff/pending` with these figures. The seven-row layout cut 22 fJ, because the wiring on the differential nets barely moved (see Wiring against its budget), and the sizes are still those that the first layout's wiring forced. The resizing issue splits the energy by group and sizes the block on this layout against the wiring budgets.

## Planted faults

Each fault is a patch in `tests/faults` that changes the unit list of one group. The netlist and the layout both take their units from that list, so both views follow the patch, and LVS matches on every faulted copy. The run at commit de4a885 gave:

| entry | change | row | result |
|---|---|---|---|
| `ms1_wide` | Ms1 at three times its width | delay | caught: +1 mV decides the wrong way, 2.0 ns printed |
| `ms1_wide_pattern` | the same | pattern | caught: 8 of 16 at tt, Vicm 0.9 V, and 5 of 6 points below 16 |
| `input_finger_halved` | unit a0 of Mi+, one 2 um finger, at 1 um | offset_mean | caught: mean +8.28 mV at Vicm 0.6 V and +8.98 mV at 0.9 V |
| `input_finger_halved_systematic` | the same | offset_systematic | caught: 8.44 mV to 12.94 mV over the corners |
| `input_finger_halved_sigma` | the same | offset | not caught, a listed miss: sigma 5.49 mV and 6.33 mV |

The pattern entry holds the Ms1 patch to a second row, which it fails at five of the six points. The last entry is the miss of design review R2. `signoff` takes sigma about the sample mean, and the fault moves the sigma by 0.2 mV while it moves the mean by about 9 mV. Each unit of the input pair is one finger and its own instance, so no instance is split by the fault.

## Systematic offset on every extraction

`signoff` extracts one GDS into netlists that differ from run to run in which resistor piece of a net takes each device terminal and coupling capacitor. On the first layout one draw read offset_systematic 1.1875 mV at ff and Vicm 0.9 V, and a clean clone of main failed its CI on such a draw. We therefore hold the offset by two readings that repeat, and report the draws as a check (design review R13). The report *Extraction spread of the comparator's systematic offset* (`make spread`, commit de4a885) gives every figure, and these are its results over tt, ss and ff at both Vicm:

| reading | bound | result |
|---|---|---|
| every resistor shorted | within ±0.5 mV | -0.302 mV to -0.163 mV |
| resistive share, all resistors less all shorted | under 0.25 mV | +0.014 mV to +0.066 mV |
| five extractions, offset with all resistors | check only | 3 distinct netlists, -0.265 mV to -0.124 mV |

- A pair's share is taken by shorting both of its nets together. DIN and DIP, OUTP1 and OUTN1, LP and LN, VDD and VSS carry more than 0.05 mV at some point. The largest are 0.219 mV on VSS and 0.189 mV on LP and LN at ff and Vicm 0.9 V, and they partly cancel.
- The offset per ohm is steepest behind the drains of M7 and M8, at 0.203 mV per ohm at ff and Vicm 0.9 V. Their largest driver-to-terminal resistances, 57.82 ohm and 57.94 ohm, differ by 0.12 ohm against a bound of 0.25 ohm.
- With the straps of OUTP1 and OUTN1 outside those of DIN and DIP, the two sides differed by 0.38 ohm, past the bound (study at commit 2e48d9e, not kept). Moving them inside mended it and took 1.6 fF off OUTP1 and OUTN1. It also moved the offset with all resistors shorted from about -0.1 mV to about -0.2 mV, through the capacitance balance of the pairs.
- On the first layout the draws spread offset_systematic at ff and Vicm 0.9 V from 0.5625 mV to 1.1875 mV. On the seven-row layout they lie within 0.034 mV of each other at every point.
- As a second check the readings with all resistors agree in sign with the `signoff run` below at every point, whose search resolves 0.125 mV.

## Sign-off runs and CI time

The comparator configuration counts its runs against the budget table of the architecture (one run is one corner, condition and sample):

| item | runs, architecture | runs here | transient a run |
|---|---|---|---|
| delay, pattern, energy | 6, 6, 2 | 6, 6, 2 | 2 x 3.5 ns, 66 ns, 40 ns |
| offset Monte Carlo | 80 | 80 | 10 x 2.1 ns |
| offset_systematic | 6 | 6 | 10 x 2.1 ns |
| offset_load, the project's row | | 12 | 10 x 2.1 ns |
| lowvdd_yield | 80 | 80 | 2 x 3.5 ns |
| noise, kickback | 3, 3 | not built | |
| faults | 172 | 178 | two Monte Carlo reruns of 80, and 6, 6 and 6 |

The time of an extracted transient follows the resistors of the netlist, most of them on the supplies (design review R14):

| layout | resistors, on VDD and VSS | capacitors | one 66 ns pattern run, one thread | comparator configuration on 2 cores |
|---|---|---|---|---|
| first layout, commit a1817c8 | 1,445, 1,197 | 520 | 30.8 s | 39 min 7 s: 15 min 23 s rows, 23 min 44 s faults |
| seven rows, commit abf689a | 1,585, 1,338 | 552 | 30.4 s | 34 min 45 s: 13 min 47 s rows, 20 min 58 s faults |
| seven rows, one bulk landing, commit de4a885 | 945, 698 | 552 | 19.0 s | 26 min 3 s: 10 min 24 s rows, 15 min 38 s faults |

- The pattern runs were timed with the project's pattern deck at tt and Vicm 0.6 V, one ngspice thread on a core of its own, while other runs used other cores. The first layout's figure is the architecture's. The time moves with the machine's load: the same deck on the netlist of commit de4a885 took 24.0 s inside the extraction spread study, with six runs at once. With the supply resistors shorted the first seven-row netlist took 9.9 s, so the supplies still cost about half of the run.
- The configuration times are those of `signoff run signoff/comparator.toml` under `taskset -c 0,1` on a clean clone at each commit. The primitives configuration took 15 s and `make` 20 s in the same run at commit de4a885.
- The comparator configuration now stands under the architecture's 30 minutes. The extraction misses its 600-resistor goal with 945.

## Not done yet

- The energy row is missed, see Energy, and every inner net is over its wiring budget. Both wait for the resizing issue.
- The aspect ratio is 2.15 to 1, against the architecture's 2:1. The height is set by the track stacks, 75 track heights of 0.41 um over the seven rows, and the width by the widest row. Inside the 600 um2 of the area row, 2:1 needs a height of at most 34.6 um, 0.8 um lower than now, with the width grown to half the height, so at least two track heights fewer. Tracks of two nets share a height only where their contacts do not interleave, which the ABBA groups prevent for every differential pair. We tried sharing CLKD and CLKB in the two clock rows, which saves two heights, but the CLKB gate track cannot then reach a strap without crossing CLK's contacts (exploration before commit e4e59a1, not kept).
- The 600-resistor goal of the extraction is missed with 945, and the comparator configuration's wall time is given under Sign-off runs and CI time.
- The conventional comparator, the noise and kickback benches, and the crossing corners.
- The report *Offset budget of the boosted comparator* still holds the budget at the sizes of its run at commit 5a46420, and the capacitance bounds come from it. Its run at the final sizes, at commit 3e0df43, reached the last step with 4.61 mV for both switch-gate forms and stopped on its own check, because its tie-break by energy chose the CLKB form, which is not the block's default. We keep Ms1 and Ms2 on DIN and DIP.
