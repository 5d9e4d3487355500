# Planted wrong answer: the 3.3 V block's booster copied unchanged into thin oxide (booster_topology 1:
# MIN and MPR in the substrate, no MXI, no MNP, the same widths at L 0.15). Its oxides see 2.4-3 V:
# the oxide-stress rows must fail.
w_switch_um: 3
l_switch_um: 0.15
c_boost_pf: 0.4
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
booster_topology: 1
