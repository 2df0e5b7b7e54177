# The primitives of layout_sizes.toml without their rings, for the kit's DRC alone. Such a cell
# leaves its bulk, and the ties that the latch-up rules ask for, to the block that places it.
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = [
    "pair_ringless_w2000_l130_f2",
    "pair_pmos_ringless_w305_l200_f3",
    "cross_ringless_w4000_l130_f1",
    "tgate_shared_ringless_n500_p300",
    "inverter_matched_ringless_n150_p300",
    "mirror_ringless_r3_w150_l1000",
    "moscap_ringless_30ff",
]
layout = "build/cases/layout_sizes/{cell}.gds"
