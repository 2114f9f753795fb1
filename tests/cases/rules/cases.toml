# Rectangles are [layer, x1, y1, x2, y2] in um. A rule left out of expect must report nothing.
# values lists each violation's measured value as printed, in ascending order.

# CLEAN
[[case]]
name = "clean"
shapes = [
    ["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2],
    ["Activ", 5, 0, 6, 1],
    ["NWell", 10, -2, 20, 3], ["Activ", 12, 0, 13, 1], ["pSD", 11.8, -0.2, 13.2, 1.2], ["Activ", 15, 0, 16, 1],
    ["Metal1", 0, 5, 0.4, 10], ["Metal1", 0.65, 5, 0.85, 10],
    ["Metal2", 0, 12, 0.4, 17], ["Metal2", 0.65, 12, 0.85, 17],
    ["Metal3", 0, 12, 0.4, 17], ["Metal3", 0.65, 12, 0.85, 17],
    ["Metal4", 0, 12, 0.4, 17], ["Metal4", 0.65, 12, 0.85, 17],
    ["Metal5", 0, 12, 0.4, 17], ["Metal5", 0.65, 12, 0.85, 17],
    ["TopMetal2", 0, 20, 6, 80], ["TopMetal2", 11.1, 20, 13.1, 80],
]
expect = {}

# LATCH-UP
[[case]]
name = "lu_near"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2], ["Activ", 20.9, 0, 21.9, 1]]
expect = {}

[[case]]
name = "lu_far"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2], ["Activ", 21.1, 0, 22.1, 1]]
expect = {"LU.b" = 1}
values = {"LU.b" = ["20.100"]}
where = [[21.6, 0.5]]

[[case]]
name = "lu_far_left"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2], ["Activ", -21.1, 0, -20.1, 1]]
expect = {"LU.b" = 1}
values = {"LU.b" = ["20.100"]}
where = [[-20.6, 0.5]]

[[case]]
name = "lu_near_above"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2], ["Activ", 0, 20.9, 1, 21.9]]
expect = {}

[[case]]
name = "lu_far_below"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2], ["Activ", 0, -21.1, 1, -20.1]]
expect = {"LU.b" = 1}
values = {"LU.b" = ["20.100"]}

[[case]]
name = "lu_diagonal_near"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2], ["Activ", 15.071, 15.071, 16.071, 16.071]]
expect = {}

[[case]]
name = "lu_diagonal_far"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2], ["Activ", 15.213, 15.213, 16.213, 16.213]]
expect = {"LU.b" = 1}
values = {"LU.b" = ["20.100"]}

[[case]]
name = "lu_nearest_drawn_first"
shapes = [
    ["Activ", 0, 0, 1, 1],
    ["Activ", -26, 0, -25, 1], ["pSD", -26.2, -0.2, -24.8, 1.2],
    ["Activ", 31, 0, 32, 1], ["pSD", 30.8, -0.2, 32.2, 1.2],
]
expect = {"LU.b" = 1}
values = {"LU.b" = ["25.000"]}

[[case]]
name = "lu_nearest_drawn_last"
shapes = [
    ["Activ", 0, 0, 1, 1],
    ["Activ", -31, 0, -30, 1], ["pSD", -31.2, -0.2, -29.8, 1.2],
    ["Activ", 26, 0, 27, 1], ["pSD", 25.8, -0.2, 27.2, 1.2],
]
expect = {"LU.b" = 1}
values = {"LU.b" = ["25.000"]}

