# Boosted comparator

`boosted_comparator` is comparator (I) of the thesis *Implementation of Low Voltage, High Speed Dynamic Comparators* (sections 3.2 and 3.3), with the input into OUTP1 and OUTN1 and the delayed clock CLKD. It runs at VDD = 0.9 V. The block is built in `kazprim/blocks/comparator.py` from the primitives, and `make` writes its netlist to `build/netlist/boosted_comparator.spice`. The layout is not drawn yet, so every figure below is from the schematic.

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | input | differential input, common mode 0.6 V to 0.9 V |
| CLK | input | comparison when high, reset when low |
| OUTP, OUTN | output | buffered latch nodes, high in reset; OUTN falls when INP > INN |
| VDD, VSS | supply | 0.9 V nominal |

## Design

One frozen parameter object, `BoostedComparator`, holds the parameter object of each group. The netlist instantiates one subcircuit a group, and each subcircuit is written from the group's unit list.

| instance | primitive | devices | W a side | L |
|---|---|---|---|---|
| `mt` | single device | Mt | 0.7 um | 0.13 um |
| `mi` | NMOS `pair_abba`, 4 units of one 2 um finger | Mi+ (A), Mi- (B) | 8 um | 0.26 um |
| `mr` | PMOS `pair_abba`, shared gate | Mr+ (A), Mr- (B) | 1 um | 0.13 um |
| `m78` | NMOS `pair_abba`, units of two fingers | M7 (A), M8 (B) | 3 um | 0.13 um |
| `m12` | NMOS `pair_abba`, units of two fingers | M1 (A), M2 (B) | 2 um | 0.13 um |
| `m34` | PMOS `pair_abba`, units of two fingers | M3 (A), M4 (B) | 3 um | 0.2 um |
| `ms` | `tgate_pair` | Ms3, Ms4 (NMOS), Ms1, Ms2 (PMOS) | 1.5 um and 0.3 um | 0.2 um and 0.13 um |
| `clkb_inverter` | inverter | CLKB from CLK | NMOS 1.5 um, PMOS 0.5 um | 0.13 um |
| `clkd_inverter` | inverter | CLKD from CLKB | NMOS 0.5 um, PMOS 3 um | 0.13 um |
| `buffer_first` | matched inverter pair | LP to LPB, LN to LNB | NMOS 0.3 um, PMOS 0.6 um | 0.13 um |
| `buffer_second` | matched inverter pair | LPB to OUTP, LNB to OUTN | NMOS 0.5 um, PMOS 1 um | 0.13 um |

Every matched group has a dummy at each end of each row, tied to its bulk, and the switches also have one between the two inner units of each row (see the note *Primitives*, section Transmission gate pair). M1 and M2, and M3 and M4, are `pair_abba` groups with their gates on named nets (design review R10). The crossings run through `tgate_pair`. Ms1 and Ms2 are driven from DIN and DIP as the thesis proposes in section 3.3.2. The report *Offset budget of the boosted comparator* sized the block with both forms, and its section Switch gate gives the reason for keeping this one. Its section Sizing steps records why each size was moved. From the study's run at commit 5a46420, the budget at these sizes is 4.85 mV at Vicm 0.6 V and 5.22 mV at 0.9 V against 6.7 mV, and 40 Monte Carlo samples gave a sigma of 5.17 mV and 5.33 mV.

## Operation

In reset, Mr+ and Mr- hold DIP and DIN at VDD. M7 and M8 then hold OUTP1 and OUTN1 at VSS, M3 and M4 pull LP and LN to VDD, and the switches are off. When CLK rises, the tail discharges DIP and DIN at rates set by the input. CLKD follows CLK through two inverters, and `tests/test_comparator.py` (`test_clock_delay`) measured its rising edge 59.1 ps after CLK at tt with a 1 ps step, at commit aa0c442. CLKD turns on Ms3 and Ms4, and current from LP and LN through the switches lifts OUTP1 and OUTN1. The side whose M7 or M8 is released first wins, and the latch regenerates. When INP > INN, DIN falls first, OUTP1 rises, M4 turns off and LN falls, so OUTN falls.

