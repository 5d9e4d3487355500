# Planted fault: the gate link cut (the switch gate apart from the booster)
# Caught by: lvs_match
w_switch_um: 3
l_switch_um: 0.15
c_boost_pf: 0.4
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
fault_open_gate: 1
