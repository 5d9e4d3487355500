# Lab 4: the bootstrapped switch

A plain switch's on-resistance follows the input because its Vgs does. A bootstrapped switch holds
Vgs near VDD: during hold a boost capacitor charges to VDD; during track it sits between the input and
the switch gate. Everything here is transistor level (thick-oxide nfet/pfet_g5v0d10v5, cap_mim_m3_1);
the schematic is `sampler.sp.j2` and the reference's datasheet is `datasheet.md`.

## What you choose
| key | unit | meaning |
|---|---|---|
| w_switch_um, l_switch_um | um | the main switch |
| c_boost_pf | pF | boost capacitor |
| c_hold_pf | pF | hold capacitor |
| clk_rise_ns, clk_fall_ns | ns | clock edges (fall = the sampling edge) |

## What the grader measures (tt, ss, ff)
- **SFDR** of held samples, coherent 2 Vpp sine near 4.9 MHz: >= 66 dB.
- **Ron variation** in track mode with the booster running (a 50 uA probe late in track) over 0.5-2.5 V:
  <= 20 % (the brief's 10 % revised for the body effect, hand analysis section 5).
- **Settling** of a 2 V step within 0.5 LSB in the 50 ns track phase.
- **Pedestal**: its departure from a straight line over the span (offset and gain error are reported
  but not graded: hand analysis section 6): <= 1 LSB.
- **Gate-oxide stress**: the largest |Vgs|, |Vgd| and |Vgb| any transistor sees over the whole simulation,
  against the kit's 5.5 V rating.

Plots: Ron(Vin), the spectrum, and the gate voltage against the input.

## Questions
1. The gate rises to Vin + VDD Cb/(Cb + Cp). What sets Cp, and what happens to Ron flatness and to the
   oxide stress as you grow or shrink Cb?
2. Why does a slow sampling edge spoil SFDR even though Vgs is constant?
3. Why can no gate drive within the oxide rating make Ron flat to 10 % here?
