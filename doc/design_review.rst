Design review
=============

The plan of kazprim was reviewed before any design work, a second review of the plan followed, and a third after the first layout. These tables hold every finding of the three, in our own words, with the fix and the test or run that covers it, and the last table the findings raised against the signed-off block. A row whose covering test is not built yet says so, and the part it needs stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the first sizes the latch decides on its own imbalance. The 4 um tail pulls DIP and DIN to VDD/2 before CLKD arrives, so the latch devices set the offset. Sigma was about 110 mV at Vicm 0.6 V over 40 seeds, and 3 of 40 samples resolved at 0.81 V.
     - High
     - An offset budget is the comparator's first design step. Each device's sensitivity times its mismatch sigma is summed to at most 6.7 mV at both Vicm values, with the offset per 0.1 fF on each differential node. The tail, the first-stage load, the CLKD delay, the M7 and M8 to M1 and M2 ratio and the latch areas are set from it, and energy is checked again at each step.
     - On the schematic. The report *Offset budget of the boosted comparator* (``make study``) gives each sizing step from the first sizes, the per-device budget at both Vicm values, the offset per 0.1 fF on each differential node and a 40-sample Monte Carlo cross-check. ``signoff run signoff/comparator.toml`` at commit 8bb537b gave an offset sigma of 5.17 mV at Vicm 0.6 V and 5.33 mV at 0.9 V over 40 samples, and 40 of 40 samples resolved ±30 mV at 0.81 V. The runs after extraction wait for the layout.
   * - R2
     - One of Mi+'s four fingers at half width moves the offset by about 15 mV but the random sigma by under 5 %. Sigma is taken about the sample mean, so the ``offset`` row cannot catch it.
     - High
     - The specification holds ``offset_mean`` and ``offset_systematic``, which must catch the fault. The entry against ``offset`` stays as a listed miss with this arithmetic. The patch halves a finger that is already its own instance, since splitting an instance shifts the offset by itself.
     - The three entries of ``signoff/comparator.toml``, run by ``signoff run`` at commit 8bb537b on the schematic. The patch halves unit a0 of the input pair, a 2 um finger that is its own instance. It moved the mean of 40 samples from +0.53 mV to +6.53 mV at Vicm 0.6 V and from +0.60 mV to +6.97 mV at 0.9 V, so ``offset_mean`` and ``offset_systematic`` caught it. The sigma moved only from 5.17 mV to 5.38 mV and from 5.33 mV to 5.50 mV, so the entry against ``offset`` is the listed miss, and its pending row gives these figures.
   * - R3
     - The kit's KLayout LVS reads only W, L and M from a schematic, and by default it merges parallel fingers. A layout of two 4 um fingers matched schematics with one, two and four fingers.
     - High
     - The kit's LVS runs with ``--no_simplify`` against a netlist written from ``units``, one instance per finger with the dummies included.
     - ``tests/test_kit_lvs.py`` on ``pair_abba``, and ``make test`` on every primitive with devices, nine cells in all, which matched at commit 51b8d81. The 2-finger layout against a 4-finger netlist of the same total width fails, and so do a finger 1 % or one 5 nm step narrow and one finger a unit. The correct pair passes with 8 devices. The kit's deck removes every device whose terminals share one net, even under ``--no_simplify``, so the dummies are left out of this netlist and cannot be compared here. The netlist with dummies included fails on the correct pair and a netlist without dummies passes. Both stay as listed misses, and the pending row of the kit LVS says so.
   * - R4
     - A pending row under which nothing fails makes the whole run fail, so stretch rows and unplanted faults on the list gave SIGNOFF FAIL from the first run.
     - Medium
     - Unbuilt stretch benches and unplanted faults are listed under the project's own name ``kazprim``. A ``primitives:faults:`` or ``comparator:faults:`` row is kept only from the landing that adds its entry.
     - Every whole ``signoff run`` in CI. Both configurations run in ``make test``. The two ``primitives:faults:`` rows were dropped because no entry exists yet, and the three ``comparator:faults:`` rows whose entries now catch were dropped with the landing that added the entries.
   * - R5
     - Counted from the benches at a 1 ps step, the comparator's CI run would take about 48 minutes on 2 cores before parasitics slow it by 2 to 3 times.
     - Medium
     - The transient step is at most 10 ps, each offset search step is one decision of 2.1 ns, and the run counts are held to the budget table of the architecture.
     - ``tests/test_second_checks.py`` runs the delay bench at 1 ps and at 10 ps at tt and Vicm 0.6 V. The two gave 0.7292 ns and 0.7283 ns, 0.92 ps apart, against the 2 ps allowed. The wall time of ``make test`` is given in each closing note.
   * - R6
     - Noise sources at the input pair alone leave out the latch, whose kT/C noise alone is 0.91 mV rms on 5 fF.
     - Medium
     - The noise bench also drives M7, M8 and every latch device, and prints the total beside the first stage's share.
     - Not built yet. The erf fit and its synthetic record wait for the stretch noise bench.
   * - R7
     - A decision of the wrong sign makes the delay measure fail, ngspice prints nothing, and the row passes on the other decision. Ms1 at three times its width decided +1 mV the wrong way and still passed.
     - High
     - Every decision prints a number. With no crossing in the input's sign before CLK falls, the delay is printed as the compare phase of 2.0 ns, and the resolve bench prints 0.
     - The delay bench finds the first crossing in the input's sign by a loop over the vectors and prints the compare phase when there is none. ``tests/test_benches.py`` puts 20 mV in series with INP, and the +1 mV decision then prints 2.0 ns. The ``ms1_wide`` fault entry was caught by ``spec:delay`` with 2.0 ns printed for +1 mV at every corner and Vicm (``signoff run`` at commit 8bb537b). The resolve bench prints ``resolved = 0`` with 50 mV in series against the input, in ``tests/test_benches.py``.
   * - R8
     - An ABBA group on the block's axis maps onto itself under the mirror, so the strap that joins the outer A units is longer than the one that joins the inner B units. About 0.22 fF of extra wire alone costs 1 mV to 2.4 mV of systematic offset.
     - High
     - In every primitive the tracks of one row span the same length. Every gate stub runs to the last gate track, and every source and drain column crosses every channel track, with the via on its own net's track. The drain tracks lie between two S tracks and the gate tracks between two bulk tracks, so that A and B see the same neighbours.
     - ``kazprim/checks/capacitance.py`` holds each differential pair of the extracted block to a bound from the offset budget's offset per 0.1 fF, a third of the offset_systematic limit for each pair. At commit 3e0df43 DIP and DIN differed by 0.055 fF against a bound of 0.087 fF, and ``signoff run signoff/comparator.toml`` on the extracted netlist read a systematic offset from +0.19 mV to +0.56 mV over the corners. The straps of a differential pair in the block span one height, which took the first layout's DIP and DIN from 0.157 fF apart to 0.076 fF in exploration before commit 3e63780. The check's tests add a capacitor just past the bound to each net of each pair in turn. Three choices of the row placer also balance the units' neighbours. Every other unit is mirrored, so that units meet drain to drain or source to source. A bulk bar stands between the gate bars of two units of one gate net. The tgate has a dummy between its inner units and bulk tracks at both ends of each channel stack. Extracted at commit 67330e2 with ``signoff extract signoff/primitives.toml`` and summed with ``python3 -m kazprim.checks.capacitance``, the reference pair's DA and DB differ by 0.008 fF and its GA and GB by 0.029 fF, against 0.096 fF at commit 79936ca. The report *Capacitance balance of the comparator's groups* (``make balance``) extracts every matched group at the comparator's sizes, and summed over the groups DIN and DIP differ by 0.017 fF. An AC run of an extracted netlist without its devices agrees with the sum on DA within 1 % (``tests/test_capacitance.py``).

   * - R9
     - The buffered ports OUTP and OUTN sit at VDD until the latch decides, so 0.1 fF there moves the offset by less than the search's resolution and gives no capacitance bound. LP and LN, the nodes that regenerate, were left out of the budget and of the balance check.
     - Medium
     - LP and LN take the place of OUTP and OUTN in the offset budget, with the buffers as their load, and in the capacitance balance. The ports take part only in the 5 fF and 6 fF check. A sensitivity below the search's resolution gives no bound.
     - The budget report's table of offset per 0.1 fF on DIP, DIN, LP, LN, OUTP1 and OUTN1, with the buffers in the block. The capacitance balance check takes its bounds from that table, and at commit 3e0df43 LP and LN differed by 0.041 fF against a bound of 0.258 fF on the extracted block. ``tests/test_capacitance.py`` checks the no-bound case on a budget whose shifts lie below the resolution.
   * - R10
     - A ``cross_pair`` for M1 and M2 would put M1's gate on OUTN1 instead of LN and lose the boost. On M3 and M4 it would remove the only reset path of LP and LN, and the pattern bench would score 8 of 16. LVS passes in both cases.
     - Medium
     - M1 and M2 are an NMOS ``pair_abba`` and M3 and M4 a PMOS ``pair_abba``, each with its gates on named nets, and the crossings run through ``tgate_pair``.
     - ``tests/test_comparator.py`` flattens the written netlist and holds the gate, drain, source and bulk of every device to the architecture's device table. It keeps LP, LN, OUTP1 and OUTN1 four nets, and it fails on copies wired as a ``cross_pair`` would wire M1 and M2 or M3 and M4. The pattern bench gave 16 of 16 at every corner and Vicm (``signoff run`` at commit 8bb537b).
Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Status
   * - 1
     - The offset search resets the deck at every step. In plain ngspice ``reset`` draws the mismatch again, so each step of the search tests another chip and the reported sigma reads low.
     - Vin is stepped with ``alter`` on its source and no ``reset``, so one mismatch draw serves the whole search. A device's threshold must be the same at the first and the last step.
     - Held in plain ngspice without ``.option seed``. There the first draw follows the process id, and each ``reset`` draws again. On side A of the reference pair at tt the drain current went from 35.12 uA to 32.18 uA across one ``reset``, while a repeated ``op`` and an ``alter`` kept it. With ``.option seed=7`` the draw repeats after ``reset`` (``tests/test_reset_mismatch.py``). The offset bench steps Vin with ``alter`` and never calls ``reset``. ``tests/test_montecarlo_seeds.py`` runs a copy of the bench that prints the PSP threshold ``vto`` of one input unit after the first and the last step. It is equal at both steps for seeds 1 and 2 and differs between them, and it is equal without ``.option seed`` too, where a ``reset`` placed in the loop moves it. At commit 3bbf81c seeds 1 and 2 gave offsets of +9.56 mV and -1.06 mV, and seed 1 gave +9.56 mV again in a fresh process.
   * - 2
     - OUTP and OUTN are the latch nodes themselves. At the review's 0.35 mV per 0.1 fF on OUTP with the 0.5 um tail, a user's load imbalance of 1 fF gives about 3.5 mV of offset against the 1 mV limit, and an SR latch behind the outputs adds hysteresis.
     - Matched two-inverter buffers inside the block drive OUTP and OUTN. The systematic offset is checked with 5 fF and 6 fF loads, both ways round.
     - Built on the schematic. Two matched inverter pairs in the block drive OUTP and OUTN from LP and LN. The project's row ``offset_load`` in ``signoff/comparator.toml`` runs the offset bench with 5 fF on one port and 6 fF on the other, both ways round, and a goal binds it to ±1 mV. ``signoff run`` at commit 8bb537b read within ±0.0625 mV, the search's resolution, at every corner and Vicm.
   * - 3
     - A transmission gate cell holds one switch, so Ms3 and Ms4 (and Ms1 and Ms2) land in two cells on either side of the axis, with their centroids micrometres apart. The simulator has no gradient, and the centroid check has no A and B inside one gate.
     - The transmission gate primitive draws the two gates of a pair as one cell, with the NMOS halves and the PMOS halves each placed as ABBA with end dummies, and the centroid check runs on both groups.
     - Built. ``tgate_pair`` holds Ms1 to Ms4 in one cell, each half as A B B A with end dummies, and its unit tests hold both centroids. The geometry check measures both groups on the GDS in ``make test``, and at commit 51b8d81 it read 0.0 nm between the centroids of the NMOS halves and of the PMOS halves.

