# Planted fault: the hold capacitor drawn without its p-tap guard ring (the circuit unchanged)
# Caught by: guard_ring_count
w_switch_um: 3
l_switch_um: 0.15
c_boost_pf: 0.4
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
fault_no_guard_ring: 1
