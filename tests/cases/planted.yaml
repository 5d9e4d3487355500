# Every planted wrong answer and the row that must catch it (the issues' contract). tests/test_labs.py and
# tests/test_layout.py assert each; the CI summary prints each as caught or MISSED.
- {lab: lab1, case: wrong_lecture_figure, row: c_min_b12_vfs0.5}
- {lab: lab2, case: wrong_narrow_switch, row: settling_error_mv}
- {lab: lab2, case: wrong_weak_pmos, row: ron_max_ohm}
- {lab: lab3, case: wrong_full_dummy, row: pedestal_mv}
- {lab: lab3, case: wrong_no_dummy, row: pedestal_mv}
- {lab: lab3, case: wrong_dummy_early, row: pedestal_mv}
- {lab: lab3, case: wrong_dummy_early, row: pedestal_mc_mean_3sigma_mv}
- {lab: lab4, case: wrong_small_boost, row: sfdr_db}
- {lab: lab4, case: wrong_small_boost, row: ron_variation_pct}
- {lab: lab4, case: wrong_slow_edge, row: sfdr_db}
- {lab: lab4, case: wrong_bulk_tied_to_in, row: well_forward_bias_v}
- {lab: lab7, case: wrong_open_gate, row: lvs_match}
- {lab: lab7, case: wrong_poly_spacing, row: drc_magic_errors}
- {lab: lab7, case: wrong_poly_spacing, row: drc_klayout_errors}
- {lab: lab7, case: wrong_switch_width, row: lvs_match}
- {lab: lab7, case: wrong_short, row: lvs_match}
- {lab: lab7, case: wrong_no_guard_ring, row: guard_ring_count}
- {lab: lab7, case: wrong_no_shield, row: shield_above_pct}
- {lab: lab7, case: wrong_ring_label_tie, row: guard_ring_count}
- {lab: lab7, case: wrong_ring_label_tie, row: lvs_label_conflicts}
- {lab: lab7, case: wrong_out_beside_in, row: post_hold_feedthrough_mv}
- {lab: lab7, case: wrong_bulk_tied_to_in, row: post_well_forward_bias_v}
- {lab: lab7, case: wrong_bulk_tied_to_in, row: post_hold_feedthrough_mv}
- {lab: lab7, case: wrong_dnwell_on_vss, row: lvs_match}
- {lab: lab5, case: wrong_small_cap, row: noise_c_equiv_ff}
- {lab: lab6, case: wrong_tau_unit, row: jitter_snr_error_db}
- {lab: lab8, case: wrong_late_bottom_plate, row: settling_error_mv}
- {lab: lab8, case: wrong_cap_mismatch, row: pedestal_diff_mv}
- {lab: lab8, case: wrong_cap_mismatch, row: pedestal_mc_mean_3sigma_mv}
- {lab: lab8, case: wrong_cap_mismatch, row: pedestal_cmrr_db}
- {lab: lab8, case: wrong_overlap, row: settling_error_mv}
- {lab: lab8, case: wrong_overlap, row: sfdr_diff_db}
- {lab: lab8, case: wrong_layout_bottom_width, row: lvs_match}
- {lab: lab8, case: wrong_layout_open_top, row: lvs_match}
- {lab: lab8, case: wrong_layout_short_out, row: lvs_match}
- {lab: lab8, case: wrong_layout_cut_spacing, row: drc_magic_errors}
- {lab: lab8, case: wrong_layout_cut_spacing, row: drc_klayout_errors}
- {lab: lab8, case: wrong_layout_dnwell_on_vss, row: lvs_match}
- {lab: lab9, case: wrong_thick_booster, row: gate_stress_vgb_v}
- {lab: lab9, case: wrong_thick_booster, row: gate_stress_vgd_v}
- {lab: lab9, case: wrong_small_boost, row: sfdr_db}
- {lab: lab9, case: wrong_small_boost, row: ron_variation_pct}
- {lab: lab9, case: wrong_bulk_grounded, row: gate_stress_vgb_v}
- {lab: lab9, case: wrong_small_hold, row: hold_cap_ktc_ff}
- {lab: lab9_layout, case: wrong_switch_width, row: lvs_match}
- {lab: lab9_layout, case: wrong_open_gate, row: lvs_match}
- {lab: lab9_layout, case: wrong_short, row: lvs_match}
- {lab: lab9_layout, case: wrong_no_guard_ring, row: guard_ring_count}
- {lab: lab9_layout, case: wrong_cut_spacing, row: drc_magic_errors}
- {lab: lab9_layout, case: wrong_cut_spacing, row: drc_klayout_errors}
- {lab: lab9_layout, case: wrong_dnwell_on_vss, row: lvs_match}
