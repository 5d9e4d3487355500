# Lab 5 reference solution: a narrow thick-oxide switch (nfet_g5v0d10v5 W/L = 1/0.5) and 0.5 pF.
# kT/C does not depend on the switch; a narrow one keeps its junction and overlap capacitance (about
# 1 fF) small beside C_H, so the hold node is the MIM capacitor (hand analysis section 1).
# Track 8 tau: successive held samples correlate by exp(-8) = 3e-4 (independent); hold 2 tau.
w_switch_um: 1
l_switch_um: 0.5
c_hold_pf: 0.5
track_tau: 8
hold_tau: 2
