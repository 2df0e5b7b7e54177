# Primitives

Each primitive is one generator in `kazprim/primitives`. Its frozen parameter object gives `units`, the list of unit devices, and the same list makes the hdl21 netlist and the KLayout layout. Six primitives are drawn and signed off, with the inverter besides. Every primitive that the comparator uses can also be drawn without its ring, as the block places it.

## Layout style

One row placer, `kazprim/primitives/rows.py`, draws every primitive from its units and a plan of tracks for each row.

- Every unit is one SG13_dev PCell. Units of a row sit 0.21 um apart, the kit's Activ space, and every other active unit is mirrored. Two units then meet drain to drain or source to source, and each row is mirror-symmetric about its centre. Drawn all one way, a unit of an odd finger count would put A's drain beside B's source at both A-B junctions of A B B A, which loads one drain alone.
- Source and drain columns rise to Metal2 channel tracks. The tracks lie over the devices, and continue below them where the devices are narrower than the stack.
- The fingers of a unit are joined by a poly strap and a Metal1 bar beside them. A Metal1 stub takes each gate to the gate tracks, the first of which lies over the bars.
- Every stub runs to the last track of its stack, whichever track it is tied to, so that A and B carry the same wire. The drain tracks of a pair lie between two S tracks and its gate tracks between two bulk tracks, so that A and B see the same neighbours.
- Tracks of one net in two places are joined by Metal3 straps. In a primitive of two rows both rows keep one track order, so that the straps of A and B have one length and lie as mirror pairs about the axis.
- Two nets whose straps lie at mirror places about the axis have straps of one span, from the lower end of either to the upper end of either. A track reaches past its row to every strap of its net, which in a block may lie beyond a narrow row.
- A track runs only from the first to the last contact of its net in its row, plus its landings on straps. Nets may share one height, each on its own piece between the other's contacts, and a net in pieces reaches a strap from every piece. The tracks of a differential pair in one row take one span, mirrored about the axis.
- Units of different heights in one row are lifted so that their Metal1 tops meet, and the channel tracks reach every column.
- A dummy has its source, drain and gate joined in Metal1 and tied to a bulk track. Every terminal on the bulk net lands on its nearest bulk track only, since each loop of a supply net adds resistors to the extracted netlist.
- Each outer unit of A B B A has the dummy's bulk bar beside its gate bar, where the inner units have each other. Where two units of one gate net stand side by side, a bulk bar between their gate bars gives every unit one bulk neighbour.
- With `ring` on, a substrate ring surrounds all rows and an NWell ring surrounds the PMOS rows, and the bulk tracks end on the rings. A bulk track with contacts lands on both sides of its ring, and a bulk shield without contacts on the left side only. With `ring` off, the bulk tracks end at the cell's sides, where the block ties them to its own rings.
- A cell of two rows has its NMOS row below and its PMOS row above, flipped so that one row's gates or channel face the other's.
- Rows of one kind, which only a block stacks, stand 0.2 um apart, the Metal1 space between their via pads and a little more.

## Common-centroid pair

`pair_abba` places a pair in one row as A B B A, with one dummy unit of the same W and L at each end. The reference size is the comparator's planned input pair, 8 um in 4 fingers a side.

| port | description |
|---|---|
| DA, DB | drains of side A and side B |
| GA, GB | gates of side A and side B, or one port G with `shared_gate` |
| S | common source |
| B | bulk, ring and dummies |

| parameter | reference value | meaning |
|---|---|---|
| `model` | `sg13_lv_nmos` | `sg13_lv_nmos` or `sg13_lv_pmos` |
| `width` | 2.0 um | width of one finger |
| `length` | 0.26 um | gate length |
| `fingers` | 2 | fingers of one unit |
| `units` | 2 | units a side, even, repeated as ABBA |
| `ring` | on | draws the substrate ring, or the NWell ring for PMOS |
| `shared_gate` | off | one gate port G for both sides, as the reset pair Mr+ and Mr- needs |

The reference cells are `pair_abba`, `pair_abba_pmos` (the same size in PMOS, where B is the NWell tie) and `pair_abba_shared`.

## Cross-coupled pair

`cross_pair` is the pair with each gate tied to the other side's drain inside the cell. The gate stack repeats the drain stack's order, so the Metal3 strap from DA's drain track to the gate track of the B units is as long as DB's, and the two straps mirror each other. It serves the conventional latch. The boosted latch keeps M1 to M4 as separate pairs (design review, R10). Its ports are DA, DB, S and B, and its reference size is 0.5 um by 0.13 um in two fingers, two units a side.

## Transmission gate pair

`tgate_pair` holds the two switches of a matched pair in one cell, side A between XA and YA and side B between XB and YB. The NMOS halves form one row as A B B A and the PMOS halves a second row, each with a dummy at both ends. In every unit the drain is on the X side.

