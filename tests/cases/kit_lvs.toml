# Netlists come from kazprim.checks.kit_lvs.lvs_netlist with the reference parameters changed by `params`.
# `reason` is part of the observed verdict. A case whose `observed` differs from `expect` is a listed miss.

[[case]]
name = "pair_abba"
cell = "pair_abba"
layout = "build/gds/pair_abba.gds"
params = {}
expect = "pass"
observed = "pass"
reason = "match, 8 devices"

[[case]]
name = "four_fingers"
note = "R3: the 2-finger layout against 4 fingers of 1 um a unit, the same total width"
cell = "pair_abba"
layout = "build/gds/pair_abba.gds"
params = { width = 1.0, fingers = 4 }
expect = "fail"
observed = "fail"
reason = "16 schematic devices without a partner (A0_0, A0_1, A0_2, A0_3 and 12 more; 16 at W=1 L=0.26)"

[[case]]
name = "pair_abba_with_dummies"
note = "the netlist of the design review, dummy fingers included with all terminals on B"
cell = "pair_abba"
layout = "build/gds/pair_abba.gds"
params = {}
keep_shorted = true
expect = "pass"
observed = "fail"
reason = "4 schematic devices without a partner (DUMMY0_0, DUMMY0_1, DUMMY1_0, DUMMY1_1; 4 at W=2 L=0.26)"
miss = "the kit's RF MOS mapping purges devices with all terminals on one net from the layout netlist only, so the 4 dummy fingers of the schematic are left without a partner"

[[case]]
name = "four_fingers_with_dummies"
note = "R3 in the review's form; it would fail on the dummies alone"
cell = "pair_abba"
layout = "build/gds/pair_abba.gds"
params = { width = 1.0, fingers = 4 }
keep_shorted = true
expect = "fail"
observed = "fail"
reason = "24 schematic devices without a partner (A0_0, A0_1, A0_2, A0_3 and 20 more; 24 at W=1 L=0.26)"

[[case]]
name = "dummies_left_out"
note = "the same netlist as pair_abba; a check that saw the dummies would fail it"
cell = "pair_abba"
layout = "build/gds/pair_abba.gds"
params = {}
expect = "fail"
observed = "pass"
reason = "match, 8 devices"
miss = "the kit's LVS cannot see the dummies, since it purges their fingers from the layout netlist"

[[case]]
name = "fingers_halved"
note = "one finger a unit at the same finger width"
cell = "pair_abba"
layout = "build/gds/pair_abba.gds"
params = { fingers = 1 }
expect = "fail"
observed = "fail"
reason = "4 layout devices without a partner"

[[case]]
name = "width_one_percent"
cell = "pair_abba"
layout = "build/gds/pair_abba.gds"
params = { width = 1.98 }
expect = "fail"
observed = "fail"
reason = "8 schematic devices without a partner (A0_0, A0_1, A1_0, A1_1 and 4 more; 8 at W=1.98 L=0.26)"

[[case]]
name = "width_one_step"
note = "finger width one 5 nm grid step narrow, 0.25 %"
cell = "pair_abba"
layout = "build/gds/pair_abba.gds"
params = { width = 1.995 }
expect = "fail"
observed = "fail"
reason = "8 schematic devices without a partner (A0_0, A0_1, A1_0, A1_1 and 4 more; 8 at W=1.995 L=0.26)"

[[case]]
name = "guard_ring"
note = "no device; the kit's purge leaves both netlists empty, so nothing is compared"
cell = "guard_ring"
layout = "build/gds/guard_ring.gds"
params = {}
expect = "fail"
observed = "fail"
reason = "compares no circuit guard_ring"
