# Guard rings around boxes with sides of odd multiples of 5 nm, substrate and NWell,
# and the closest devices inside them. tests/cases/ring_boxes.py draws them into
# build/cases/ring_boxes and holds the rules that each case must fail, if any.
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = [
    "substrate_reference",
    "substrate_wide_w300",
    "substrate_wide_w305",
    "substrate_wide_w400",
    "substrate_wide_w405",
    "substrate_tall_w300",
    "substrate_tall_w305",
    "substrate_tall_w400",
    "substrate_tall_w405",
    "substrate_offset_w300",
    "substrate_offset_w305",
    "substrate_offset_w400",
    "substrate_offset_w405",
    "substrate_narrow_w300",
    "substrate_narrow_w305",
    "substrate_narrow_w400",
    "substrate_narrow_w405",
    "nwell_reference",
    "nwell_wide_w300",
    "nwell_wide_w305",
    "nwell_wide_w400",
    "nwell_wide_w405",
    "nwell_tall_w300",
    "nwell_tall_w305",
    "nwell_tall_w400",
    "nwell_tall_w405",
    "nwell_offset_w300",
    "nwell_offset_w305",
    "nwell_offset_w400",
    "nwell_offset_w405",
    "nwell_narrow_w300",
    "nwell_narrow_w305",
    "nwell_narrow_w400",
    "nwell_narrow_w405",
    "pmos_closest",
    "nmos_closest",
    "pmos_side_too_close",
    "pmos_end_too_close",
    "nmos_side_too_close",
    "nmos_end_too_close",
]
layout = "build/cases/ring_boxes/{cell}.gds"
