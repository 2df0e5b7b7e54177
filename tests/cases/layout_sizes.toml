# Every primitive with its ring, at sizes that stress the row placer, drawn by
# tests/cases/layout_sizes.py into build/cases/layout_sizes with netlists written beside them.
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = [
    "pair_w150_l130_f1",
    "pair_w300_l200_f2",
    "pair_w305_l130_f3_u4",
    "pair_w500_l1000_f1_u4",
    "pair_w2000_l200_f3",
    "pair_w4000_l130_f2",
    "pair_pmos_w150_l200_f3",
    "pair_pmos_w305_l1000_f2",
    "pair_pmos_w4000_l130_f1_u4",
    "pair_shared_w300_l130_f3",
    "pair_pmos_shared_w500_l200_f2_u4",
    "cross_w150_l130_f1",
    "cross_w2000_l1000_f3_u4",
    "cross_pmos_w305_l200_f2",
    "tgate_shared_n2000_p150",
    "tgate_n305_u4_p4000_l1000",
    "inverter_n150_p4000",
    "inverter_n2000_l1000_p305",
    "inverter_matched_n305_p2000",
    "mirror_r1_w500_l1000",
    "mirror_r2_w300_l200_f2",
    "mirror_r3_w2000_l130_f3",
    "moscap_30ff",
    "moscap_500ff",
    "moscap_30ff_w450",
    "moscap_30ff_w150",
]
layout = "build/cases/layout_sizes/{cell}.gds"
schematic = "build/cases/layout_sizes/{cell}.spice"
