# Planted wrong answer: the jitter written in the wrong unit. The student meant 100 ps = 0.1 ns and typed
# the nanosecond figure into the picosecond key, so the clock carries 0.1 ps rms, 1000 times too little.
# The held samples then show the switch's own floor, far above 50.2 dB: the snr row must fail.
wn_um: 10
ln_um: 0.5
wp_um: 30
lp_um: 0.5
c_hold_pf: 0.5
clk_rise_ns: 0.1
clk_fall_ns: 0.1
jitter_tau_ps: 0.1