[[case]]
name = "lu_two_regions"
shapes = [
    ["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2],
    ["Activ", 20.9, 0, 21.9, 1],
    ["Activ", 0, 21.1, 1, 22.1],
]
expect = {"LU.b" = 1}
values = {"LU.b" = ["20.100"]}
where = [[0.5, 21.6]]

[[case]]
name = "lu_pplus_in_nwell_is_no_tie"
shapes = [
    ["Activ", 0, 0, 1, 1],
    ["NWell", 4.5, -1.5, 8.5, 2.5], ["Activ", 6, 0, 7, 1], ["pSD", 5.8, -0.2, 7.2, 1.2],
    ["Activ", 31, 0, 32, 1], ["pSD", 30.8, -0.2, 32.2, 1.2],
]
expect = {"LU.b" = 1}
values = {"LU.b" = ["30.000"]}

[[case]]
name = "lu_nplus_in_nwell"
shapes = [["NWell", -1, -1, 2, 2], ["Activ", 0, 0, 1, 1]]
expect = {}

[[case]]
name = "lu_no_tie"
shapes = [["Activ", 0, 0, 1, 1]]
expect = {"LU.b" = 1}
values = {"LU.b" = ["none"]}

[[case]]
name = "lu_nsd_block"
shapes = [["Activ", 0, 0, 1, 1], ["nSD.block", -0.2, -0.2, 1.2, 1.2]]
expect = {}

[[case]]
name = "lu_pwell_block"
shapes = [["Activ", 0, 0, 1, 1], ["PWell.block", -1, -1, 2, 2]]
expect = {}

# The kit deck clears a whole N+ region once any part of it is in reach.
[[case]]
name = "lu_long_region"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2], ["Activ", 20.9, 0, 50.9, 1]]
expect = {}

# The edge of a DigiSub area cuts the N+ region in two.
[[case]]
name = "lu_digisub_edge"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2], ["Activ", 20.9, 0, 40, 1], ["DigiSub", 30, -5, 60, 5]]
expect = {"LU.b" = 1}
values = {"LU.b" = ["29.001"]}

