# Planted wrong answer: the reference with the hold capacitor at 10 fF, below the kT/C bound of 13 fF
# (kT/C <= Delta^2/12 for 10 bits over 2 V). Its held samples carry about 600 uV rms, more than the
# 564 uV quantisation noise: the noise rows must fail.
w_switch_um: 1
l_switch_um: 0.5
c_hold_pf: 0.01
track_tau: 8
hold_tau: 2
