# Planted wrong answer: the switch's bulk tied to 0 V (bulk_mode 1) in place of the switched isolated
# well. Its gate-to-bulk reaches Vin + Vcb, about 3 V: the gate-bulk oxide-stress row must fail.
w_switch_um: 3
l_switch_um: 0.15
c_boost_pf: 0.4
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
bulk_mode: 1
