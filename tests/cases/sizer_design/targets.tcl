# The targets of designs/lesfa_amp as commit 92deea6 holds them, with no
# extension of the grid, so that the sizer's grid is the stand-in's.
set targets {
    supply_budget_ma   3.3
    ibias_ua           50
    replica_branches   5
    mirror_unit_ua     50
    zin_ohm            {25 150}
    s11_margin_db      1.5
    headroom_mv        50
    mirror_error_pct   5
    headroom_corners   {
        tt_m40 1.5 tt_27 1.5 tt_85 1.5 ss_m40 1.5 ss_27 1.5 ss_85 1.5
        ff_m40 1.5 ff_27 1.5 ff_85 1.5 sf_m40 1.5 sf_27 1.5 sf_85 1.5
        fs_m40 1.5 fs_27 1.5 fs_85 1.5 tt_27 1.35
    }
    cascode_gate_v     0.15
    r3_ohm             20
    sink_length_um     0.5
    sink_width_um      100
    load_ohm           1000
    source_ohm         50
    common_mode_ohm    500
    gain_margin_db     3
    noise_margin_db    1.5
    pockets            2
    largest_units      12
    objective_corners  {tt_27 ss_m40 fs_m40 ff_85}
    search_points      {ics 10 r1 12}
    scan_step_units    2
    r1_step_units      3
    grid_extension     {ics_below 0 ics_above 0 r1_below 0 r1_above 0}
}
