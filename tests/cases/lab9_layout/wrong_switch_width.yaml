# Planted fault: the main switch drawn 2 um wide against 3 um in the schematic
# Caught by: lvs_match
w_switch_um: 3
l_switch_um: 0.15
c_boost_pf: 0.4
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
fault_switch_w_um: 2
