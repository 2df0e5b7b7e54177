# Boosted comparator

`boosted_comparator` is comparator (I) of the thesis *Implementation of Low Voltage, High Speed Dynamic Comparators* (sections 3.2 and 3.3), with the input into OUTP1 and OUTN1 and the delayed clock CLKD. It runs at VDD = 0.9 V. The block is built in `kazprim/blocks/comparator.py` from the primitives. From one parameter object `make` writes its netlist to `build/netlist/boosted_comparator.spice` and its layout to `build/gds/boosted_comparator.gds`, and `signoff` signs it off on the netlist that Magic extracts from that layout.

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | input | differential input, common mode 0.6 V to 0.9 V, to be driven from low-impedance sources (section Results after extraction) |
| CLK | input | comparison when high, reset when low; to be driven by `sg13g2_buf_4` or a stronger driver (section Results after extraction) |
| OUTP, OUTN | output | buffered latch nodes, high in reset; OUTN falls when INP > INN |
| VDD, VSS | supply | 0.9 V nominal |

## Design

One frozen parameter object, `BoostedComparator`, holds the parameter object of each group. The netlist instantiates one subcircuit a group, and each subcircuit is written from the group's unit list. The layout places the same unit lists, so a change to a group moves both views.

| instance | primitive | devices | W a side | L |
|---|---|---|---|---|
| `mt` | single device | Mt | 1.15 um | 0.13 um |
| `mi` | NMOS `pair_abba`, 4 units of one 2 um finger | Mi+ (A), Mi- (B) | 8 um | 0.26 um |
| `mr` | PMOS `pair_abba`, shared gate | Mr+ (A), Mr- (B) | 1.5 um | 0.13 um |
| `m78` | NMOS `pair_abba`, units of two fingers | M7 (A), M8 (B) | 11 um | 0.13 um |
| `m12` | NMOS `pair_abba`, units of two fingers | M1 (A), M2 (B) | 6 um | 0.13 um |
| `m34` | PMOS `pair_abba`, units of two fingers | M3 (A), M4 (B) | 6 um | 0.16 um |
| `ms` | `tgate_pair` | Ms3, Ms4 (NMOS), Ms1, Ms2 (PMOS) | 2.7 um and 0.6 um | 0.16 um and 0.13 um |
| `clkb_inverter` | inverter | CLKB from CLK | NMOS 3 um, PMOS 1 um | 0.13 um |
| `clkd_inverter` | inverter | CLKD from CLKB | NMOS 1 um, PMOS 3 um | 0.13 um |
| `buffer_first` | matched inverter pair | LP to LPB, LN to LNB | NMOS 1.2 um, PMOS 3 um | 0.13 um |
| `buffer_second_a`, `buffer_second_b` | inverter each | LPB to OUTP, LNB to OUTN | NMOS 2.75 um, PMOS 2 um | 0.13 um |

Every matched group has a dummy at each end of each row, tied to its bulk, and the switches also have one between the two inner units of each row (see the note *Primitives*, section Transmission gate pair). M1 and M2, and M3 and M4, are `pair_abba` groups with their gates on named nets (design review R10). The crossings run through `tgate_pair`. Ms1 and Ms2 are driven from DIN and DIP as the thesis proposes in section 3.3.2. The second buffer stage is a single inverter on each side, its two halves placed at mirror places beside M7 and M8 and beside M3 and M4.

The block was sized twice. The report *Offset budget of the boosted comparator* sized it on the schematic, and the first layout's wiring then forced latch pairs about three times as wide and M7 and M8 four times as wide (commit a1817c8). On the compact layout the block was sized again against all of its rows at once (section Sizing on the compact layout below). The sizes above are the third sizing there, mended for the crossings beyond the three corners (section Crossings below) and then for continuous operation at 250 MHz with CLK from `sg13g2_buf_4` (section Operation). They hold every binding row after extraction except energy.

## Operation

In reset, Mr+ and Mr- hold DIP and DIN at VDD. M7 and M8 then hold OUTP1 and OUTN1 at VSS, M3 and M4 pull LP and LN to VDD, and the switches are off. When CLK rises, the tail discharges DIP and DIN at rates set by the input. CLKD follows CLK through two inverters. On the schematic the deck of `tests/test_comparator.py` (`test_clock_delay`) measured its rising edge 54.6 ps after CLK at tt with a 30 ps CLK edge, at commit 1057776. The extracted netlist's clock wiring delays it further, which this note does not measure. CLKD turns on Ms3 and Ms4, and current from LP and LN through the switches lifts OUTP1 and OUTN1. The side whose M7 or M8 is released first wins, and the latch regenerates. When INP > INN, DIN falls first, OUTP1 rises, M4 turns off and LN falls, so OUTN falls.

The tail keeps the first stage integrating while the latch regenerates, and M7 and M8 are 1.8 times as wide as M1 and M2. At Vicm 0.6 V the input pair is in weak inversion, and the signal current into OUTP1 and OUTN1 outweighs the latch devices' mismatch. At Vicm 0.9 V the first stage gives less gain before the latch fires, so the latch pairs M1, M2 and Ms3, Ms4 weigh more and the offset sigma is highest there. The tail is 1.15 um wide so that the first stage integrates longer before the latch fires, which lowers the latch pairs' share at Vicm 0.9 V.

TAIL floats in reset, and the input pair recharges it only part way within the 2 ns reset phase. In continuous operation each compare phase therefore starts with TAIL lower than at the DC operating point, DIP and DIN fall sooner, and the latch fires with less signal. At Vicm 0.9 V every decision after the first is slower than the first decision after the operating point. The offset bench and the row `crossing_wiring` are therefore taken in continuous 250 MHz operation, each decision after at least one clocked cycle.

After each decision one of DIP and DIN has fallen to VSS and the other part of the way, and the reset pair brings both back to VDD within the reset phase. The reset pair is 0.75 um a finger so that the two start the next compare phase within 0.1 mV of each other at ss, 0 C, with CLK from `sg13g2_buf_4`. A narrower reset leaves the side that fell last lower, and each decision then starts against the last one's sign. At 0.5 um a finger they stood 3.3 mV to 3.8 mV apart there, and on alternating ±1 mV each decision took about 95 ps longer than on a steady input (exploration at commits 8e98c84 and f7e5625, with the wiring times 1.2).

