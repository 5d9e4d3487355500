# Planted wrong answer: dummies at full width instead of half; they absorb twice the charge the switch
# puts on the hold node, so the pedestal row must fail.
wn_um: 4
ln_um: 0.5
wp_um: 8
lp_um: 0.5
dummy_wn_um: 4
dummy_ln_um: 0.5
dummy_wp_um: 8
dummy_lp_um: 0.5
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
dummy_skew_ns: 0
