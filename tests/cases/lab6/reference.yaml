# Lab 6 reference solution: the lab-2 transmission gate (PMOS three times the NMOS), 0.5 pF, 0.1 ns edges,
# and the frozen row's jitter, 100 ps rms on every clock edge.
wn_um: 10
ln_um: 0.5
wp_um: 30
lp_um: 0.5
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
jitter_tau_ps: 100
