# Planted wrong answer: the boost capacitor shrunk tenfold (0.04 pF). Charge sharing with the gate node
# leaves almost no gate drive: the sfdr and ron_variation rows must fail.
w_switch_um: 3
l_switch_um: 0.15
c_boost_pf: 0.04
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