Both ends of a switch differ between the sides. In A B B A the outer units have a dummy beside them and the inner units each other, so one side's end would carry the dummy's capacitance alone. Each row therefore has a dummy between its two inner units as well, which gives every unit one dummy and one unit of the other side beside it. For the same reason each channel stack has a bulk track at both ends, since the track beside the devices would otherwise load YA in one row and YB in the other. The report *Capacitance balance of the comparator's groups* gives the switches' figures at the comparator's sizes.

| port | description |
|---|---|
| XA, YA, XB, YB | the two switches |
| GN | gates of both NMOS halves |
| GPA, GPB | gates of the PMOS halves, or one port GP with `shared_pmos_gate` |
| VDD, VSS | PMOS and NMOS bulk, and the dummies |

The reference cell has NMOS units of 1 um at 0.13 um and PMOS units of 0.3 um at 0.13 um, two units a side.

## Inverter

`inverter` is one inverter with ports A, Y, VDD and VSS, with the NMOS and the PMOS sized apart. With `matched` it is two equal inverters interleaved as a matched pair, with ports AA, YA, AB, YB, VDD and VSS, and each of its rows is A B B A with a dummy at both ends. The comparator uses single inverters for its clock cells and matched pairs for its output buffers.

## Current mirror

`mirror` places `input_units` input units and `ratio` times as many output units in one row, interleaved about the centre so that the row reads the same from both ends, with a dummy at each end. The input units are diode-connected, and every gate is on IN.

| port | description |
|---|---|
| IN | input drain and every gate |
| OUT | output drain |
| S | common source |
| B | bulk, ring and dummies |

The reference cell has units of 1 um by 1 um in one finger, two input units and a ratio of 2, so the row reads O I O O I O between its dummies. Odd counts of both input and output units are refused, since their centroids could not coincide.

## MOS capacitor

`moscap` is one NMOS unit with source, drain and bulk on B and the gate on G. Its finger count is the value asked for over the capacitance of one finger at VGS = VDD, 12.39 fF/um2 at tt. A value more than 10 % from what whole fingers give is refused. The reference cell asks for 100 fF with fingers of 2 um by 1 um, which gives four fingers.

## Guard ring

`guard_ring` draws a closed loop of Activ, pSD, Cont and Metal1 around a given box, with its port B labelled on Metal1. With `nwell` it is an NWell tie for PMOS groups, the same loop without pSD inside one NWell rectangle that reaches 0.24 um past the ring. Every contact, pin and label lies on the 5 nm grid for every box that the generator accepts, including boxes whose sides are odd multiples of 5 nm. Each side must be long enough for one contact at the kit's spacing from the corner rows, which is 0.68 um less the ring width.

## Results

The figures below come from `signoff run signoff/primitives.toml` at commit 67330e2, after extraction with resistance and capacitance, in `.ci/run` on a clean clone. The kit's KLayout LVS ran in the same `make test`. The areas without a ring are those of `build/gds/ringless`, which `make` wrote at the same commit.

| cell | kit DRC | Magic and netgen LVS | kit LVS, one device a finger | area with ring, um2 | area without ring, um2 |
|---|---|---|---|---|---|
| pair_abba | no violation | 6 devices, 6 ports | 8 devices | 63.2 | 41.1 |
| pair_abba_pmos | no violation | 6 devices, 6 ports | 8 devices | 68.1 | 44.9 |
| pair_abba_shared | no violation | 6 devices, 5 ports | 8 devices | 53.4 | 32.4 |
| cross_pair | no violation | 6 devices, 4 ports | 8 devices | 48.1 | 29.1 |
| tgate_pair | no violation | 14 devices, 9 ports | 8 devices | 102.7 | 57.4 |
| inverter | no violation | 2 devices, 4 ports | 2 devices | 22.4 | 4.7 |
| inverter_matched | no violation | 12 devices, 6 ports | 8 devices | 84.8 | 44.3 |
| mirror | no violation | 8 devices, 4 ports | 6 devices | 62.3 | 36.1 |
| moscap | no violation | 1 device, 2 ports | 4 devices | 29.4 | 15.6 |
| guard_ring | no violation | not judged, see below | not run | 54.0 | |
| guard_ring_nwell | no violation | not judged, see below | not run | 58.3 | |

The kit's LVS cannot see the dummies, because its deck removes every device whose terminals share one net, so its device counts leave them out. The geometry check finds them on the GDS instead.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| pair_match, mV | within ±0.1 | 0.00251 | 0.00249 | 0.00255 |
| mirror_ratio, % | within ±0.5 | 0.00547 | 0.00525 | 0.00552 |
| moscap_value, % | within ±10 | +1.63 | -1.45 | +4.42 |

