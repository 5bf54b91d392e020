# The first cut of designs/lesfa_amp as commit 92deea6 holds it, kept so that
# the sizer's tests on the stand-in do not follow each new first cut. Its
# axes are those of the stand-in of tests/cases/search_standin.tcl.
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
    search_ics_ma      {0.150 0.200 0.250 0.300 0.350 0.400 0.450 0.500 0.550 0.600}
    search_r1_units    {17 20 23 26 29 32 35 38 41 44 47 50}
    search_scan        {{0.750 0.2528 0.5270} {0.650 0.3097 0.5281} {0.550 0.3750 0.5272} {0.450 0.4464 0.5212} {0.350 0.5150 0.5121} {0.250 0.5609 0.4943} {0.150 0.5324 0.4601} {0.050 0.2978 0.3929}}
    search_crossing_ma 0.354
    search_crossed     1
}
