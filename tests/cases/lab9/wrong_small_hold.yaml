# Planted wrong answer: the reference with its hold capacitor shrunk to 0.03 pF, below the 52.1 fF kT/C
# bound of 10 bits over 1 V. Caught by hold_cap_ktc_ff, measured from the sampled noise (hand analysis
# section 13.11).
w_switch_um: 3
l_switch_um: 0.15
c_boost_pf: 0.4
c_hold_pf: 0.03
clk_rise_ns: 0.1
clk_fall_ns: 0.1
