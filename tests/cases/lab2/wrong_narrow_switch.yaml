# Planted wrong answer: both devices at minimum width. Ron C_H is far above 6.56 ns, so a full-scale step
# does not settle in the 50 ns track phase: the settling row must fail.
wn_um: 0.42
ln_um: 0.5
wp_um: 0.42
lp_um: 0.5
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