[[case]]
name = "lu_far_in_child"
shapes = [["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2]]
child = {at = [21.1, 0], shapes = [["Activ", 0, 0, 1, 1]]}
expect = {"LU.b" = 1}
values = {"LU.b" = ["20.100"]}
where = [[21.6, 0.5]]

[[case]]
name = "lu_tie_in_child"
shapes = [["Activ", 0, 0, 1, 1]]
child = {at = [20.9, 0], shapes = [["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2]]}
expect = {}

# METAL1
[[case]]
name = "m1e_space_under"
shapes = [["Metal1", 0, 0, 0.31, 5], ["Metal1", 0.52, 0, 0.72, 5]]
expect = {"M1.e" = 1}
values = {"M1.e" = ["0.210"]}
where = [[0.415, 2.5]]

[[case]]
name = "m1e_space_over"
shapes = [["Metal1", 0, 0, 0.31, 5], ["Metal1", 0.54, 0, 0.74, 5]]
expect = {}

[[case]]
name = "m1e_narrow"
shapes = [["Metal1", 0, 0, 0.29, 5], ["Metal1", 0.5, 0, 0.7, 5]]
expect = {}

[[case]]
name = "m1e_run_short"
shapes = [["Metal1", 0, 0, 0.31, 5], ["Metal1", 0.52, 0, 0.72, 0.9]]
expect = {}

[[case]]
name = "m1e_run_long"
shapes = [["Metal1", 0, 0, 0.31, 5], ["Metal1", 0.52, 0, 0.72, 1.1]]
expect = {"M1.e" = 1}
values = {"M1.e" = ["0.210"]}

[[case]]
name = "m1e_wide_right"
shapes = [["Metal1", 0, 0, 0.2, 5], ["Metal1", 0.41, 0, 0.72, 5]]
expect = {"M1.e" = 1}
values = {"M1.e" = ["0.210"]}

[[case]]
name = "m1e_both_wide"
shapes = [["Metal1", 0, 0, 0.31, 5], ["Metal1", 0.52, 0, 0.83, 5]]
expect = {"M1.e" = 1}
values = {"M1.e" = ["0.210"]}

[[case]]
name = "m1f_space_under"
shapes = [["Metal1", 0, 0, 10.1, 12], ["Metal1", 10.69, 0, 10.89, 12]]
expect = {"M1.f" = 1}
values = {"M1.f" = ["0.590"]}

[[case]]
name = "m1f_space_over"
shapes = [["Metal1", 0, 0, 10.1, 12], ["Metal1", 10.71, 0, 10.91, 12]]
expect = {}

[[case]]
name = "m1f_narrow"
shapes = [["Metal1", 0, 0, 9.9, 12], ["Metal1", 10.49, 0, 10.69, 12]]
expect = {}

[[case]]
name = "m1f_run_short"
shapes = [["Metal1", 0, 0, 10.1, 20], ["Metal1", 10.69, 0, 10.89, 9.9]]
expect = {}

[[case]]
name = "m1f_run_long"
shapes = [["Metal1", 0, 0, 10.1, 20], ["Metal1", 10.69, 0, 10.89, 10.1]]
expect = {"M1.f" = 1}
values = {"M1.f" = ["0.590"]}

# METAL2
[[case]]
name = "m2e_space_under"
shapes = [["Metal2", 0, 0, 0.4, 5], ["Metal2", 0.63, 0, 0.83, 5]]
expect = {"M2.e" = 1}
values = {"M2.e" = ["0.230"]}
where = [[0.515, 2.5]]

[[case]]
name = "m2e_space_over"
shapes = [["Metal2", 0, 0, 0.4, 5], ["Metal2", 0.65, 0, 0.85, 5]]
expect = {}

[[case]]
name = "m2e_narrow"
shapes = [["Metal2", 0, 0, 0.38, 5], ["Metal2", 0.61, 0, 0.81, 5]]
expect = {}

[[case]]
name = "m2e_run_short"
shapes = [["Metal2", 0, 0, 0.4, 5], ["Metal2", 0.63, 0, 0.83, 0.9]]
expect = {}

[[case]]
name = "m2e_run_long"
shapes = [["Metal2", 0, 0, 0.4, 5], ["Metal2", 0.63, 0, 0.83, 1.1]]
expect = {"M2.e" = 1}
values = {"M2.e" = ["0.230"]}

[[case]]
name = "m2e_wide_above"
shapes = [["Metal2", 0, 0, 5, 0.2], ["Metal2", 0, 0.43, 5, 0.83]]
expect = {"M2.e" = 1}
values = {"M2.e" = ["0.230"]}
where = [[2.5, 0.315]]

[[case]]
name = "m2e_wide_below"
shapes = [["Metal2", 0, 0, 5, 0.4], ["Metal2", 0, 0.63, 5, 0.83]]
expect = {"M2.e" = 1}
values = {"M2.e" = ["0.230"]}

[[case]]
name = "m2e_both_wide"
shapes = [["Metal2", 0, 0, 0.4, 5], ["Metal2", 0.63, 0, 1.03, 5]]
expect = {"M2.e" = 1}
values = {"M2.e" = ["0.230"]}

[[case]]
name = "m2e_wide_from_two_boxes"
shapes = [["Metal2", 0, 0, 0.2, 5], ["Metal2", 0.2, 0, 0.4, 5], ["Metal2", 0.63, 0, 0.83, 5]]
expect = {"M2.e" = 1}
values = {"M2.e" = ["0.230"]}

[[case]]
name = "m2e_branch"
shapes = [["Metal2", 0, 0, 0.5, 5], ["Metal2", 0.5, 2, 3, 2.2]]
expect = {}

[[case]]
name = "m2e_notch"
shapes = [["Metal2", 0, 0, 0.5, 5], ["Metal2", 0.5, 4.8, 0.73, 5], ["Metal2", 0.73, 0, 0.93, 5]]
expect = {"M2.e" = 1}
values = {"M2.e" = ["0.230"]}

[[case]]
name = "m2f_space_under"
shapes = [["Metal2", 0, 0, 10.1, 12], ["Metal2", 10.69, 0, 10.89, 12]]
expect = {"M2.f" = 1}
values = {"M2.f" = ["0.590"]}

[[case]]
name = "m2f_space_over"
shapes = [["Metal2", 0, 0, 10.1, 12], ["Metal2", 10.71, 0, 10.91, 12]]
expect = {}

[[case]]
name = "m2f_narrow"
shapes = [["Metal2", 0, 0, 9.9, 12], ["Metal2", 10.49, 0, 10.69, 12]]
expect = {}

[[case]]
name = "m2f_run_short"
shapes = [["Metal2", 0, 0, 10.1, 20], ["Metal2", 10.69, 0, 10.89, 9.9]]
expect = {}

[[case]]
name = "m2f_run_long"
shapes = [["Metal2", 0, 0, 10.1, 20], ["Metal2", 10.69, 0, 10.89, 10.1]]
expect = {"M2.f" = 1}
values = {"M2.f" = ["0.590"]}

[[case]]
name = "m2_both_rules"
shapes = [["Metal2", 0, 0, 10.1, 12], ["Metal2", 10.33, 0, 10.53, 12]]
expect = {"M2.e" = 1, "M2.f" = 1}
values = {"M2.e" = ["0.230"], "M2.f" = ["0.230"]}

[[case]]
name = "other_layers_ignored"
shapes = [
    ["Metal2", 0, 0, 0.4, 5],
    ["Metal1", 0.63, 0, 0.83, 5], ["Metal3", 0.63, 0, 0.83, 5], ["Metal2.pin", 0.63, 0, 0.83, 5],
]
expect = {}

# METAL3 TO METAL5, one pair for each rule
[[case]]
name = "m3_pairs"
shapes = [
    ["Metal3", 0, 0, 0.4, 5], ["Metal3", 0.63, 0, 0.83, 5],
    ["Metal3", 20, 0, 30.1, 12], ["Metal3", 30.69, 0, 30.89, 12],
]
expect = {"M3.e" = 1, "M3.f" = 1}
values = {"M3.e" = ["0.230"], "M3.f" = ["0.590"]}

[[case]]
name = "m4_pairs"
shapes = [
    ["Metal4", 0, 0, 0.4, 5], ["Metal4", 0.63, 0, 0.83, 5],
    ["Metal4", 20, 0, 30.1, 12], ["Metal4", 30.69, 0, 30.89, 12],
]
expect = {"M4.e" = 1, "M4.f" = 1}
values = {"M4.e" = ["0.230"], "M4.f" = ["0.590"]}

[[case]]
name = "m5_pairs"
shapes = [
    ["Metal5", 0, 0, 0.4, 5], ["Metal5", 0.63, 0, 0.83, 5],
    ["Metal5", 20, 0, 30.1, 12], ["Metal5", 30.69, 0, 30.89, 12],
]
expect = {"M5.e" = 1, "M5.f" = 1}
values = {"M5.e" = ["0.230"], "M5.f" = ["0.590"]}

# TOPMETAL2
[[case]]
name = "tm2_space_under"
shapes = [["TopMetal2", 0, 0, 5.1, 60], ["TopMetal2", 10, 0, 12, 60]]
expect = {"TM2.bR" = 1}
values = {"TM2.bR" = ["4.900"]}
where = [[7.55, 30]]

[[case]]
name = "tm2_space_over"
shapes = [["TopMetal2", 0, 0, 5.1, 60], ["TopMetal2", 10.2, 0, 12.2, 60]]
expect = {}

[[case]]
name = "tm2_narrow"
shapes = [["TopMetal2", 0, 0, 4.9, 60], ["TopMetal2", 9.8, 0, 11.8, 60]]
expect = {}

[[case]]
name = "tm2_run_short"
shapes = [["TopMetal2", 0, 0, 5.1, 70], ["TopMetal2", 10, 0, 12, 49.9]]
expect = {}

[[case]]
name = "tm2_run_long"
shapes = [["TopMetal2", 0, 0, 5.1, 70], ["TopMetal2", 10, 0, 12, 50.1]]
expect = {"TM2.bR" = 1}
values = {"TM2.bR" = ["4.900"]}

[[case]]
name = "tm2_inductor"
shapes = [["TopMetal2", 0, 0, 5.1, 60], ["TopMetal2", 10, 0, 12, 60], ["IND", -1, -1, 6.1, 61]]
expect = {}
