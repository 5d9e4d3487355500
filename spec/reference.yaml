# Frozen reference specification (milestone 1), 2026-12-16; the specification's own limits restored 2026-12-17.
# 10 bits, 2 V input span (0.5 to 2.5 V), fs = 10 MS/s, coherent fin near 4.9 MHz, VDD = 3.3 V,
# thick-oxide nfet/pfet_g5v0d10v5, hold capacitor cap_mim_m3_1.
# Every row of the table of "Sampling-switch lab set: specification" is here, its limit equal to the
# specification's figure (each row quotes the figure as written and gives its number): no limit is eased.
# A figure a reference does not meet stays graded at this limit and is listed in spec/unmet.yaml.
# This file is frozen: spec/reference.sha256 records its checksum and a test fails if they disagree.
frozen: 2026-12-16
design:
  bits: 10
  v_fs: 2.0
  span: [0.5, 2.5]
  fs_hz: 10.0e+6
  fin_target_hz: 4.9e+6
  vdd: 3.3
  temp_k: 300
  lsb_mv: 1.953
rows:
  hold_cap:
    brief: ">= 13 fF (kT/C bound; the reference uses 0.5 pF)"
    brief_limit: 13.0
    op: ">="
    limit: 13.0
    unit: fF
    corners: [tt, ss, ff]
    definition: >-
      Hold capacitance C_H must satisfy kT/C_H <= Delta^2/12 with Delta = 2 V / 2^10 at T = 300 K:
      C_H >= 12 k T 2^20 / (2 V)^2 = 13.0 fF. Graded as the capacitance the kT/C bench infers from the
      measured sampled noise, C = kT / v_n^2, so a cap too small shows up as too much noise.
  settling:
    brief: "within 0.5 LSB of 1.95 mV in a 50 ns track phase"
    brief_limit: 0.977
    op: "<="
    limit: 0.977
    unit: mV
    corners: [tt, ss, ff]
    definition: >-
      A full-scale step (0.5 -> 2.5 V and back) arrives while the switch holds; the track phase that
      follows (50 ns between the 50 % points of the clock edges) must bring the hold node within 0.5 LSB
      = 0.977 mV of the new input by the moment the sampling edge starts to fall. Worst of both steps.
  sfdr:
    brief: ">= 66 dB, bootstrapped"
    brief_limit: 66.0
    op: ">="
    limit: 66.0
    unit: dB
    corners: [tt, ss, ff]
    definition: >-
      Spurious-free dynamic range of the held samples (read 45 ns into hold) of a 2 Vpp sine at 1.5 V,
      coherently sampled at 10 MS/s: N = 128 samples, M = 63 cycles, fin = 4.921875 MHz (short form
      N = 64, M = 31, fin = 4.84375 MHz); rectangular window; tone power over the largest other bin.
  pedestal:
    brief: "<= 1 LSB"
    brief_limit: 1.953
    op: "<="
    limit: 1.953
    unit: mV
    corners: [tt, ss, ff]
    definition: >-
      Pedestal = held value (read 40 ns into hold) minus the input at the sampling instant, for DC
      inputs over the span (0.5, 1.0, 1.5, 2.0 and 2.5 V at least). The figure is the largest |pedestal|
      over those inputs (the signed values are reported beside it); for the pseudo-differential pair it is
      |mean| + 3 sigma of the differential pedestal over the Monte Carlo seeds.
  ron_variation:
    brief: "<= 10 % over the input span"
    brief_limit: 10.0
    op: "<="
    limit: 10.0
    unit: "%"
    corners: [tt, ss, ff]
    definition: >-
      (max - min) / min of the bootstrapped switch's on-resistance in track mode over DC inputs
      0.5 to 2.5 V (transient bench: the booster is running, a 100 uA probe current late in track).
  jitter_snr:
    brief: "within 1 dB of 50.2 dB at tau = 100 ps"
    brief_limit: 1.0
    op: "<="
    limit: 1.0
    unit: dB
    corners: [tt, ss, ff]
    definition: >-
      |SNR - (-20 log10(2 pi fin tau))| for Gaussian rms clock-edge jitter tau = 100 ps, SNR measured
      from the coherent FFT of held samples (noise = all bins but DC, tone and 7 harmonics).
      At fin = 4.9 MHz the formula gives 50.2 dB.
  area:
    brief: "<= 2500 um2 (switch plus capacitors)"
    brief_limit: 2500.0
    op: "<="
    limit: 2500.0
    unit: um2
    corners: [tt]
    definition: >-
      Area of the drawn bounding box of the whole sampler cell (switch, booster, boost and hold
      capacitors, guard ring, shield).