The 0.7 um tail keeps the first stage integrating while the latch regenerates. M7 and M8 are 1.5 times as wide as M1 and M2, so the signal current into OUTP1 and OUTN1 outweighs the latch devices' mismatch. The two buffer stages keep the user's load off LP and LN.

## Results on the schematic

The figures below come from `signoff run signoff/comparator.toml` at commit 8bb537b, with nominal models except where samples are named. Each row holds at tt 27 C, ss 0 C and ff 85 C with VDD 0.9 V unless the row names fewer corners.

| row | limit | tt 0.6 V | tt 0.9 V | ss 0.6 V | ss 0.9 V | ff 0.6 V | ff 0.9 V |
|---|---|---|---|---|---|---|---|
| delay (ns) | at most 1.5 | 0.728 | 0.709 | 1.033 | 0.976 | 0.501 | 0.499 |
| pattern | at least 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| offset_systematic (mV) | within ±1 | -0.0625 | -0.0625 | +0.0625 | +0.0625 | +0.0625 | -0.0625 |
| energy (fJ) | at most 150 | 110.9 | 118.4 | | | | |

The delay is the same for +1 mV and -1 mV at each point, to the printed digits. The offset search resolves 0.125 mV, so a systematic offset of ±0.0625 mV means a figure below that resolution.

| row | limit | Vicm 0.6 V | Vicm 0.9 V |
|---|---|---|---|
| offset, sigma of 40 samples at tt (mV) | at most 8 | 5.17 | 5.33 |
| offset_mean of the same samples (mV) | within ±3 | +0.53 | +0.60 |
| offset_stretch (mV, stretch) | at most 4 | 5.17, missed | 5.33, missed |

The switches' middle dummies came with their layout at commit 67330e2. Each dummy takes its own mismatch draw, so the same seeds give other samples from that commit on. `.ci/run` at commit 67330e2 read a sigma of 5.21 mV and 5.38 mV and a mean of +0.48 mV and +0.49 mV. Its delay, pattern, energy and lowvdd_yield figures equal those above to the printed digits, and its systematic offset again lies within the search's ±0.0625 mV everywhere.

The lowvdd_yield row (tt, VDD 0.81 V, ±30 mV, window 2.0 ns) resolved 40 of 40 samples at Vicm 0.6 V and at 0.81 V. The project's own row `offset_load`, with 5 fF on one output and 6 fF on the other in both orders, read within ±0.0625 mV at every corner and Vicm, inside its ±1 mV bound. The area row, noise and kickback were not measured, since there is no layout and no noise or kickback bench.

## Planted faults

Each fault is a patch in `tests/faults` that changes the units of one group, so the netlist that `make` writes follows it. The same run gave:

| entry | change | row | result |
|---|---|---|---|
| `ms1_wide` | Ms1 at three times its width | delay | caught: +1 mV decides the wrong way, 2.0 ns printed at every corner and Vicm |
| `input_finger_halved` | unit a0 of Mi+, one 2 um finger, at 1 um | offset_mean | caught: mean +6.53 mV at Vicm 0.6 V and +6.97 mV at 0.9 V |
| `input_finger_halved_systematic` | the same | offset_systematic | caught: 5.56 mV to 7.06 mV over the corners |
| `input_finger_halved_sigma` | the same | offset | not caught, a listed miss: sigma 5.38 mV and 5.50 mV |

The last entry is the miss of design review R2. `signoff` takes sigma about the sample mean, and the fault moves the sigma by under 4 % while it moves the mean by about 6 mV. Each unit of the input pair is one finger and its own instance, so no instance is split by the fault.

## Not done yet

- The layout, its DRC and LVS, extraction and the area row.
- The capacitance balance check of DIP and DIN, LP and LN, OUTP1 and OUTN1 on the extracted netlist.
- The conventional comparator, the noise and kickback benches, and the crossing corners.
