# Design targets of lesfa_amp for `lesfa size --first`. The budgets are those
# of the architecture's budget table; the limits themselves are read from
# signoff/lesfa_amp.limits.toml.
set targets {
    supply_budget_ma   3.3
    ibias_ua           50
    replica_branches   3
    mirror_unit_ua     50
    zin_ohm            {25 150}
    s11_margin_db      1.5
    headroom_mv        50
    headroom_corners   {ss_m40 1.5 tt_27 1.35}
    cascode_gate_v     0.15
    r3_ohm             20
    sink_length_um     0.5
    sink_width_um      100
    load_ohm           1000
    source_ohm         50
    common_mode_ohm    500
    gain_margin_db     3
    pockets            2
    largest_units      12
    objective_corners  {tt_27 ss_m40 fs_m40 ff_85}
    search_points      {ics 12 r1 16}
}
