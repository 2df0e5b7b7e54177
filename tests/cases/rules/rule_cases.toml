kind = "analog"
kit = "ihp-sg13g2"

[library]
layout = "build/cases/rules/{cell}.gds"
cells = [
    "m1_e_over", "m1_e_over_flipped", "m1_e_both_wide", "m1_e_notch",
    "m1_e_width", "m1_e_run", "m1_e_run_flipped", "m1_e_space",
    "m2_e_over", "m2_e_over_flipped", "m2_e_both_wide", "m2_e_notch",
    "m2_e_width", "m2_e_run", "m2_e_run_flipped", "m2_e_space",
    "m3_e_over", "m3_e_over_flipped", "m3_e_both_wide", "m3_e_notch",
    "m3_e_width", "m3_e_run", "m3_e_run_flipped", "m3_e_space",
    "m4_e_over", "m4_e_over_flipped", "m4_e_both_wide", "m4_e_notch",
    "m4_e_width", "m4_e_run", "m4_e_run_flipped", "m4_e_space",
    "m5_e_over", "m5_e_over_flipped", "m5_e_both_wide", "m5_e_notch",
    "m5_e_width", "m5_e_run", "m5_e_run_flipped", "m5_e_space",
    "m1_f_over", "m1_f_over_flipped", "m1_f_both_wide", "m1_f_notch",
    "m1_f_width", "m1_f_run", "m1_f_run_flipped", "m1_f_space",
    "m2_f_over", "m2_f_over_flipped", "m2_f_both_wide", "m2_f_notch",
    "m2_f_width", "m2_f_run", "m2_f_run_flipped", "m2_f_space",
    "m3_f_over", "m3_f_over_flipped", "m3_f_both_wide", "m3_f_notch",
    "m3_f_width", "m3_f_run", "m3_f_run_flipped", "m3_f_space",
    "m4_f_over", "m4_f_over_flipped", "m4_f_both_wide", "m4_f_notch",
    "m4_f_width", "m4_f_run", "m4_f_run_flipped", "m4_f_space",
    "m5_f_over", "m5_f_over_flipped", "m5_f_both_wide", "m5_f_notch",
    "m5_f_width", "m5_f_run", "m5_f_run_flipped", "m5_f_space",
    "tm2_br_over", "tm2_br_over_flipped", "tm2_br_both_wide", "tm2_br_notch",
    "tm2_br_width", "tm2_br_run", "tm2_br_run_flipped", "tm2_br_space",
    "lu_inside", "lu_outside", "lu_partly", "lu_diagonal_inside",
    "lu_diagonal_outside", "lu_between_axes", "lu_no_tie", "lu_tie_without_contact",
    "lu_tie_without_metal", "lu_in_nwell",
]
