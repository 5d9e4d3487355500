# Lab 9 layout reference: lab 9's reference sampler, drawn by blocks/thinox18/layout.py.
w_switch_um: 3
l_switch_um: 0.15
c_boost_pf: 0.4
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