A real driver's slower CLK edge delays the whole compare phase after CLK crosses VDD/2 at the pin. With CLK from `sg13g2_buf_4` at ss, 0 C, CLK rises in 135 ps (10 to 90 %) at the pin. CLKD then rises 233 ps after CLK against 170 ps with the 30 ps edge, DIP and DIN fall 57 ps later, and the decision comes 67 ps later (exploration at commit f7e5625, with the wiring times 1.2, one decision at Vicm 0.9 V).

The two buffer stages keep the user's load off LP and LN. The first buffer's PMOS (1.5 um a finger) and the second buffer's NMOS (2.75 um, as tall as M7 and M8 beside it in row 4) make the deciding output fall sooner after its latch node. They win back the delay that the narrower tail and the wider reset pair cost at fs, 0 C, 0.81 V. Ms3 and Ms4 are 0.16 um long rather than 0.2 um, which keeps the latch regenerating at the fs corner with VDD 0.81 V on the schematic (see Sizing on the compact layout). After extraction that corner also needs M3 and M4 at 0.16 um and Ms3 and Ms4 at 0.45 times the width of M1 (see Crossings).

## Layout

The layout stands on seven device rows drawn by the row placer of the note *Primitives*: four NMOS rows below and three PMOS rows above, inside one NWell ring, with one substrate ring around the whole block. Each row holds several groups side by side, each group split about the block's vertical axis, so that the block is mirror-symmetric. The groups' own rings are off, and their bulk tracks end on the block's rings. `make floorplan` draws the picture below from the GDS with `kazprim/views/floorplan.py`.

![Floorplan of boosted_comparator](floorplan.png)

| row, bottom to top | groups, from the ends inward | width, um | height, um |
|---|---|---|---|
| 1, NMOS | `ms` NMOS half (Ms3, Ms4) | 10.92 | 3.24 |
| 2, NMOS | `m12` (M1, M2), `buffer_first` NMOS | 15.09 | 4.88 |
| 3, NMOS | `mi` (Mi+, Mi-) | 11.29 | 3.90 |
| 4, NMOS | `m78` (M7, M8), second buffer NMOS, then the CLKD inverter, Mt and the CLKB inverter in the middle | 14.58 | 5.70 |
| 5, PMOS | `mr` (Mr+, Mr-), `ms` PMOS half (Ms1, Ms2) | 13.05 | 5.70 |
| 6, PMOS | `m34` (M3, M4), second buffer PMOS | 11.85 | 4.31 |
| 7, PMOS | `buffer_first` PMOS, then the CLKD and CLKB inverters in the middle | 8.46 | 4.47 |

`kazprim/views/floorplan.py` printed these sizes at commit 2d354d1.

Groups that share a net stand next to each other. Mi lies below M7 and M8 and the reset Mr+ and Mr- lies just across the well edge above them, so DIP and DIN join four groups in three rows. M7 and M8 and M1 and M2 sit one row apart on OUTP1 and OUTN1, the switches lie beside the latch on OUTP1 and LP, and the first buffer shares its rows with M1, M2 and the clock cells.