- `pair_match` is the gate-voltage difference of side A less side B at 10 uA a side with both drains at 0.45 V. A deliberate 1 mV source in series with GA moves the figure by -1.000 mV on the extracted netlist, as `tests/test_pair_match.py` requires within 0.05 mV.
- `mirror_ratio` is the output current against twice the 10 uA input, with the output drain held at the input's voltage. On the schematic netlist with one output unit dropped the figure reads -25.000 %, and with one added +25.000 %, as `tests/test_mirror.py` requires within 0.01 %.
- `moscap_value` is the capacitance from G to B at 1 MHz with the gate at VDD, against the 100 fF asked for. A triangle through VDD gives the capacitance from I = C dV/dt, and `tests/test_moscap.py` holds it within 0.5 % of the AC figure on the schematic and on the extracted netlist. On the schematic they read 99.116 fF and 99.111 fF. The oxide of the kit's model gives a hand figure of 123.3 fF for the gate area, and the AC figure is 0.80 of it, as the test requires between 0.7 and 1.0. The rest is the poly depletion and the inversion layer's own capacitance in series with the oxide.

`signoff` fails the LVS of both rings with "the schematic holds no device", and the kit's LVS compares nothing on them either. The ring check in `kazprim/checks/ring.py` stands in, with `--nwell` for the NWell tie. It requires Activ and Metal1 each to form one loop with one hole, pSD on the substrate ring and none on the NWell tie, contacts under the Metal1 loop on every side, NWell 0.24 um past the tie, and the label on the ring.

## Comparator groups

`make` also writes each group of the comparator at its own sizes, without a ring, into `build/gds/groups`. The block places the same rows, several groups side by side in a row, and its area by group against the floorplan's budgets is in the note *Boosted comparator*, section Floorplan and area.

## Balance of the groups

Every matched group of the comparator is extracted alone at its own sizes by `make balance`, which writes the report *Capacitance balance of the comparator's groups*. Summed over the groups, DIN and DIP differ by 0.015 fF, OUTP1 and OUTN1 by 0.025 fF and LP and LN by 0.051 fF, at commit 75796e6, which the report names. Three choices of the row placer give that balance. The reference cells were extracted by `signoff extract signoff/primitives.toml` and summed by `kazprim/checks/capacitance.py` at commit 79936ca, before the three, and at commit 67330e2, after them.

| cell | nets | before, fF | after, fF |
|---|---|---|---|
| pair_abba | GA, GB | +0.096 | +0.029 |
| tgate_pair | XA, XB | +0.613 | +0.001 |
| tgate_pair | YA, YB | -0.014 | -0.007 |
| tgate_pair | GPA, GPB | +0.143 | -0.000 |
| inverter_matched | AA, AB | +0.296 | +0.070 |
| inverter_matched | YA, YB | +0.613 | -0.009 |

- Alternate orientation. With every unit drawn one way, a unit of one finger puts A's drain beside B's source at both A-B junctions, which is what loaded XA of the tgate and YA of the inverter. The input pair's units have one finger.
- Gate shields, for GA and GB, GPA and GPB, AA and AB.
- The tgate's middle dummy and channel shields, described above.

## Checks of the project's own

### Geometry

`kazprim/checks/geometry.py` extracts the devices and nets of a GDS with KLayout and never reads `units`.

- The centroid of side A and of side B of every matched group, NMOS and PMOS apart, must lie within 5 nm of each other.
- Every row that holds a device of a matched group must have a dummy, with gate, source and drain on one net, at each end.
- Every substrate ring and NWell ring must be one closed loop around all the devices it guards.

It runs on every reference cell in `make test` with `--reference`. With `--blocks` it runs on the placed comparator, as the note *Boosted comparator* describes. Every cell reads 0.0 nm between its centroids. Its two planted faults are `[[fault]]` entries of `signoff/primitives.toml`, and the run above caught both.

| fault | damage to a copy of `pair_abba` | message |
|---|---|---|
| dummy_deleted | the leftmost device instance is deleted | no dummy at the left end |
| ring_segment_deleted | a piece of the ring's top side is cut | substrate ring: one piece with no hole, not one closed loop |

### Own rules

`kazprim/checks/rules.py` checks LU.b and the wide-metal spacings of the specification on every reference cell in `make test`. The ringless groups are left out, since their ties come from the block. Its drawn cases, just inside and just outside each rule on Metal1 to Metal5 and TopMetal2, are in `tests/cases/rules`, and `tests/cases/rules/kit_drc.toml` records the kit's DRC verdict on the same cases beside the script's. The kit's deck differs from the rule as specified in 16 of its 98 cases.

- It names no wide-metal space when both lines are wide, on every metal.
- It passes an N+ area of which any part lies within 20 um of a tie.
- Its reach is an octagon, whose corners lie 21.65 um from the tie.
- It counts P+ Activ with no contact, or with a contact and no Metal1, as a substrate tie.
