# Lab 1: sampling budgets as code

No simulator in this lab: you compute, the grader recomputes from first principles and compares.

## What you compute
1. **Minimum hold capacitance.** The sampled noise kT/C must not exceed the quantisation noise Delta^2/12,
   with Delta = V_FS / 2^B. Solve for C_min and fill in the lecture's table (Lecture 15, "Sampling Network
   kT/C Noise"): B = 8, 12, 14, 16, 20 at V_FS = 1 V and 0.5 V, and the reference spec of this course,
   B = 10, V_FS = 2 V. Use **T = 300 K** and k = 1.380649e-23 J/K. Give C_min in **pF**.
2. **Jitter bound.** A full-scale sine at fs/2 must move by less than Delta/2 within the aperture
   uncertainty dt: dt << 1/(2^B pi fs). Fill in the lecture's rows (12 bits at 1 MHz, 16 bits at 20 MHz,
   12 bits at 1 GHz) and the reference spec (10 bits, 10 MS/s). Give dt in **ps**.

## Parameter file
One key per entry, a plain number in the unit above:

```yaml
c_min_b8_vfs1: 0.00326        # pF
c_min_b8_vfs0.5: ...
c_min_b12_vfs1: ...
c_min_b12_vfs0.5: ...
c_min_b14_vfs1: ...
c_min_b14_vfs0.5: ...
c_min_b16_vfs1: ...
c_min_b16_vfs0.5: ...
c_min_b20_vfs1: ...
c_min_b20_vfs0.5: ...
c_min_b10_vfs2: ...           # the reference spec's bound (the brief says 13 fF)
jitter_bound_b12_fs1mhz: ...  # ps
jitter_bound_b16_fs20mhz: ...
jitter_bound_b12_fs1ghz: ...
jitter_bound_b10_fs10mhz: ...
```

Grade it with `lodge grade lab1 mine.yaml`.

## How it is marked
Each entry is a row: the relative error of your figure against the recomputation must be within 1 %
(three significant figures are enough). The report prints the lecture's figure beside each row and says
which lecture entries disagree with the recomputation, and by how much. Hint: one of them does, by a lot;
the others are explained by the temperature the lecture used. Copying a printed figure is not computing it.