- A track runs only from the first to the last contact of its net in its row, plus its via landing. Where another net's contact lies between, the track falls in pieces, and each piece reaches a strap of its net.
- The tracks of a differential pair in one row take one span, mirrored about the axis, because the A units of an ABBA group lie outside its B units. The second buffer's OUTP and OUTN share one height, one half on each side.
- Nets of several rows are joined by vertical Metal3 straps. The A side of each differential net runs left of the axis and the B side at the mirror place, two track pitches (0.82 um) from their neighbours, and the two straps of a pair span one height. A strap joins only the rows that its net reaches. From the axis outward stand CLK, CLKD and CLKB, TAIL, LPB and LNB, OUTP1 and OUTN1, DIN and DIP, LP and LN, and OUTP and OUTN. OUTP1 and OUTN1 stand inside DIN and DIP because outside them OUTN1's largest driver-to-terminal resistance ran 0.38 ohm above OUTP1's, past its bound in the extraction spread study.
- In rows 2 and 5 a supply track lies between the tracks of LP and LN, since the latch regenerates against their coupling twice over. It cut that coupling from 13.2 fF to 8.5 fF and the delay at ss and Vicm 0.6 V from 1.47 ns to 1.43 ns (exploration at the final sizes before commit bf583ec, and the signoff run at commit bf583ec). Shields in the other three rows of LP and LN would take the block to 635 um2, past the area row.
- Which net of a pair lies nearer its devices sets a few tenths of an ohm between the two sides. LP and LN take turns over rows 1, 2 and 6, which cut the resistive share of the systematic offset at tt and Vicm 0.9 V from 0.27 mV to 0.16 mV (report *Extraction spread of the comparator's systematic offset*, at commits 2d354d1 and 9d819b4).
- The ports INP, INN, CLK, OUTP and OUTN are labelled on their first Metal2 track, and VDD and VSS on their rings. The inner nets carry text labels without pins, which the extraction and the geometry check read.

### Floorplan and area

Each row's box is split among its units in proportion to their Activ widths, and what no row covers counts as rings and routing. `make floorplan` printed this table at commit 3503aa6.

| group | area, um2 | budget, um2 |
|---|---|---|
| first stage | 49.42 | 90 |
| first-stage reset | 34.33 | 35 |
| latch inputs | 52.74 | 35, over |
| NMOS latch pair | 45.64 | 40, over |
| PMOS latch pair | 40.99 | 40, over |
| transmission gates | 75.43 | 50, over |
| clock cells and output buffers | 98.81 | 60, over |
| rings and routing | 200.89 | 150, over |
| block | 598.26 | 600, the area row |

The block is 16.49 um wide and 36.28 um tall, against 12.88 um and 46.39 um for the first layout. Its aspect ratio of 2.20 to 1 misses the architecture's 2:1 (see Not done yet). The rows are as tall as their track stacks, so the smaller devices of this sizing did not shrink them, and the two shield tracks added 0.82 um of height. `tests/test_area.py` keeps the six groups over their budgets as listed misses.

## Extraction

`signoff` extracts the layout with Magic, with resistance and capacitance (`parasitics = "rc"` in `signoff/comparator.toml`), and every bench of the configuration runs on that netlist. `make test` writes the same netlist with `signoff extract` to `build/extracted/boosted_comparator.spice` for the project's own checks. At commit 405bc44 the extracted netlist holds 856 resistors, 614 of them on VDD and VSS, and 548 capacitors. At the sizes of commit a1817c8 the seven rows gave 945 resistors (698 on the supplies), and the first layout 1,445 resistors and 520 capacitors. The seven rows first gave 1,585 resistors, 1,338 on the supplies. Each loop of a net adds resistors to Magic's unsimplified extraction, and the supply nets had one for every bulk track tied to both sides of its ring and for every terminal landed on two or three bulk tracks. A bulk terminal now lands on its nearest bulk track only, and a bulk shield, which carries no current, on one side of its ring. That cut one 66 ns pattern run at tt from 30.4 s to 20.3 s on one thread (exploration before commit 917a48b, both netlists run side by side on one core each), against 9.9 s with the supply resistors shorted.

### Wiring against its budget

`kazprim/checks/wiring.py` sums the capacitors of each inner net over all its resistor pieces, with a coupling capacitor counted on both of its nets, and holds the net to the budget table of the architecture (section Floorplan, wiring and energy), kept in `kazprim/blocks/wiring_budget.toml`. A net over its budget fails unless `signoff/pending` lists it. `make test` runs it, and on the extraction of commit 405bc44 it printed:

| net | wiring, fF | budget, fF | sizes of commit a1817c8, fF |
|---|---|---|---|
| DIP, DIN | 26.81, 26.78 | 3 | 26.61, 26.58 |
| OUTP1, OUTN1 | 33.54, 33.41 | 5 | 33.37, 33.33 |
| LP, LN | 34.63, 34.56 | 5 | 34.17, 34.08 |
| LPB, LNB | 13.52, 13.33 | 3 | 13.91, 13.72 |
| OUTP, OUTN | 6.63, 6.61 | 3 | 6.57, 6.55 |
| CLKB | 9.31 | 3 | 9.74 |
| CLKD | 15.89 | 3 | 16.78 |
| TAIL | 11.69 | 3 | 11.70 |
| CLK | 10.86 | 10 | 10.95 |

Every net is over its budget and stands open in `signoff/pending` with its figure. The resizing left the wiring where it was, for two reasons.

- A unit's finger width sets its height in the row, not the row's width, and the track stacks set most of each row's height. The tracks span the groups' fingers, which the resizing kept (two fingers a unit, two units a side), so every track kept its length.
- The tracks of a pair lie side by side in every row of an ABBA group, since both nets reach the whole group. The shield tracks of rows 2 and 5 turned 4.7 fF of LP to LN coupling into coupling to the supplies, which speeds the regeneration but leaves each net's sum about where it was.

The budgets ask for about a fifth of the present wiring. A net that reaches five rows of 11 um to 15 um tracks, as LP and OUTP1 do, cannot get there by sizes. Units of one finger at twice the width narrowed the latch rows but took at most 3.3 fF off any net and slowed the delay at ss by 0.2 ns (exploration at the sizes of commit a1817c8, not kept), so the floorplan itself has to change, with fewer rows on each net.

### Capacitance balance

`kazprim/checks/capacitance.py` sums the extracted capacitance of each differential pair and holds the difference to a bound. The bound keeps the systematic offset from that pair's wiring under a third of the 0.5 mV that the offset_systematic limit leaves for capacitance (design review R15), at the larger offset per 0.1 fF of the pair's two nodes in the report *Offset budget of the boosted comparator*. A pair whose shifts all lie below the study's resolution gets no bound, and the check says so. `make test` runs it on the extracted netlist, and on the extraction of commit 9d819b4 it printed:

| pair | first, fF | second, fF | difference, fF | bound, fF | offset, mV |
|---|---|---|---|---|---|
| DIP, DIN | 26.808 | 26.782 | +0.026 | 0.067 | 0.065 |
| LP, LN | 34.622 | 34.562 | +0.061 | 0.231 | 0.044 |
| OUTP1, OUTN1 | 33.546 | 33.408 | +0.138 | 0.340 | 0.068 |

These bounds come from the budget's run at commit 80f700d, on the schematic with the wiring budgets at the final sizes. There OUTP1 moves the offset by 0.049 mV per 0.1 fF against 0.135 mV in the run at commit 5a46420, so its bound is wider. The difference on OUTP1 and OUTN1 grew from 0.045 fF at the sizes of commit a1817c8 to about 0.13 fF at the final sizes, with the shields or without them (exploration before commit bf583ec). We have not traced it. The clock cells in the middle of rows 4 and 7 are not mirror images of each other, and the CLKD inverter's PMOS in four fingers instead of two took the difference to 0.092 fF (exploration, not kept).

- The two straps of a pair span one height, and a pair's tracks in one row take one span mirrored about the axis.
- `tests/test_capacitance.py` adds a capacitor just past the bound to each of the six nets in turn and the check fails, and one just inside and it passes. A netlist without one of the nets fails. An ngspice AC run of the extracted netlist without its devices gives DIN's total within 1 % of the check's sum.

### Geometry of the placed groups

`python -m kazprim.checks.geometry --blocks build/gds` runs the geometry check of the note *Primitives* on the block, with the groups DIN and DIP, OUTP1 and OUTN1, LP and LN, and LPB and LNB. Every group reads 0.0 nm between its centroids, each of the seven rows has a dummy at each end, and each ring is one closed loop around its devices (60 NMOS and 38 PMOS fingers). `tests/test_geometry.py` deletes a dummy, cuts the substrate ring and moves one unit on copies of the block, and each copy fails with its fault's words. One case is a listed miss: OUTP1 and OUTN1 join m78, m12 and the switches, so a small move of one M7 unit moves the joined centroids less than M7's own.

## Results after extraction

The figures below come from `signoff run signoff/comparator.toml` at commit 4011ab5 on a clean clone, on the extracted netlist of the seven-row layout at the sizes mended for CLK from `sg13g2_buf_4`, with nominal models except where samples are named. Each row holds at tt 27 C, ss 0 C and ff 85 C with VDD 0.9 V unless the row names fewer corners, and at the project's corner `fs_cold` (fs, 0 C, 0.9 V) of section Crossings. The figures in brackets are those of the sizes before this mend, from the run at commit 1057776.

| row | limit | tt 0.6 V | tt 0.9 V | ss 0.6 V | ss 0.9 V | ff 0.6 V | ff 0.9 V | fs_cold 0.6 V | fs_cold 0.9 V |
|---|---|---|---|---|---|---|---|---|---|
| delay (ns) | at most 1.5 | 0.980 (0.993) | 0.949 (0.966) | 1.263 (1.279) | 1.211 (1.233) | 0.817 (0.830) | 0.815 (0.830) | 1.257 (1.264) | 1.124 (1.140) |
| pattern | at least 16 | 16 (16) | 16 (16) | 16 (16) | 16 (16) | 16 (16) | 16 (16) | 16 (16) | 16 (16) |
| offset_systematic (mV) | within ±1 | -0.0625 (-0.0625) | -0.0625 (-0.0625) | -0.0625 (-0.0625) | -0.0625 (-0.0625) | -0.0625 (-0.0625) | -0.0625 (-0.0625) | -0.0625 (-0.0625) | -0.0625 (-0.0625) |
| energy (fJ) | at most 150 | 397.5 (393.0), missed | 397.8 (393.4), missed | | | | | | |

The delay is the slower of +1 mV and -1 mV, each the first decision after the DC operating point. The offset search resolves 0.125 mV and runs in continuous 250 MHz operation.

Every row but `crossing_wiring` takes CLK from an ideal source with 30 ps edges. CLK is to come from `sg13g2_buf_4` or a stronger driver, and `crossing_wiring` takes it from `sg13g2_buf_4`. At plain ss, 0 C, with CLK from `sg13g2_buf_4`, the slowest of the 16 decisions of the continuous delay bench read 1.307 ns at Vicm 0.6 V and 1.266 ns at 0.9 V. From `sg13g2_buf_1` it read 1.368 ns at Vicm 0.9 V, and 1.528 ns with the wiring times 1.2, past the delay row (exploration at commit f7e5625).

| row | limit | Vicm 0.6 V | Vicm 0.9 V |
|---|---|---|---|
| offset, sigma of 40 samples at tt (mV) | at most 8 | 5.37 (5.43) | 7.00 (7.28) |
| offset_mean of the same samples (mV) | within ±3 | -0.60 (-0.74) | -0.53 (-0.88) |
| offset_large_sample, sigma of 80 samples at tt (mV) | at most 8 | | 6.50 (6.94) |
| offset_stretch (mV, stretch) | at most 4 | 5.37, missed | 7.00, missed |

The first 40 samples of `offset_large_sample` are the offset row's own. The project's own run of seeds 1 to 80 on its own extraction of the same layout gave 7.00 mV for the first 40 and 6.50 mV for all 80, as `signoff` did (exploration at commit f7e5625). A sigma from 80 samples has a standard error of about 8 %. Over seeds 1 to 200 the sigma at Vicm 0.9 V read 6.61 mV, and the five draws of 40 samples in it read 5.96 mV to 7.00 mV (exploration at commit f7e5625). A change of layout reorders the extracted devices and deals the samples anew, so the sigma moves by that much between layouts even where the sizes that matter are the same.

The offset figures are taken with ideal sources on INP and INN. Through the kickback a source impedance moves the trip points. With 1 kOhm in series with each input the sigma at Vicm 0.9 V read about 4 % higher, 7.28 mV over seeds 1 to 40 and 6.78 mV over seeds 1 to 80, against 7.00 mV and 6.50 mV with ideal sources (exploration at commit f7e5625).

The crossing rows of section Crossings read as follows. `crossing_lowvdd` resolved ±1 mV and ±30 mV within 2 ns at fs, 0 C, 0.81 V at both Vicm, each the first decision after the DC operating point. `crossing_wiring`, the slowest of 16 decisions at 250 MHz at ss with the wiring times 1.2 and CLK from `sg13g2_buf_4`, read 1.440 ns at Vicm 0.6 V and 1.427 ns at 0.9 V, against the delay row's 1.5 ns.

The lowvdd_yield row (tt, VDD 0.81 V, ±30 mV, window 2.0 ns) resolved 40 of 40 samples at Vicm 0.6 V and at 0.81 V. The area row reads 598.26 um2 against 600 um2. The project's own row `offset_load`, with 5 fF on one output and 6 fF on the other in both orders, read -0.0625 mV at every corner and Vicm, inside its ±1 mV bound. Noise and kickback have no bench yet.

The energy row is missed by a factor of 2.7 and stands in `signoff/pending` with these figures, after the three sizings of the next section. The third sizing cut the energy by 64 fJ and 46 fJ and the offset sigma by 1.9 mV and 0.8 mV, for 13 ps to 60 ps of delay. The crossings mend gave back about 30 fJ and took 29 ps to 137 ps off the delay. The mend for continuous operation costs 5.6 fJ and 3.0 fJ, and the mend for CLK from `sg13g2_buf_4` 4.5 fJ and 4.4 fJ.

## Sizing on the compact layout

We sized the block against all of its rows at once, first on the schematic with every net's wiring budget as a capacitor and then after extraction. The report *Energy split of the boosted comparator* splits the energy per decision by the group that draws it from VDD, and the report *Offset budget of the boosted comparator* records each sizing step with its budget total, its energy and delay, its decisions at the crossings and its cost per net. Each sizing below was laid out on the seven-row floorplan and extracted. The schematic figures are with the budget capacitors.

| sizing | sizes | energy, schematic (fJ) | delay at ss, schematic (ns) | budget total (mV) | energy after extraction (fJ) | delay at ss after extraction (ns) |
|---|---|---|---|---|---|---|
| first compact layout | commit a1817c8, step 0 of the offset budget | 314.1, 295.6 | 0.92 | 4.32, 4.62 | 421.0, 405.1 | 1.398 |
| 1, the R11 targets | step 6: tail 0.7 um, M7, M8 3 um, M1, M2 1.5 um, M3, M4 3 um, Ms3, Ms4 1.5 um at 0.16 um, smaller clock cells and buffers | 125.6, 138.7 | 1.17 | 4.99, 5.77 | 253.9, 269.8 | no decision |
| 2, shield tracks alone | commit a1817c8 with LP and LN shielded in rows 2 and 5 | as first | as first | as first | 420.8, 405.1 | 1.376 |
| 3, final | step 7, the block's default | 255.1, 245.9 | 1.00 | 4.33, 4.70 | 357.5, 359.6 | 1.428 |

Energies are at Vicm 0.6 V and 0.9 V, and delays the slower of the two. The first sizing's schematic figures come from the exploration runs before commit bf583ec, which the offset budget's step 6 repeats. The extracted figures of sizings 1 and 2 come from the same exploration, with the project's energy and delay decks on a layout built and extracted at those sizes. The third comes from the signoff run at commit 9d819b4. The schematic figures of the first compact layout and the third sizing come from the offset budget's run at commit 80f700d. With M7 and M8 at 2 um a finger the third sizing read 336 fJ and 347 fJ, but an offset sigma of 7.3 mV at Vicm 0.9 V, against 5.3 mV at 2.5 um (exploration on a layout variant, not kept).

- The first sizing meets all four targets of design review R11 on the schematic. After extraction it made no decision within the compare phase at tt or ss, and its block grew to 607 um2 because its single-finger clock cells widened a row. At the sizes of step 5 the extracted latch settled at its balanced state, with LP and LN near 0.63 V and OUTP1 and OUTN1 near 0.25 V at tt, and separated only when CLK fell. The wiring on each latch node is five to seven times its budget, so the sizes that the budgets allow cannot drive it.
- The shields speed the regeneration, and the energy does not move.
- The third sizing is the smallest we found that holds every binding row after extraction with some margin. M3 and M4 at 1.25 um a finger made no decision at ss, M7 and M8 at 1.5 um a finger took the delay at ss past 1.5 ns, and a wider tail (1.5 um) or a later CLKD edge drew more energy, not less (exploration, not kept).

### Where the energy goes

The energy split at the final sizes (commit 9d819b4) gives, at Vicm 0.6 V and 0.9 V:

| group | schematic (fJ) | with budget capacitors (fJ) | after extraction (fJ) |
|---|---|---|---|
| latch PMOS pair, M3 and M4 | 134.5, 113.7 | 147.5, 125.8 | 205.3, 195.5 |
| first-stage reset, Mr+ and Mr- | 55.2, 68.4 | 61.0, 74.8 | 76.8, 89.8 |
| clock cells | 19.7, 19.7 | 24.7, 24.7 | 44.9, 45.0 |
| first buffer | 10.3, 8.9 | 12.5, 11.1 | 18.1, 17.6 |
| second buffer | 6.9, 7.0 | 9.4, 9.5 | 12.3, 12.3 |
| total | 226.5, 217.7 | 255.1, 245.9 | 357.3, 360.2 |

- M3 and M4 draw most of the energy, and most of theirs while CLK is high. On the schematic with the budget capacitors at Vicm 0.6 V they drew 114 fJ during the compare phase and 33 fJ in reset (one run at commit 2d354d1 with the split's sources, integrated over each half of one cycle). When CLKD turns the switches on, M3 and M4 drive current through Ms3 and Ms4 into M7 and M8 until DIP and DIN have fallen, and then through M1 and M2 until the latch decides. This is the current that gives the latch its boost (thesis section 3.2), and the charging of LP, LN, OUTP1 and OUTN1 is the smaller part.
- The reset draws the charge of DIP and DIN, which both fall each cycle. At 26.8 fF of wiring each they cost 2.2 fJ/fF and 1.6 fJ/fF, the dearest of the budgeted nets (report *Energy split of the boosted comparator*, cost per fF), because a slower first stage keeps the latch current flowing for longer.
- Extraction adds 131 fJ and 143 fJ. Of these 71 fJ and 82 fJ are in the latch PMOS pair, which conducts for longer with 27 fF to 35 fF on each latch node, and 25 fJ in the clock cells, which charge 16 fF on CLKD and 9 fF on CLKB against their 3 fF budgets.
- The clock cells draw 45 fJ after extraction against 20 fJ on the schematic, as they charge CLKB and CLKD and conduct through while the CLKB edge rises through the CLKD inverter. They keep the sizes of commit a1817c8 except the CLKD inverter's PMOS, halved to two fingers. At the latch sizes of commit a1817c8 that cut 20 fJ at Vicm 0.6 V and 8 fJ at 0.9 V without slowing the delay at ss, and the clock cells of the first sizing made no decision at tt with the present wiring (exploration before commit bf583ec, not kept).
- 150 fJ is out of reach on this floorplan. The final sizes draw 255 fJ and 246 fJ on the schematic even with every wiring budget met, so they would need the budgets and smaller devices both. The sizes that meet 140 fJ there decide nothing with the present wiring. Meeting the row needs a floorplan with about a fifth of the present wiring, and then the first sizing.

## Crossings

The report *Crossings* ran the delay and resolve benches after extraction beyond the three corners (run at commit e9c44f8, saved as the run before the mend). At the sizes of the third sizing the block decided nothing at 1 mV at fs, 0 C, 0.81 V, and missed the delay row at fs, 0 C, 0.9 V with 1.619 ns and at ss, 0 C, 0.9 V with the wiring scaled by 1.2 with 1.573 ns. At fs the NMOS half is fast and the PMOS half slow, and at 0 C and 0.81 V the latch settles at its balanced state with the switches on. The latch needs its NMOS and PMOS halves to pull about equally (thesis section 3.2), and the table below shows it deciding there only once M3 and M4 are stronger and Ms3 and Ms4 narrower (a lower X).

We tried the levers below one at a time and then together. Each candidate was built and extracted at the sizes of commit 1e55d59 with the change named, and run with `signoff sim` on the project's benches (exploration, not kept except the last row). The 0.81 V columns give the slower 1 mV decision of the two Vicm from the resolve bench with a 1 mV input and a 2 ns window, the 0.9 V columns the delay row's figure. Energy is at tt, and the offset sigma is the offset row's 40 samples at tt.

| change from the third sizing | fs 0 C 0.81 V (ns) | ss 0 C 0.81 V (ns) | sf 0 C 0.81 V (ns) | fs 0 C 0.9 V (ns) | ss 0 C 0.9 V (ns) | ss, wiring x1.2 (ns) | energy (fJ) | offset sigma (mV) |
|---|---|---|---|---|---|---|---|---|
| none, the crossings run | none | 1.983 | 1.546 | 1.619 | 1.428 | 1.573 | 357.5, 359.6 | 3.42, 5.38 |
| Ms3, Ms4 0.675 um (X 0.45) | none | 1.949 | 1.688 | 1.454 | 1.368 | 1.518 | 363.1, 369.0 | 3.80, 6.10 |
| M3, M4 at 0.16 um | none | 1.904 | 1.611 | 1.415 | 1.327 | 1.468 | 369.8, 373.5 | 5.19, 7.11 |
| X 0.45, M3, M4 at 0.16 um | 1.905 | 1.885 | 1.877 | 1.236 | 1.304 | 1.451 | 380.8, 387.5 | 5.77, 8.00 |
| X 0.45, M3, M4 at 0.18 um | none | 1.916 | 1.750 | 1.349 | 1.334 | 1.482 | 369.8, 376.1 | 6.42, 8.69 |
| X 0.45, M3, M4 2 um a finger | 1.522 | none | none | 1.080 | 1.454 | 1.640 | 421.7, 432.2 | 5.11, 7.64 |
| X 0.45, M1, M2 1.25 um a finger | none | none | 1.754 | 1.521 | 1.410 | 1.566 | 358.5, 363.1 | not run |
| X 0.45, M1, M2 1 um a finger | none | none | 1.868 | 1.626 | 1.477 | 1.642 | 353.8, 357.4 | not run |
| X 0.45, M3, M4 at 0.18 um, M1, M2 1.25 um | none | 1.976 | 1.811 | 1.411 | 1.373 | 1.528 | 364.8, 369.8 | not run |
| X 0.45, Ms1, Ms2 0.45 um | none | 1.949 | 1.681 | 1.463 | 1.369 | 1.519 | 363.9, 369.3 | not run |
| X 0.45, M3, M4 at 0.16 um, Ms1, Ms2 0.45 um | 1.926 | 1.885 | 1.847 | 1.248 | 1.305 | 1.452 | 380.8, 387.1 | 5.74, 7.98 |
| X 0.45, M3, M4 at 0.16 um, M7, M8 3 um | none | 1.904 | 1.890 | 1.307 | 1.328 | 1.471 | 395.0, 393.9 | 4.72, 6.30 |
| X 0.42, M3, M4 at 0.16 um, M7, M8 3 um | 1.795 | 1.933 | none | 1.196 | 1.346 | 1.495 | 405.1, 407.0 | not run |
| X 0.44, M3, M4 at 0.16 um, M7, M8 2.75 um | 1.889 | 1.900 | 1.966 | 1.237 | 1.318 | 1.466 | 390.4, 394.3 | 5.21, 6.63 |
| X 0.45, M3, M4 at 0.15 um, M7, M8 2.75 um | 1.901 | 1.877 | none | 1.208 | 1.302 | 1.445 | 396.0, 398.4 | 4.93, 6.76 |
| X 0.45, M3, M4 at 0.16 um, M7, M8 2.75 um, kept | 1.955 | 1.894 | 1.883 | 1.269 | 1.315 | 1.460 | 387.3, 389.4 | 5.14, 6.49 |

The first row is the crossings run's, and its energy and sigma are those of the signoff run at commit 9d819b4. The row with X 0.45 and M3, M4 at 0.16 um gives the delays of its first exploration and the energy and sigma of a `signoff run` on the same sizes.

- Only a stronger PMOS half together with a lower X decides at fs, 0 C, 0.81 V. Either alone makes no decision there.
- Both raise the latch's share of the offset. With X 0.45 and M3, M4 at 0.16 um the sigma at Vicm 0.9 V reached 8.00 mV, on the offset row's 8 mV. M3 and M4 at 0.18 um read a higher sigma still, 8.69 mV, which we did not trace. Forty samples give a sigma to about ±11 %.
- The skewed corners pull against each other. A PMOS half strong enough for fs with margin (2 um a finger) leaves ss and sf undecided at 0.81 V, and a lower X with wider M7 and M8 leaves sf undecided. A weaker NMOS half slows ss until it no longer decides.
- Wider M7 and M8 carry more signal current into OUTP1 and OUTN1 and take the offset back, at some cost in the fs decision at 0.81 V. At 2.75 um a finger every crossing decided, and the sigma at Vicm 0.9 V read 6.49 mV by the search from the operating point.

We kept the last row, and the block now adds the tail, reset pair and buffers of section Operation. `crossing_lowvdd` takes the first decision after the DC operating point with a 30 ps CLK edge. In continuous operation at 250 MHz with the same edge, the 1 mV decision at fs, 0 C, 0.81 V is made within 2 ns in every cycle at both Vicm, the slowest of 16 in 1.940 ns at Vicm 0.6 V and 1.804 ns at 0.81 V (exploration at commit f7e5625). With CLK from `sg13g2_buf_4` it is made in every cycle but the first at Vicm 0.6 V (report *Crossings*). The crossings mend cost about 30 fJ against the third sizing, on an energy row that is missed already. The crossings report gives every point at these sizes.

The three crossings are kept as rows of the comparator configuration, so that each landing runs them:

| crossing | kept by | runs | transient a run |
|---|---|---|---|
| fs 0 C 0.81 V | row `crossing_lowvdd` at the corner `fs_cold`, ±1 mV and ±30 mV within 2 ns at both Vicm | 4 | 2 x 3.5 ns |
| fs 0 C 0.9 V | the corner `fs_cold` (fs, 0 C, 0.9 V), where every row without corners of its own holds: delay, pattern, offset_systematic and the project's offset_load | 2, 2, 2, 4 | 2 x 3.5 ns, 66 ns, 10 x 2.1 ns, 10 x 2.1 ns |
| ss 0 C 0.9 V, wiring x1.2 | row `crossing_wiring` at the corner ss, both Vicm, every decision of 16 at 250 MHz with CLK from `sg13g2_buf_4` | 2 | 64 ns |

The corner also adds 2, 2 and 2 runs to the faults that fail the delay, pattern and offset_systematic rows. `signoff` cannot scale the extracted wiring itself, so `crossing_wiring` runs the continuous delay bench, `kazprim/benches/delay_continuous.sp`, through a command bench, `kazprim/benches/wiring.py`, which scales every capacitor of the extracted netlist that `signoff` hands it and leaves the devices and resistors alone. The continuous bench drives CLK from the kit's `sg13g2_buf_4` on a supply of its own, from an ideal pulse with 50 ps edges, and times each of 16 decisions at 250 MHz on alternating ±1 mV, the input switched in the middle of each reset phase. With the delay bench's ideal clock in place of the driver, its first decision starts from the DC operating point as the delay bench's does, and `tests/test_benches.py` holds the two within 2 ps of each other. When the command bench still ran the delay bench, at factor 1.0 it read 1.2854 ns to 1.3043 ns at ss and Vicm 0.6 V, and 1.2740 ns to 1.2874 ns at Vicm 0.9 V, against 1.2857 ns to 1.3040 ns and 1.2745 ns to 1.2868 ns from the delay bench itself in `signoff sim`, within 0.6 ps (exploration runs at the first mended sizes).

## Planted faults

Each fault is a patch in `tests/faults` that changes the unit list of one group. The netlist and the layout both take their units from that list, so both views follow the patch, and LVS matches on every faulted copy. Each fault runs its row at every corner of the row, `fs_cold` included. The run at commit 4011ab5 gave:

| entry | change | row | result |
|---|---|---|---|
| `ms1_wide` | Ms1 at three times its width | delay | caught: 2.0 ns printed at 8 of the 16 decisions |
| `ms1_wide_pattern` | the same | pattern | caught: 8 of 16 at seven of the eight points, 16 at ss and Vicm 0.6 V |
| `input_finger_halved` | unit a0 of Mi+, one 2 um finger, at 1 um | offset_mean | caught: mean +9.55 mV at Vicm 0.6 V and +11.08 mV at 0.9 V |
| `input_finger_halved_systematic` | the same | offset_systematic | caught: 8.44 mV to 13.06 mV over the corners |
| `input_finger_halved_sigma` | the same | offset | not caught, a listed miss: sigma 4.16 mV and 5.28 mV |

The last entry is the miss of design review R2. `signoff` takes sigma about the sample mean, and with the fault the sigma reads 1.2 mV lower at Vicm 0.6 V and 1.7 mV lower at 0.9 V while the mean moves by about 10 mV. The fault changes the layout, which can deal the samples anew (section Results after extraction). Each unit of the input pair is one finger and its own instance, so no instance is split by the fault.

## Systematic offset on every extraction

`signoff` extracts one GDS into netlists that differ from run to run in which resistor piece of a net takes each device terminal and coupling capacitor. On the first layout one draw read offset_systematic 1.1875 mV at ff and Vicm 0.9 V, and a clean clone of main failed its CI on such a draw. We therefore hold the offset by two readings that repeat, and report the draws as a check (design review R13). The report *Extraction spread of the comparator's systematic offset* (`make spread`, commit 2a52f7e, at the layout of commit 9d819b4) gives every figure, and these are its results over tt, ss and ff at both Vicm:

| reading | bound | result | at commit de4a885 |
|---|---|---|---|
| every resistor shorted | within ±0.5 mV | -0.247 mV to +0.058 mV | -0.302 mV to -0.163 mV |
| resistive share, all resistors less all shorted | under 0.25 mV | -0.199 mV to -0.010 mV | +0.014 mV to +0.066 mV |
| five extractions, offset with all resistors | check only | 5 distinct netlists, -0.274 mV to -0.093 mV | 3 distinct netlists |

- A pair's share is taken by shorting both of its nets together. DIN and DIP, LP and LN, VDD and VSS carry more than 0.05 mV at some point. The largest are -0.258 mV on LP and LN and +0.197 mV on VSS, both at ff and Vicm 0.9 V, and they partly cancel.
- The LP and LN share grew from 0.189 mV at the old sizes. Which net of the pair lies nearer its devices in each row sets a few tenths of an ohm between the sides, and with the shield tracks LP and LN lay two pitches apart in depth. The first run at the final sizes (commit 2d354d1) read a resistive share of 0.270 mV, past the bound. LP and LN now take turns over rows 1, 2 and 6, and the largest share is 0.199 mV.
- CLKD, which both halves share, carried 0.051 mV at ff and Vicm 0.9 V in the run at commit 9d819b4, so the study now holds it like a supply, by the largest resistance from the CLKD inverter to the Ms3 and Ms4 gates. The two sides differ by 0.70 ohm at 0.8 uV per ohm.
- The largest driver-to-terminal resistances of each pair and supply differ by at most 2.64 ohm (DIN and DIP, against a bound of 13.44 ohm), and LP and LN by 0.07 ohm against 1.33 ohm.
- As a second check the readings with all resistors agree in sign with the `signoff run` above at every point, whose search resolves 0.125 mV.

## Sign-off runs and CI time

The comparator configuration counts its runs against the budget table of the architecture (one run is one corner, condition and sample):

| item | runs, architecture | runs here | transient a run |
|---|---|---|---|
| delay, pattern, energy | 6, 6, 2 | 8, 8, 2 | 2 x 3.5 ns, 66 ns, 40 ns |
| offset Monte Carlo, offset_large_sample | 80 | 120 | one transient of 42.9 ns |
| offset_systematic | 6 | 8 | one transient of 42.9 ns |
| offset_load, the project's row | | 16 | one transient of 42.9 ns |
| lowvdd_yield | 80 | 80 | 2 x 3.5 ns |
| crossing_lowvdd, crossing_wiring, the project's rows | | 4, 2 | 2 x 3.5 ns, 64 ns |
| noise, kickback | 3, 3 | not built | |
| faults | 172 | 184 | two Monte Carlo reruns of 80, and 8, 8 and 8 |

The corner `fs_cold` and the two crossing rows of section Crossings add 2 delay, 2 pattern, 2 offset_systematic, 4 offset_load and 6 crossing runs to the rows, 314 ns of transient in all, and 6 runs to the faults, 188 ns.

The time of an extracted transient follows the resistors of the netlist, most of them on the supplies (design review R14):

| layout | resistors, on VDD and VSS | capacitors | one 66 ns pattern run, one thread | comparator configuration on 2 cores |
|---|---|---|---|---|
| first layout, commit a1817c8 | 1,445, 1,197 | 520 | 30.8 s | 39 min 7 s: 15 min 23 s rows, 23 min 44 s faults |
| seven rows, commit abf689a | 1,585, 1,338 | 552 | 30.4 s | 34 min 45 s: 13 min 47 s rows, 20 min 58 s faults |
| seven rows, one bulk landing, commit de4a885 | 945, 698 | 552 | 19.0 s | 26 min 3 s: 10 min 24 s rows, 15 min 38 s faults |
| final sizes, commit 9d819b4 | 856, 614 | 552 | 19.1 s to 21.7 s | 20 min 47 s: 8 min 46 s rows, 12 min 0 s faults |
| mended for the crossings, commit c426dfe | 856, 614 | 552 | 23 s to 29 s | 29 min 43 s: 12 min 17 s rows, 17 min 26 s faults |
| the same sizes, commit b382d7f | 856, 614 | 552 | 23 s to 33 s | 32 min 22 s: 13 min 15 s rows, 19 min 7 s faults |

- The pattern runs were timed with the project's pattern deck at tt and Vicm 0.6 V, one ngspice thread on a core of its own, while other runs used other cores. The first layout's figure is the architecture's. The time moves with the machine's load: the same deck on the netlist of commit de4a885 took 24.0 s inside the extraction spread study, with six runs at once. With the supply resistors shorted the first seven-row netlist took 9.9 s, so the supplies still cost about half of the run.
- The final sizes' pattern runs were timed inside the extraction spread study, with two runs at once, at commits 9d819b4 and 2a52f7e. The mended sizes' runs are the eight pattern runs of the CI runs at commits c426dfe and b382d7f, two at once.
- The configuration times are those of `signoff run signoff/comparator.toml` on 2 cores of their own (`taskset -c 0,1` up to commit de4a885, `taskset -c 6,7` at commit 9d819b4) on a clean clone at each commit. The primitives configuration took 15 s and `make` 20 s in the run at commit de4a885.
- The configurations at commits c426dfe and b382d7f were timed inside `.ci/run` on a clean clone with an empty HOME, on 2 cores of their own (`taskset -c 6,7`) with the rest of the machine mostly idle, which took 38 min 9 s and 40 min 36 s in all. The two commits differ in documents and tests only, so the 2 min 39 s between them is the machine's own spread.
- The comparator configuration took 29 min 43 s and then 32 min 22 s, so it stands at the architecture's 30 minutes and past it in the second run. This is a budget fault, left open. The mended sizes run each transient about 30 % longer on a netlist of the same size, and the corner `fs_cold` and the crossing rows add about a tenth to the simulated time of the rows. The extraction misses its 600-resistor goal with 856.

The offset search in continuous operation runs one transient of 42.9 ns, a warm-up cycle and ten decisions at 250 MHz, where the search from the operating point ran ten transients of 2.1 ns. With `offset_large_sample` the rows run 144 offset searches and the faults 168. In the run at commit 1057776, inside `.ci/run` on a clean clone with an empty HOME and all 8 cores of the machine, the comparator configuration took 608 s for its rows and 1569 s for its faults, and `.ci/run` reached its end 43 min 23 s after it started. The configuration failed there on the pending row of `crossing_wiring`, whose row now holds, so the conventional configuration did not run in it. Its ngspice runs, timed from the files of each run folder, add up to 4,564 s for the rows and 6,912 s for the faults on one core each, while eight ran at once. On 2 cores the configuration would therefore take well over an hour. It was not timed on 2 cores at this commit. The run at commit 4011ab5, on a clean clone with all 8 cores shared with exploration runs, took 784 s for the rows and 2027 s for the faults. Inside `.ci/run` on a clean clone at commit 85b97b6, with an empty HOME and all 8 cores, it took 756 s for the rows and 2178 s for the faults, and `.ci/run` took 61 min 3 s, past its hour even on 8 cores. The extraction of the mended layout holds as many resistors and capacitors as the one before (856 and 556), and one offset search takes as many time points (4,484) and about as many iterations, but ngspice spends 47 % longer factoring its matrix, 16.2 s against 11.0 s, so the search takes 33 s against 26 s (one search at tt and Vicm 0.9 V on each extraction, exploration at commit f7e5625). This is a budget fault, past the architecture's 30 minutes and past the hour that `.ci/run` is allowed on 2 cores, and it is left open.

## Not done yet

- The energy row is missed, see Sizing on the compact layout. It stands in `signoff/pending` with its best figure and says why it is out of reach on this floorplan.
- Every inner net is over its wiring budget, see Wiring against its budget. The budgets were not moved, since no sizing met the R11 targets with other numbers after extraction.
- The aspect ratio is 2.20 to 1, against the architecture's 2:1. The height is set by the track stacks, and the two shield tracks added 0.82 um. Inside the 600 um2 of the area row, 2:1 needs a height of at most 34.6 um, 1.6 um lower than now. Tracks of two nets share a height only where their contacts do not interleave, which the ABBA groups prevent for every differential pair. We tried sharing CLKD and CLKB in the two clock rows, which saves two heights, but the CLKB gate track cannot then reach a strap without crossing CLK's contacts (exploration before commit e4e59a1, not kept).
- The 600-resistor goal of the extraction is missed with 856.
- The comparator configuration is past the architecture's 30 minutes on 2 cores, and with the offset search in continuous operation its ngspice runs add up to about 3 hours on one core (section Sign-off runs and CI time). At commit 85b97b6 `.ci/run` took 61 min on 8 cores. The budget fault is not mended. The extraction's 856 resistors, against the goal of 600, are the layout's lever, and the offset search's 42.9 ns, which the two Monte Carlo reruns of the faults repeat 160 times, the benches' largest.
- The noise and kickback benches.