Review of the compact floorplan
-------------------------------

The plan was reviewed a third time after the first layout was measured, and it gained the compact floorplan with wiring and energy budgets, a conventional configuration of its own and a margin against the extraction's spread.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The first wiring budgets (6 fF on each differential net, 5 fF on CLKB and CLKD) added as grounded capacitors to the schematic at the sizes of commit 8bb537b gave 154.1 fJ at Vicm 0.6 V, 156.9 fJ at 0.9 V and 1.550 ns at ss, 0 C. A femtofarad on DIP or DIN costs 1.4 fJ to 1.7 fJ, not the 0.81 fJ of C VDD^2, and 5 fF on CLKB costs 11.4 fJ through the crowbar current of the CLKD inverter.
     - High
     - The block is sized on the schematic with every net's budget as a capacitor, to at most 140 fJ at tt and 1.35 ns at ss. The cost of each net is measured by simulation. DIP, DIN, CLKB and CLKD get 3 fF and the latch nodes 5 fF, and a budget moves only with the sizes.
     - The report *Energy split of the boosted comparator* (``make energy``, runs at commits dcc3ecd and 9d819b4) splits the energy by group on the schematic, with the budget capacitors and after extraction, and measures each net's cost. A pair's femtofarad costs 2.2 fJ and 1.6 fJ on DIN and DIP at the final sizes. The report *Offset budget of the boosted comparator* (run at commit 80f700d) sizes the block with the budget capacitors and records each step against the three targets and the crossings. Its step 6 meets them all (125.6 fJ and 138.7 fJ, 1.17 ns at ss, 5.77 mV), but those sizes decided nothing after extraction, and the block keeps larger sizes that meet every binding row but energy (357.5 fJ and 359.6 fJ at commit 9d819b4). All 14 nets stay over their budgets, each open in ``signoff/pending`` with its figure, and the comparator note gives the three recorded sizings.
   * - R12
     - A configuration that included the conventional limits with only stretch rows ended SIGNOFF FAIL, because ``signoff`` refuses an analog configuration in which no binding row is measured by a bench.
     - High
     - The locked conventional limits carry one binding row, ``resolve_nominal`` (±30 mV resolved within 2.0 ns at tt, 0.9 V, both Vicm).
     - Covered. ``make test`` runs ``signoff run signoff/conventional.toml`` whole after the other two configurations. On a clean clone at commit 9e4858a it ended SIGNOFF PASS in 147 s on 2 cores, with ``resolve_nominal`` met at both Vicm and the stretch rows printed beside it.
   * - R13
     - Extractions of one GDS differ in which resistor piece takes each terminal and coupling capacitor. On the first layout 22 extractions gave 6 netlists, five draws all passed ±0.75 mV at ff and Vicm 0.9 V, and another draw read 1.1875 mV. A clean clone read 1.0625 mV and its CI failed.
     - High
     - offset_systematic with every resistor shorted, which repeats, is held within ±0.5 mV. The resistive share is held under 0.25 mV by bounds on the A and B sides' largest driver-to-terminal resistance of each net that carries offset. Five draws are reported as a check.
     - The report *Extraction spread of the comparator's systematic offset* (``make spread``) at commit 2a52f7e, at the final sizes. With every resistor shorted the offset read from -0.247 mV to +0.058 mV, and the resistive share at most 0.199 mV, over tt, ss and ff at both Vicm. DIN and DIP, LP and LN, VDD and VSS carry a share above 0.05 mV, and each holds its A - B resistance within its bound. Five extractions gave 5 distinct netlists, which read from -0.274 mV to -0.093 mV. The first run at the final sizes (commit 2d354d1) read a resistive share of 0.270 mV and was mended by letting LP and LN take turns nearer their devices. CLKD, which both halves share, is held by its largest resistance from the CLKD inverter to each half's gates. At commit de4a885 the shorted offset read -0.302 mV to -0.163 mV and the share at most 0.066 mV. ``tests/test_extraction_spread.py`` holds the study's own code, and compares its nodal resistance with an ngspice operating point.
   * - R14
     - One 66 ns pattern run on the first extraction (1,445 resistors, 1,197 on VDD and VSS) took 30.8 s on one thread and 12.0 s with the supply resistors merged. With trnoise at 3.4 times the cost of a plain transient, the planned noise bench would have taken the comparator configuration past 30 minutes.
     - Medium
     - The noise bench is designed to its time, the layout aims at 600 resistors through shorter supply meshes, and every configuration is timed on 2 cores.
     - The comparator note, section Sign-off runs and CI time, gives the seven-row extraction's resistor and capacitor counts, the time of one 66 ns pattern run and each configuration's wall time on 2 cores, from the runs named there. The seven rows first gave 1,585 resistors, 1,338 on VDD and VSS. With each bulk terminal landed on one bulk track and each bulk shield on one side of its ring the extraction holds 945 resistors, 698 on the supplies, so the 600-resistor goal is not met. On 2 cores the comparator configuration took 26 min 3 s at commit de4a885 and 20 min 47 s at the final sizes (commit 9d819b4, 856 resistors, 614 on the supplies), under its 30 minutes, against 39 min 7 s at commit a1817c8. The noise bench is not built yet.
   * - R15
     - Each pair's capacitance bound was a third of 1 mV, so three pairs at their bounds sum to 1.0 mV and pass the balance check while failing the ±0.75 mV margin, before any resistive share.
     - Medium
     - Each pair's bound is a third of the 0.5 mV left for capacitance, 0.167 mV.
     - ``kazprim/checks/capacitance.py`` takes a third of half the limit. ``tests/test_capacitance.py`` adds a capacitor just past the new bound to each of the six nets in turn, which fails, and one just inside, which passes. On the extraction of commit 9d819b4, with the bounds of the offset budget's run at commit 80f700d, DIP and DIN differ by 0.026 fF against 0.067 fF, LP and LN by 0.061 fF against 0.231 fF, and OUTP1 and OUTN1 by 0.138 fF against 0.340 fF.

Findings after sign-off
-----------------------

Findings raised against the signed-off block, each in one row with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Row
     - Finding and fix
   * - F1
     - The offset search started each step from the operating point and read low. It now decides at 250 MHz after a warm-up cycle, ``offset_large_sample`` holds 80 samples, and a 1.15 um tail cuts the latch's share.
   * - F2
     - ``crossing_wiring`` timed only the first decision, and later ones at 250 MHz took 1.544 ns. It now times 16 decisions, and faster output buffers bring the slowest to 1.442 ns.
   * - F3
     - The delay figures named no CLK drive, and the 1 mV claims at 0.81 V held only for the first decision. The notes and reports now name the 30 ps edge, ``sg13g2_buf_4`` and the continuous-operation misses.
   * - F4
     - ``crossing_wiring`` took CLK from an ideal 30 ps edge, and from ``sg13g2_buf_4`` it read 1.516 ns. Its bench now drives CLK from ``sg13g2_buf_4``, and a wider reset pair and second buffer NMOS bring it to 1.440 ns.
   * - F5
     - The offset figures named no input source and gave one draw. The note now gives the sigma with 1 kOhm sources and over 200 samples, and asks for low-impedance sources on INP and INN.
