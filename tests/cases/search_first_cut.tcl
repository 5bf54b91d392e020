# A first cut of the stage with the keys of its scan, kept so that the budget tests of
# tests/first.test do not follow each new first cut.
set sizing {
    status             first_cut
    length_um          0.15
    finger_width_um    3.125
    unit_fingers       4
    devices {
        M1 {pockets 2 units_per_pocket 3}
        M2 {pockets 2 units_per_pocket 3}
        M3 {pockets 2 units_per_pocket 3}
        M4 {pockets 2 units_per_pocket 3}
        M5 {pockets 4 units_per_pocket 3}
        M6 {pockets 4 units_per_pocket 3}
    }
    ics_ma             0.750
    icg_ma             0.750
    ibias_ua           50
    resistor_width_um  5.73
    resistor_length_um 2.0
    r1_units           35
    r3_units           9
    rcm_units          4
    input_cm_v         0.24
    summing_node_v     0.49
    null_centre_units  34.8
    search_ics_ma      {0.350 0.400 0.450 0.500 0.550 0.600 0.650 0.700 0.750 0.800}
    search_r1_units    {17 20 23 26 29 32 35 38 41 44 47 50}
    search_scan        {{0.750 0.2529 0.5271} {0.650 0.3098 0.5283} {0.550 0.3752 0.5273}}
    search_crossing_ma 0.550
    search_crossed     0
}
