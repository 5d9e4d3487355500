# Lab 2: NMOS switch and transmission gate

A track-and-hold at fs = 10 MS/s: 50 ns of track, 50 ns of hold, a 0.5 pF (reference) cap_mim_m3_1 hold
capacitor, thick-oxide nfet/pfet_g5v0d10v5 at VDD = 3.3 V, input span 0.5 to 2.5 V.

## What you choose (parameter file)
| key | unit | meaning |
|---|---|---|
| wn_um, ln_um | um | NMOS width and length (L >= 0.5 um) |
| wp_um, lp_um | um | PMOS width and length |
| c_hold_pf | pF | hold capacitance (drawn as a square MIM) |
| clk_rise_ns, clk_fall_ns | ns | clock edges (the falling edge is the sampling edge) |

## What the grader measures (one ngspice process per corner, tt, ss and ff)
- **Ron(Vin)** from a DC sweep, gates on, a 5 mV probe across the switch: both the NMOS alone and your
  transmission gate. Graded: the gate's largest Ron over 0.5-2.5 V.
- **Tracking bandwidth**: -3 dB frequency of input to hold capacitor in track mode, at 0.5, 1.5 and 2.5 V; the lowest.
- **Settling**: a 2 V step arrives in hold; the next 50 ns track phase must bring the hold node within
  0.5 LSB (0.977 mV) by the start of the sampling edge.
- **SFDR**: a 2 Vpp sine, coherently sampled (N = 128, M = 63, fin = 4.92 MHz; short form N = 64),
  held samples read 45 ns into hold, FFT with a rectangular window.

Limits and their reasons are in `spec.yaml`; the hand analysis is `docs/hand-analysis.md` section 3.
The report also shows the NMOS switch alone (not graded) and plots Ron(Vin) and the spectrum.

## Questions to answer in your write-up
1. Where along the span does the NMOS alone stop conducting, and why does the body effect make it worse?
2. Which device carries the signal at 0.5 V, and which at 2.5 V, in your transmission gate? Size the PMOS
   so that Ron stays flat enough: what happens with a minimum-width PMOS?
3. Your SFDR is set by neither bandwidth nor Ron alone: what limits it? (Hint: lab 3.)
