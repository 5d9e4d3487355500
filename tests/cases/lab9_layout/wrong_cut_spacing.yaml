# Planted fault: a via1 cut 0.14 um from another (rule via.2: 0.17 um)
# Caught by: drc_magic_errors, drc_klayout_errors
w_switch_um: 3
l_switch_um: 0.15
c_boost_pf: 0.4
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
fault_cut_gap_um: 0.14
