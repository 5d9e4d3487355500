# Lab 3: charge injection and clock feedthrough, with dummy switches

When the switch opens, its channel charge and the clock edge coupled through the gate overlap land on
the hold capacitor: the **pedestal**. A dummy switch of half the width, source and drain on the hold
node, clocked in antiphase, takes that charge back.

The switch is a transmission gate (an NMOS alone cannot pass 2.5 V, lab 2); each of its devices gets its
own dummy. Hold capacitor cap_mim_m3_1, thick-oxide devices, VDD = 3.3 V, fs = 10 MS/s.

## What you choose
| key | unit | meaning |
|---|---|---|
| wn_um, ln_um, wp_um, lp_um | um | switch NMOS and PMOS |
| dummy_wn_um, dummy_ln_um | um | NMOS dummy (width 0 = no dummy) |
| dummy_wp_um, dummy_lp_um | um | PMOS dummy (width 0 = no dummy) |
| c_hold_pf | pF | hold capacitance |
| clk_rise_ns, clk_fall_ns | ns | clock edges |
| dummy_skew_ns | ns | delay of the dummy clocks after the switch clocks |

## What the grader measures
- Pedestal (held value 40 ns into hold minus the DC input) at 0.5, 1.0, 1.5, 2.0 and 2.5 V, with your
  dummies and, for comparison, without them; its signal-dependent part (max - min).
- Clock feedthrough: each device with its dummy at an input where its channel never forms, so that only
  the overlap coupling of the clock edges reaches the hold node.
- **Monte Carlo**: a pseudo-differential pair (two identical halves on the same input), the kit's
  mismatch sections (tt_mm, ss_mm, ff_mm), 30 fixed seeds (8 in the short form), in the same ngspice
  process as the nominal benches. The differential pedestal's mean, sigma and worst seed are reported.

Graded rows: the largest |pedestal| <= 1 LSB (1.953 mV), and the pair's |mean| + 3 sigma <= 1 LSB.
Plots: pedestal against input level, and the Monte Carlo histogram.

## Questions
1. Why half the width? What does a full-width dummy do, and why does the answer depend on how the channel
   charge splits between source and drain?
2. The NMOS and PMOS charges have opposite signs: why doesn't the transmission gate cancel itself?
3. What does the dummy clock skew change, and which sign of skew is safe?
