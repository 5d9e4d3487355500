# Planted fault: the main switch drawn 8 um wide against the schematic's 6 um
# Caught by: lvs_match (property error on W)
w_switch_um: 6
l_switch_um: 0.5
c_boost_pf: 0.5
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
switch_fingers: 2
cb_aspect: 1
ch_aspect: 1
fault_switch_w_um: 8
