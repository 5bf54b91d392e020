set sizing {
    status          starting
    length_um       0.15
    finger_width_um 3.125
    unit_fingers    4
    devices {
        M1 {pockets 2 units_per_pocket 3}
        M2 {pockets 2 units_per_pocket 3}
        M3 {pockets 2 units_per_pocket 3}
        M4 {pockets 2 units_per_pocket 3}
        M4 {pockets 1 units_per_pocket 3}
        M5 {pockets 4 units_per_pocket 3}
        M6 {pockets 4 units_per_pocket 3}
    }
    ics_ma          0.75
    icg_ma          0.75
    ibias_ua        50
    resistor_width_um  5.73
    resistor_length_um 2.0
    r1_units        12
    r3_units        9
    rcm_units       5
    input_cm_v      0.3
    summing_node_v  0.55
}
