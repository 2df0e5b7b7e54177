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

[[case]]
name = "pair_abba_pmos"
cell = "pair_abba_pmos"
layout = "build/gds/pair_abba_pmos.gds"
params = {}
expect = "pass"
observed = "pass"
reason = "match, 8 devices"

[[case]]
name = "pmos_width_one_step"
note = "the PMOS pair's finger width one 5 nm grid step narrow"
cell = "pair_abba_pmos"
layout = "build/gds/pair_abba_pmos.gds"
params = { width = 1.995 }
expect = "fail"
observed = "fail"
reason = "8 schematic devices without a partner"

[[case]]
name = "cross_pair_two_fingers_as_one"
note = "one finger of 1 um a unit, the same total width as the drawn two of 0.5 um"
cell = "cross_pair"
layout = "build/gds/cross_pair.gds"
params = { width = 1.0, fingers = 1 }
expect = "fail"
observed = "fail"
reason = "without a partner"

[[case]]
name = "tgate_pmos_fingers_doubled"
note = "the PMOS halves as two fingers of 0.15 um, the same total width as the drawn one of 0.3 um"
cell = "tgate_pair"
layout = "build/gds/tgate_pair.gds"
params = { pmos_width = 0.15, pmos_fingers = 2 }
expect = "fail"
observed = "fail"
reason = "without a partner"

[[case]]
name = "tgate_nmos_width_one_step"
cell = "tgate_pair"
layout = "build/gds/tgate_pair.gds"
params = { nmos_width = 0.995 }
expect = "fail"
observed = "fail"
reason = "without a partner"

[[case]]
name = "inverter_matched_pmos_length"
note = "the PMOS length one 5 nm grid step long"
cell = "inverter_matched"
layout = "build/gds/inverter_matched.gds"
params = { pmos_length = 0.135 }
expect = "fail"
observed = "fail"
reason = "without a partner"

[[case]]
name = "mirror_ratio_three"
note = "six output units where four are drawn"
cell = "mirror"
layout = "build/gds/mirror.gds"
params = { ratio = 3 }
expect = "fail"
observed = "fail"
reason = "without a partner"

[[case]]
name = "moscap_six_fingers"
note = "150 fF asks for six fingers where four are drawn"
cell = "moscap"
layout = "build/gds/moscap.gds"
params = { value = 150.0 }
expect = "fail"
observed = "fail"
reason = "without a partner"
