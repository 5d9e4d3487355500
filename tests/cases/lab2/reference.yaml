# Lab 2 reference solution: transmission gate, PMOS three times the NMOS (hole mobility).
wn_um: 10
ln_um: 0.5
wp_um: 30
lp_um: 0.5
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
