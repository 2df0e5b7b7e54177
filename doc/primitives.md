# Primitives

Each primitive is one generator in `kazprim/primitives`. Its frozen parameter object gives `units`, the list of unit devices, and the same list makes the hdl21 netlist and the KLayout layout. Two primitives are drawn and signed off so far. Two more, and the PMOS and shared-gate forms of the pair, have their netlist side only.

## Common-centroid pair

`pair_abba` places an NMOS pair in one row as A B B A, with one dummy unit of the same W and L at each end. Every unit is one SG13_dev `nmos` PCell, and every dummy has its gate, source and drain on the bulk net. The row sits inside a substrate guard ring drawn by `guard_ring`.

| port | description |
|---|---|
| DA, DB | drains of side A and side B |
| GA, GB | gates of side A and side B |
| S | common source |
| B | bulk, guard ring and dummies |

| parameter | reference value | meaning |
|---|---|---|
| `model` | `sg13_lv_nmos` | `sg13_lv_nmos`, or `sg13_lv_pmos` with no layout yet |
| `width` | 2.0 um | width of one finger |
| `length` | 0.26 um | gate length |
| `fingers` | 2 | fingers of one unit |
| `units` | 2 | units a side, even, repeated as ABBA |
| `ring` | on | draws the guard ring |
| `shared_gate` | off | one gate port G for both sides, with no layout yet |

The reference size is the comparator's planned input pair, 8 um in 4 fingers a side.

The routing is mirror-symmetric about the row's centre. Gates leave upwards on Metal1 to two Metal2 tracks, and sources and drains leave downwards to three. Every track has one length, and every gate and drain stub runs to the outer track of its group, so that A and B carry the same wire. The drain tracks lie between two S tracks, joined by one strap on the axis, and the gate tracks lie between two bulk tracks tied to the ring.

A PMOS pair has the same ports, with B as its NWell tie. With `shared_gate`, GA and GB become one port G, as the comparator's reset pair Mr+ and Mr- needs. `layout()` refuses both forms until they are drawn.

## Transmission gate pair

`tgate_pair` holds the two switches of a matched pair in one cell, side A between XA and YA and side B between XB and YB. The NMOS halves form one row as A B B A and the PMOS halves a second row, each with a dummy at both ends. NMOS and PMOS are sized apart, because the latch needs a small PMOS half. In every unit the drain is on the X side.

| port | description |
|---|---|
| XA, YA, XB, YB | the two switches |
| GN | gates of both NMOS halves |
| GPA, GPB | gates of the PMOS halves, or one port GP with `shared_pmos_gate` |
| VDD, VSS | PMOS and NMOS bulk, and the dummies |

The reference cell has NMOS units of 1 um at 0.13 um and PMOS units of 0.3 um at 0.13 um, two units a side. Only the netlist side is built.

## Inverter

`inverter` is one inverter with ports A, Y, VDD and VSS, with the NMOS and the PMOS sized apart. With `matched` it is two equal inverters interleaved as a matched pair, with ports AA, YA, AB, YB, VDD and VSS. Each of its rows is A B B A with a dummy at both ends, so each inverter of the pair has two units. The comparator uses single inverters for its clock cells and matched pairs for its output buffers. Only the netlist side is built.

## Guard ring

`guard_ring` draws a closed loop of Activ, pSD, Cont and Metal1 around a given box, with its port B labelled on Metal1. Each side must be long enough for one contact at the kit's spacing from the corner rows, which is 0.68 um less the ring width. The NWell variant for PMOS groups is not built yet.

## Results

The figures below come from `signoff run signoff/primitives.toml` at commit 9e5677f, after extraction with resistance and capacitance.

| check or row | pair_abba | guard_ring |
|---|---|---|
| KLayout DRC of the kit | no violation | no violation |
| Magic and netgen LVS | 6 devices and 6 ports match | not judged, see below |
| area | 147.4 um2 | 54 um2 |
| pair_match at tt, ss, ff | 0.0039, 0.0039, 0.0039 mV | |

`pair_match` is the gate-voltage difference of side A less side B at 10 uA a side with both drains at 0.45 V, and its limit is ±0.1 mV. The bench sweeps one gate source in 0.2 mV steps. A second simulation with a deliberate 1 mV source in series with GA moved the figure by -1.000 mV on the extracted netlist, as `tests/test_pair_match.py` requires within 0.05 mV.

The kit's KLayout LVS also runs on `pair_abba` with `--no_simplify`, against a netlist of one device a finger, and matches 8 devices. It cannot compare the dummies, because the kit's deck removes every device whose terminals share one net.

`signoff` fails the LVS of `guard_ring` with "the schematic holds no device", and the kit's LVS compares nothing on it either. The ring check in `kazprim/checks/ring.py` stands in. It requires Activ, pSD and Metal1 each to form one loop with one hole, contacts under the Metal1 loop on every side, and the label B on the ring.
