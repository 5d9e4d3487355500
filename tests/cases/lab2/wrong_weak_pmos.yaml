# Planted wrong answer: the transmission gate's PMOS at minimum width. Near the top of the span the NMOS is
# off and the PMOS alone carries the signal: the ron row must fail.
wn_um: 10
ln_um: 0.5
wp_um: 0.42
lp_um: 0.5
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
