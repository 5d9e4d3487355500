# Hand analysis and the frozen specification (milestone 1)

The brief's reference specification: 10 bits, 2 V span (0.5 to 2.5 V), fs = 10 MS/s, coherent fin near
4.9 MHz, VDD = 3.3 V, thick-oxide nfet/pfet_g5v0d10v5, hold capacitor cap_mim_m3_1. Each row below is
confirmed or revised with numbers, then frozen in `spec/reference.yaml` (checksum in
`spec/reference.sha256`; a test fails if they disagree). T = 300 K and k = 1.380649e-23 J/K throughout.
Device numbers marked *kit* were read from the sky130 models with ngspice (`op`, W = 10 um, L = 0.5 um,
tt) as the hand analysis's parameters; every other number follows from them by hand.

| row | brief | frozen limit | graded figure | verdict |
|---|---|---|---|---|
| hold_cap | >= 13 fF | >= 13.0 fF | C inferred from measured sampled noise, kT/v_n^2 (lab 5) | confirmed (13.03 fF) |
| settling | 0.5 LSB in 50 ns | <= 0.977 mV | error at the start of the sampling edge after a 2 V step | confirmed |
| sfdr | >= 66 dB, bootstrapped | >= 66 dB | SFDR of held samples, N = 128, M = 63 | confirmed |
| pedestal | <= 1 LSB | <= 1.953 mV | max abs(held - input) over the DC levels (labs 3, 4, 7; lab 8 differential), and MC mean + 3 sigma; the departure from the end-point line is an extra row beside it (labs 4, 7, 9), never in its place | the specification's definition; the top-plate switch of labs 4 and 7 does not meet it (spec/unmet.yaml) |
| ron_variation | <= 10 % | <= 10 % | (max - min)/min of Ron over 0.5-2.5 V | the specification's figure: a 20 % limit once set from the body effect of a grounded bulk (section 5) was an easing and is withdrawn; the switched-bulk reference meets 10 % (section 10.1) |
| jitter_snr | within 1 dB of 50.2 dB | <= 1.0 dB | abs(SNR - formula) at tau = 100 ps | confirmed (50.23 dB) |
| area | <= 2500 um2 | <= 2500 um2 | drawn bounding box of the laid-out sampler | confirmed (capacitors 500 um2 of it) |

## 1. Resolution, LSB and quantisation noise

- LSB: Delta = V_FS / 2^B = 2 V / 1024 = **1.953 mV**; 0.5 LSB = 0.977 mV.
- Quantisation noise: Delta / sqrt(12) = **564 uV rms**; ideal 10-bit SNR 6.02 B + 1.76 = 61.96 dB.

## 2. kT/C bound (row hold_cap)

kT/C <= Delta^2 / 12 gives C >= 12 k T 2^(2B) / V_FS^2 = 12 x 4.142e-21 J x 1 048 576 / 4 V^2 =
**13.03 fF**: the brief's 13 fF is confirmed. At 13 fF the sampled noise is sqrt(kT/C) = 564 uV, equal to
the quantisation noise by construction. The reference hold capacitor, 0.5 pF (a 15.66 um square of
cap_mim_m3_1 at 2.0 fF/um2 on (W + 0.15)(L + 0.15)), samples **91.0 uV rms**, 15.8 dB below quantisation.

Lab 1 recomputes the lecture's table with the same formula. The lecture's figures agree with T = 290 K
(for example 16 bits, 1 V: 206.4 pF at 290 K, 213.5 pF at 300 K) except **12 bits at V_FS = 0.5 V**, printed
2.4 pF: the formula gives 3.22 pF at 290 K and **3.34 pF at 300 K**, 28 % more than printed. The lab-1
grader flags it and fails a student who copies it. The jitter bounds dt < 1/(2^B pi fs) reproduce the
lecture's 78 ps (12 bits, 1 MHz), 0.24 ps (16 bits, 20 MHz) and 0.078 ps (printed 0.07, one digit) for
12 bits at 1 GHz; for the reference spec (10 bits, 10 MS/s) the bound is **31.1 ps**.

How the row is graded: lab 5 infers C_equiv = kT / v_n^2 from the measured sampled noise v_n, so a
capacitor below the bound, or a bench that shows too much noise, fails; a bench that shows no noise has
no figure and fails too.

## 3. Settling, Ron and bandwidth of a plain switch (lab 2; row settling)

A full-scale step of 2 V must come within 0.5 LSB in the 50 ns track phase. A single-pole RC leaves
2 V e^(-t/tau), so tau <= 50 ns / ln(2 V / 0.977 mV) = 50 ns / 7.62 = **6.56 ns**. At C_H = 0.5 pF that is
**Ron <= 13.1 kohm** (lab 2's `ron_max_ohm` row) and in frequency f_3dB = 1/(2 pi tau) >= **24.3 MHz**
(lab 2's `bandwidth_mhz` row). The brief gives no Ron or bandwidth figure for a plain switch, so these
lab-2 rows carry this reason in `labs/lab2_switch/spec.yaml`.

The settling figure is defined as |v_hold - v_in| at the moment the sampling edge starts to fall (the
50 % point of the edge minus half the fall time), after a step 0.5 -> 2.5 V and one 2.5 -> 0.5 V that
arrive during the preceding hold; the worse of the two.

Why an NMOS switch alone cannot serve 0.5-2.5 V: it conducts while VDD - Vin > Vth(Vin), with the
body effect raising Vth as the source rises. With the kit's Vth(Vsb) (below) the crossing is at
Vin = **2.10 V**: above it the channel pinches off (lab 2 measures Ron in the tens of Mohm at 2.5 V) and
the held samples clip. A transmission gate hands the top of the span to its PMOS.

Distortion of a transmission gate without dummies (lab 2's `sfdr_db` row, >= 40 dB). At turn-off half of
each channel's charge lands on C_H: -Cox W_n L (VDD - Vin - Vtn(Vin)) / 2 from the NMOS and
+Cox W_p L (Vin - |Vtp|(VDD - Vin)) / 2 from the PMOS (Cox = eps_ox / t_ox = 2.98 fF/um2 at the kit's
11.6 nm). The two move in opposite directions with Vin and the square-root body effect bends both.
Putting the coherent record's input (1.5 + sin) through this pedestal law for W_n = 10, W_p = 30,
L = 0.5 um, C_H = 0.5 pF gives a second harmonic at **-41 dBc**; the simulation measures 43.6 dB. The
limit, 40 dB, sits below that estimate: it asks that the gate track the whole span without clipping
(the NMOS alone gives about 20 dB) and leaves 66 dB to the bootstrapped switch.

## 4. Coherent sampling (rows sfdr, jitter_snr)

fin = M fs / N with M odd, so that M and a power-of-two N share no factor: every sample falls on a
different phase of the sine and every harmonic lands in its own bin (rectangular window, no leakage).
- Full form: **N = 128, M = 63, fin = 4.921875 MHz** (the odd M nearest 4.9 MHz x 128 / 10 MHz = 62.7).
- Short form (CI): **N = 64, M = 31, fin = 4.84375 MHz**.
The second harmonic of 63/128 folds to bin 2, the third to bin 61: both are resolved. Held samples are
read 45 ns into hold; two periods are simulated before the record so that the boost capacitor is charged.
SFDR is the tone over the largest other bin (DC excluded); SNR excludes DC, the tone and its first seven
harmonics; SNDR excludes only DC and the tone.

## 5. Ron flatness of a bootstrapped thick-oxide nfet (row ron_variation)

Kit Vth(Vsb) of nfet_g5v0d10v5: 0.838 V at 0, **0.951 V at 0.5 V, 1.245 V at 2.5 V** (fit: Vth0 = 0.837 V,
gamma = 0.40 V^0.5, 2 phi_F = 0.53 V). The nfet sits in the p-substrate, so its bulk stays at 0 V while
the booster holds Vgs constant and the source follows Vin: the overdrive shrinks by 0.29 V across the
span. In the square law Ron is proportional to 1 / (Vgs - Vth), so

| Vgs | Ron(2.5 V) / Ron(0.5 V) - 1 |
|---|---|
| 3.3 V (ideal booster, gate reaches 5.8 V: over the oxide rating) | 14.3 % |
| 3.0 V (the largest the 5.5 V rating allows at Vin = 2.5 V, section 7) | 16.7 % |
| 2.92 V (the reference booster, 0.5 pF, after charge sharing with the gate node) | 17.6 % |

The brief's 10 % cannot be met by any gate drive within the oxide rating while the bulk is grounded
(a deep-n-well isolated p-well tied to the source would remove the body effect; it is out of this
term's scope). A limit of 20 % was once frozen here, just above that booster's body-effect floor: it eased
the specification's row and is withdrawn (the row is graded at 10 %). The grounded-bulk
simulated reference measures 15.6 % (tt), 17.0 % (ss), 14.3 % (ff) before layout and 16.3 %, 17.8 %,
14.9 % after extraction (lab 7); the small-boost planted answer (boost capacitor / 10) measures about 1000 %.
The layout adds about 16 fF from the boosted nodes to fixed ones (routing, the gate shield, the n-well on
bt), which costs about 0.14 V of gate drive: that is why the reference boost capacitor is 0.5 pF and not
the 0.4 pF that passes before layout (0.4 pF measured 20.6 % at ss after extraction).

Definition: Ron is measured in track mode with the booster running (transient): at each DC level
(0.5 to 2.5 V in 0.25 V steps, 0.5 V in the short form), 100 uA (the frozen definition's figure) is drawn
from the hold node late in the track phase and Ron = (drop of v_hold) / 100 uA. Ron variation = (max - min)
/ min over the levels.

Since issue 9 the reference is the switched-bulk sampler (section 10): the isolated p-well named above as the
way out is drawn, and Ron varies 1.3 % (tt) to 1.95 % (worst of 45 PVT points): the specification's 10 % is met,
and is the graded limit. The figures above are the grounded-bulk design's; they show why it could not meet it.

## 6. Pedestal from charge injection (row pedestal)

Definition: pedestal = held value (read 40 ns into hold) minus the DC input, at 0.5, 1.0, 1.5, 2.0 and 2.5 V.

Plain switch, no dummy (lab 3 reference sizes W_n = 4, W_p = 8, L = 0.5 um, C_H = 0.5 pF): the NMOS
channel holds Cox W L (VDD - Vin - Vtn) = 2.98 fF/um2 x 2 um2 x 1.85 V = 11.0 fC at Vin = 0.5 V; half of it
on 0.5 pF is -11 mV (the simulation: -6.3 mV; the effective gate capacitance the model reports,
2.13 fF/um2, explains most of the difference). At the top of the span the PMOS dominates with the
opposite sign (+15 mV simulated at 2.5 V).

Half-width dummy: a dummy of width W/2 with source and drain on the hold node, clocked in antiphase, takes
up W/2 x L x Cox x Vov: the half of the switch's channel charge that went to the hold node if the charge
splits evenly, and its two overlaps (2 x W/2) cancel the switch's one overlap of width W exactly. The
residual comes from the uneven split and the body effect; simulated 0.24 mV (tt), inside 1 LSB. A
full-width dummy over-compensates by the same half charge, and no dummy leaves it all: both fail.

Pseudo-differential pair (Monte Carlo, lab 3): both halves sample the same input, so the nominal
differential pedestal is zero and what remains is mismatch. sigma(Vth) = 8.2 mV um / sqrt(W L) is 5.8 mV
for the 4/0.5 NMOS; the dummies' and the MIM's mismatch add. The row holds |mean| + 3 sigma <= 1 LSB.

Bootstrapped switch (lab 4). With Vgs held near 2.9 V the channel charge is
Cox W L (Vgs - Vth(Vin)) = 28 fC at 0.5 V and 24 fC at 2.5 V, and after turn-off the gate keeps falling
from Vin + Vth to 0 through the overlap capacitance, which adds a charge proportional to Vin. So the
pedestal is an offset (the simulation: -42 mV) plus a gain error (-10 mV over the span, 0.5 %),
both linear in Vin to first order. Offset and gain error cancel in the pseudo-differential pair's common
mode or are calibrated, and neither distorts. A top-plate switch of this size cannot bring the raw
pedestal under 1 LSB (that is the bottom-plate sampler, lab 8). The pedestal row is graded as the
specification defines it, the largest |held - input| over the DC levels, at 1 LSB; the top-plate switch fails
it at every one of the 45 PVT points (39.3 to 48.0 mV before layout, 35.3 to 41.4 mV after) and it is listed
in spec/unmet.yaml. Beside
it, never in its place, a second row holds the pedestal's departure from the straight line through its values at
0.5 V and 2.5 V to 1 LSB: that curved remainder is what distorts (0.09 to 0.25 mV before layout, 0.23 to 0.36 mV
after, short form).

## 7. Gate-oxide stress (lab 4 gate_stress rows, lab 7 post_gate_stress rows): rating 5.0 V

Source: SkyWater's device details for the 5.0V/10.5V NMOS and PMOS (skywater-pdk
`docs/rules/device-details/nfet_g5v0d10v5/index.rst` and `.../pfet_g5v0d10v5/index.rst`, read at
https://gitea.wit.com/riscv/skywater-pdk/raw/commit/6bb170d2790967c98f629a045a145302f7476637/docs/rules/device-details/nfet_g5v0d10v5/index.rst
and https://gitea.wit.com/riscv/skywater-pdk/src/commit/468dccdf59f845df72d0056bf87ed544e14473ac/docs/rules/device-details/pfet_g5v0d10v5/index.rst,
mirrors of github.com/google/skywater-pdk) state "Operating Voltages where SPICE models are valid:
VDS = 0 to 11.0 V, VGS = 0 to 5.5 V, VBS = 0 to -5.5 V" (PMOS with the signs reversed). That is the range in
which the models were fitted, not a lifetime rating; the device's name gives the gate rating: **g5v0 = a
5.0 V gate** (d10v5: a 10.5 V drain). SkyWater publishes no TDDB figure for it.

**Graded against 5.0 V** (tightened from the 5.5 V the rows used before issue 9), on |Vgs|, |Vgd| and |Vgb| of
every transistor over every bench (static, FFT and feedthrough), at every PVT point. Why 5.0 V: the gate is
stressed every track phase for the life of the part, so the continuous rating applies, not an excursion
limit; the PVT set already carries the supply's excursion (3.6 V = +9 %), so grading it against 5.5 V would
spend the nominal-plus-10 % twice; the 0.5 V between 5.0 and 5.5 V is left for what simulation does not show
(supply ringing). |Vgb| is kept even with an inverted channel (where the oxide sees about Vgs): a simple,
conservative check.

What it means for the circuit. The boosted gate reaches Vin + k VDD (k = Cb/(Cb + Cp), section 10.1): 5.5 V
above ground at 3.3 V and 5.8 V at 3.6 V, so on a grounded bulk the switch's |Vgb| reached 5.42-5.69 V (the
grounded-bulk reference before issue 9), over the 5.0 V rating at every supply. With the switched bulk
(section 10) the switch and MIN sit in the isolated well, which follows the input in track: their oxide sees
about Vgs = k VDD (3.3 V at 3.6 V) once the well has caught up. The protection device MPR (gate at VDD) keeps
MOF's oxide at VDD and its own gate-drain at gate - VDD (<= 2.2 V); the three pfets have their n-wells on bt
and see about VDD. Measured (`lodge datasheet --block bootstrap33`, 45 points): **4.24 V worst pre-layout** (MSW |Vgb| and MBI
|Vgd|, fs 3.6 V 125 C: a short peak at the start of track while the well catches up with `in`), **4.23 V
post-layout** (sf 3.6 V -40 C), 0.76-0.77 V of margin; |Vgs| 4.02 / 4.04 V on MXN (x kicked below ground by
clk through its overlap).

## 8. Jitter (row jitter_snr)

Gaussian rms clock jitter tau on a full-scale sine adds error power 2 pi^2 fx^2 A^2 tau^2 against signal
power A^2/2: SNR = -20 log10(2 pi fx tau). At fx = 4.9 MHz and tau = 100 ps: 2 pi x 4.9e6 x 1e-10 =
3.079e-3, **SNR = 50.23 dB** (the brief's 50.2 dB, confirmed). The row grades abs(SNR_measured -
formula at the simulated fin); the sample count that makes the estimate's own spread small is in
`docs/hand-analysis-noise.md` (labs 5 and 6).

## 9. Area (row area)

The capacitors alone: two 0.5 pF MIMs, 250 um2 each, plus their enclosure and spacing.
The eleven devices of the sampler (the switch 10/0.5 um and booster devices of 1 to 8 um) with guard
rings take a few hundred um2. 2500 um2 leaves room for routing, the hold capacitor's guard ring and the
gate shield: confirmed (the lab-7 reference layout draws 1318 um2 with the switch's deep-n-well isolation,
section 10.4; 1126 um2 before it).

## 10. The switched-bulk sampler (issue 9; labs 4 and 7, block bootstrap33)

Figures marked *pre* and *post* were measured by `lodge datasheet --block bootstrap33` (blocks/bootstrap33/datasheet.md): one
full-form run of the layout flow on the lab-7 reference, 45 PVT points (corners tt ss ff sf fs, VDD 3.0 / 3.3 /
3.6 V, -40 / 27 / 125 C), lab 4's benches on the schematic (*pre*, the same decks `lodge grade lab4` runs) and
on the R+C extraction (*post*).
Design and sizing were done by the issue-9 circuit probe (its report, section 3, measured every size below);
this section keeps what the grader relies on.

### 10.1 Ron(Vin) with the body effect removed (row ron_variation)

MSW and its well tie MBI sit in a p-well isolated by a deep n-well on vdd (net pb). In track MBI (gate = the
boosted gate, L = 2 um) holds the well at the source: Vsb = 0, so Vth = Vth0 = 0.838 V (tt) at every Vin,
where the grounded-bulk switch went from 0.951 V at 0.5 V to 1.245 V at 2.5 V (section 5). The booster holds
Vgs = k VDD with k = Cb/(Cb + Cp); gate - in = 3.01 V at tt 3.3 V (k = 0.913). In the square law

  Ron = 1 / (mu Cox (W/L)(k VDD - Vth0)) = 216 ohm x (10/6) x (3.3 - 0.838)/(3.01 - 0.838) = 408 ohm

(scaled from the kit's 216 ohm at W 10, Vgs 3.3 V). *Pre*: 376.1 ohm at 0.5 V, 378.9 at 1.5 V, 381.2 at
2.5 V (tt, 100 uA probe). The first-order variation is zero; what remains, **1.3 % (tt) to 1.95 %
(fs 3.0 V 125 C)** (*post* 3.3 % to 4.82 %: the layout's capacitance on the boosted nodes lowers k), comes from k moving with Vin (the reverse-biased junctions on the gate node shrink as Vin
rises) and the probe's own drop. **The specification's 10 % is met at every PVT point, before and after layout**, and
it is the graded limit (spec/reference.yaml).

The Ron probe is the frozen definition's 100 uA (lab 4 used 50 uA before; the code now follows the frozen
text): 100 uA x 380 ohm = 38 mV, 2 % of the span, enough above the simulator's resolution and far from moving
the operating point.

### 10.2 Junction forward bias in every phase (row well_forward_bias_v)

| junction (anode -> cathode) | track | start of hold | hold | start of track |
|---|---|---|---|---|
| pb -> in, out (MSW, MBI, MIN n+) | 0 (pb = Vin through MBI) | pb falls first (MBH 16 um) | pb = 0, n+ >= 0.5 V: reverse | the gate couples pb up; MBI (L 2) slow, so pb does not run ahead of `out` |
| pb -> bb (MIN drain) | 0 | bb kicked below pb by clk through MXN's overlap | bb 0, pb 0 | pb, bb rise together |
| pb -> deep n-well (vdd) | reverse by VDD - Vin | reverse | reverse by VDD | reverse |
| deep n-well -> substrate | reverse by VDD throughout | | | |
| MCP source p+ (vdd) -> bt n-well | bt = Vin + k VDD > vdd | **bt falls to k VDD + bb undershoot** | MCP recharges bt | |

*Pre*, worst of 45 points: **0.239 V** (ff 3.6 V 125 C, pb -> bb at the sampling edge), 0.061 V under the
0.3 V limit. The row is graded in every phase, not only in hold: the edges are where the junctions come
closest to conducting.

*Post*, read where the junctions are: **not met: 0.394 to 0.481 V at all 45 points, worst sf 3.6 V -40 C** (datasheet; spec/unmet.yaml). Each junction is read at
the extracted device's own terminals (net.tN), not at the nets' label points. MBI ties the well to `in`: its
n+ source is on the well's metal (the schematic's pb) and its body is the p-well under its gate, which reaches
the well's taps through the well itself, 1.47 kohm in the extraction (`R pb.n3 pb.t4`). In the schematic both
ends are pb, so this junction reads 0 V by construction; after layout, at the start of hold MBH pulls the
well's metal, and MBI's source with it, to 0 V at once, while the body under MBI, at Vin in track, follows
through 1.47 kohm: **0.441 V** at tt (lab 7's short form; 0.244 V where the grader read the label points, the
previous figure, 0.267 V worst of 45). A second bench of its own (tests/test_independent.py: its own clock
phase and stimulus, every FET line of the extraction read at its terminals) gives 0.4408 V against the grader's
0.4408 V. What would meet it: a p+ tap butted to MBI's source (the body then reaches the metal through tens of
ohms, not a kilohm), or MBI's source off the well's metal (a diffusion of its own, joined to the well's tap
by metal); both change the layout writer and leave the schematic as it is. Not attempted yet. Why 0.3 V: below it a silicon junction conducts
less than e^(0.3/0.026) = 1e5 times its saturation current (pA here); at 0.5-0.6 V it is 1e3-1e4 times more
and the well becomes the base of a parasitic bipolar (well, deep n-well, substrate) that injects and takes
charge from the hold node.

What holds it there, and what the layout engineer's note asked: at the start of track the gate rises 5.5 V in
about 0.5 ns and couples into pb through the gate-to-bulk capacitance of MSW, MIN and MBI before their
channels form, while `out` follows the input through MSW into 0.5 pF (tau 0.19 ns). MBI is long (1/2 um,
tau about 0.5 ns) so that its conduction does not add to that; the pb junction capacitance to the deep
n-well (section 10.4) is what divides the coupled charge. Measured on a run whose benches lacked the well
junctions (a bug, fixed: lab 4 rendered two conditions without them), pb ran 0.43 V ahead of `out` at ff
3.3 V 27 C; with the drawn junctions the same point reads 0.229 V. So the junction lines are not a detail: the
pre- and post-layout benches carry the same drawn areas (10.4), and the planted design error of a well tied
to `in` (a patch the tests apply to a copy of the block's template) forward-biases the out diffusion in hold by
the input's swing above the held value (row fails).

### 10.3 The charge the well steals at the start of hold (row pedestal)

When MBH pulls pb from Vin to 0 after MSW has turned off, the out diffusion (out n+ in pb) goes from 0 V to
Vout of reverse bias and its depletion charge Q_j(Vout) leaves the hold node. For the out diffusion
(ad = 1.74 um2, pd = 12.58 um, kit junction model, bulk current integrated over a slow ramp):

| Vout (V) | 0.5 | 1.0 | 1.5 | 2.0 | 2.5 |
|---|---|---|---|---|---|
| Q_j (fC) | 1.07 | 2.01 | 2.88 | 3.70 | 4.49 |
| Q_j / C_H (mV, 0.5 pF) | 2.14 | 4.02 | 5.76 | 7.41 | 8.98 |
| departure from the end-point line (mV) | 0 | 0.17 | 0.20 | 0.13 | 0 |

So the well adds -2.1 to -9.0 mV: mostly a gain error (3.4 mV/V) and a curved remainder of 0.20 mV (0.10 LSB)
from the junction's square-root law. With the channel charge (Cox W L (k VDD - Vth0)/2 = 2.98 fF/um2 x 3 um2
x 2.18 V / 2 = 9.7 fC, 19 mV, constant now that Vth no longer moves) and the overlap charge after turn-off
(Cgdo (Vin + Vth0), 4.8 to 12 mV) the hand total is -26 mV at 0.5 V and -40 mV at 2.5 V; *pre* -30.1 and
-43.6 mV (tt). Pedestal non-linearity *pre* 0.131 mV (tt) to **0.249 mV** (fs 3.0 V -40 C), *post* up to
**0.357 mV** (fs 3.0 V -40 C): 1.6 mV under the 1-LSB row. The junction charge scales with the out diffusion, i.e. with W: one reason for W = 6 (W 10 gave
0.93 mV, W 14 1.61 mV in the probe).

### 10.4 Area of the isolation, and its junctions in the benches

Kit rules (Magic `sky130A.tech`, KLayout `sky130A_mr.drc`): deep n-well width >= 3 um, n-well ring over the
deep n-well's edge 1.03 um inside and 0.4 um outside (the kit's `mvdeep_nwell_draw` draws 0.55), deep n-well
to an unrelated n-well 4.5 um; mv n diffusion to the ring's n-well 0.34 um. The layout writer
(blocks/bootstrap33/layout.py) draws MBI, MIN and MSW (two fingers of 3 um) with the pb tap in one
isolated well: **p-well 49.4 um2, perimeter 28.5 um; deep n-well with its ring 104.5 um2, perimeter
41.2 um** (`well_geometry`, read off the drawn boxes without running Magic; a test compares them with the
cell). Magic extracts no junction for either, so the benches add them, before and after layout, with the
kit's diode subcircuits (`..._diode_pw2dn` from pb to vdd, `..._diode_ps2dn` from vss to vdd; units corrected,
section 11) at those areas; the LVS schematic has neither. (Magic's extraction does give the deep n-well's
area capacitance, 0.12 fF/um2, linear: post-layout that part is counted twice, about 6 fF on pb against
the diode's 19 fF; it is not a signal node.) Cost: the isolation takes about 120 um2 where the three
devices with a substrate ring took about 40 um2; the whole cell is 1318 um2 (limit 2500).

### 10.5 Hold feedthrough and droop (row hold_feedthrough_mv)

Clock held in hold, a full-scale sine at fin on `in`. The off switch couples `in` to `out` through its
drain-source capacitance and the out diffusion's junction to pb, which MBH holds at 0: *pre* the tone is
under 0.002 mV peak-to-peak at every point (worst 0.0019 mV, sf 3.6 V 125 C); *post* **0.056 mV** at every
point (the extracted coupling of `in` to `out`, 0.92 mV under the limit). Leakage adds a steady droop
(0.0002 mV/us at 125 C in this bench, under 0.001 mV over a 45 ns hold): it does not move with the input,
so the row removes the least-squares line fitted together with a sine at fin (a tone alone would tilt a line
fitted by itself) and grades what is left; the droop and the raw peak-to-peak are reported beside it.
Limit 0.5 LSB = 0.977 mV pp: a tone at -66.2 dBc of the input, the SFDR row's level, which SFDR cannot see
because a linear leak lands in the signal bin. After layout every coupling from `in`, `clk` and `bb` to
`out` adds to it: the reference layout keeps `out` inside the isolated well and away from those tracks
(post: the datasheet; the planted `out_beside_in` fails the row).

### 10.6 The booster's n-well: forward-biased at every start of hold (not met)

MCP's source is a p+ diffusion at vdd inside the n-well that is bt. In track bt = Vin + k VDD. At the start of
hold MBG pulls bb from Vin to 0 (about -0.15 V of undershoot), so bt falls to k VDD - 0.15 V while MCP (gate =
the falling switch gate) only begins to recharge it: the p+ at vdd is forward-biased by (1 - k) VDD plus the
undershoot = 0.087 x 3.6 + 0.15 = 0.46 V. *Pre* **0.433 to 0.561 V** at every point (ff 3.6 V 125 C worst),
*post* **0.516 to 0.657 V** (read at MCP's extracted terminals; the layout's capacitance on bt lowers k).
Shown beside the well row in lab 4's notes and in the datasheet against the same 0.3 V, not graded as a row
(no parameter a student sets can change it), and listed in spec/unmet.yaml with the measured value.

Sizing cannot fix it (the probe: CB 1 pF reached 0.35-0.48 V, MCP 16 um 0.48 V at -3 dB SFDR). The fix the
probe proposed, an nfet charging bt with its gate driven above vdd by a small extra bootstrap, was tried for
issue 9 (one hour, static + FFT + feedthrough benches at ff 3.6 V 125 C and fs 3.0 V -40 C, `build/trial/`
decks, not kept): MCP replaced by an nfet (vdd to bt, substrate bulk, W 4) whose gate g1 is a 9.2 fF MIM
kicked by clkb and precharged to vdd by a pfet (gate clkb, well on g1). The bt n-well fell to **0.21-0.23 V**,
but three rows broke: the charger's gate-to-bulk reached **5.42 V** at 3.6 V (g1 = VDD (1 + k2) over the
grounded substrate; 6.02 V with a 19.8 fF kick), g1's own n-well forward-biased by **1.07-1.34 V** when clkb
falls (the pfet precharger discharges the kick on clkb's rising edge), and the isolated p-well reached
0.54 V at fs 3.0 V -40 C (bt charged only to g1 - Vth(body), a weaker booster). The structural limit: an
nfet charger needs its gate at VDD + Vth(Vsb = VDD), about 5 V at 3.6 V, over a grounded bulk rated 5.0 V;
a gate kick proportional to VDD cannot hold both ends of 3.0-3.6 V. Not adopted. What would: a charger in
its own isolated p-well whose bulk is switched like pb, or a non-overlapping clock that lets MCP turn on
before bb falls; both change the device list, the layout and LVS (issue left open in spec/unmet.yaml).

### 10.7 The pseudo-differential pair (row pedestal_mc_mean_3sigma_mv)

Two copies of the block on one input and one clock, the kit's mismatch on (MC_MM_SWITCH, available in every
process section), fixed seeds 1-30 (CI: 1-8), held values at 0.5, 1.5 and 2.5 V. Both halves sample the same
level, so the nominal difference is zero and the figure is what mismatch adds (the common part, offset +
gain + curvature, is the pedestal row's). Hand: sigma(Vth) = 8.2 mV um / sqrt(3 um2) = 4.7 mV on MSW moves
its channel charge by Cox W L x 4.7 mV = 42 aC, half on 0.5 pF: 0.04 mV; the MIM's 0.47 %/sqrt(area) on a
44 mV pedestal: 0.013 mV; the booster's Vgs mismatch adds the rest. *Pre* **0.185 mV** worst (ff 3.3 V 125 C,
at 2.5 V), 1.77 mV under 1 LSB; *post* 0.127 mV (ff 3.6 V 125 C).

### 10.8 Conditions: the full form and the short form (CI)

Corners, supplies and temperatures are data (`conditions:` in each spec.yaml). The full form grades all 45
points. The short form grades tt nominal plus, for every row, the point where the full form measured it
worst (*pre*):

| row | worst (pre) | second (pre) |
|---|---|---|
| SFDR, Ron variation, settling | fs 3.0 V 125 C | ss 3.0 V 125 C / ff 3.0 V 125 C |
| pedestal non-linearity | fs 3.0 V -40 C | fs 3.0 V 125 C |
| oxide (all three) | fs 3.6 V 125 C | fs 3.6 V 27 C |
| isolated-well forward bias | ff 3.6 V 125 C | sf 3.6 V 125 C |
| hold feedthrough | sf 3.6 V 125 C | ff 3.6 V 125 C |
| pair Monte Carlo | ff 3.3 V 125 C (0.1843 mV) | ff 3.6 V 125 C (0.1831 mV, 0.7 % lower) |

Short form: **tt, fs 3.0 V 125 C, fs 3.0 V -40 C, fs 3.6 V 125 C, ff 3.6 V 125 C, sf 3.6 V 125 C** (ff 3.6 V
125 C stands for the Monte Carlo's worst, 0.001 mV away, on a row with 1.77 mV of margin). The classic pair
ss 3.0 V 125 C / ff 3.6 V -40 C is not the worst of any row here: the fs corner (slow nfet, fast pfets in the
booster) is worst for SFDR, Ron, pedestal and oxide; the hot corners for leakage and the p-well.

Lab 7's short form is chosen the same way from the *post* worsts (the datasheet): **tt, fs 3.0 V 125 C**
(SFDR 69.95 dB, Ron 4.82 %, settling, feedthrough), **fs 3.0 V -40 C** (pedestal 0.357 mV), **ff 3.6 V
125 C** (pair 0.127 mV), **sf 3.6 V -40 C** (oxide 4.21 V, and the well's forward bias read at MBI's terminals,
0.481 V), **ff 3.6 V -40 C** (the well's worst, 0.267 V, when it was read at the nets' label points).

### 10.9 Sizes, and the simulator's charge tolerance

| device | W / L (um) | why (each measured by the issue-9 probe, tt 3.6 V 27 C unless said) |
|---|---|---|
| MSW | 6 / 0.5 | with the body effect gone SFDR is set by charge injection and the well's junction charge, both proportional to W: W 14 / 10 / 6 / 5 gave 62.1 / 66.7 / 73.0 / 74.8 dB; W 6 keeps Ron near 380 ohm (tau 0.19 ns) |
| MBI | 1 / 2 | charges pb to Vin in track; L 0.5 charged pb faster than `out` in a full-scale step (pb -> out 0.25-0.39 V) |
| MBH | 16 / 0.5 | pulls pb to 0 at the start of hold before bb falls: MBH 1 / 4 / 16 gave pb -> bb 0.8-0.9 / 0.79 / 0.21-0.23 V; its clkb overlap also kicks pb up at the sampling edge (the post-layout worst, 10.2) |
| MIN | 2.5 / 0.5, in pb | on the substrate its gate-to-bulk reached 5.7 V at 3.6 V (section 7) |
| MBG | 4 / 0.5 | 1-2 deepened the bt dip; 8-16 let bb fall ahead of pb (pb -> bb 0.33-0.39 V) |
| MTG | 2 / 0.5 | was 8: its overlap dragged x below ground and dumped CB's charge at the start of hold |
| MXP, MXN | 1 / 0.5, 2 / 0.5 | MXN must out-drive MXP at the start of track; MXN 2 (was 4) couples less of clk into x and bb |
| MCP, MPR, MOF | 4, 8, 8 / 0.5 | unchanged; MCP 8-16 lowered the bt dip by < 0.07 V at 1.3-3.6 dB of SFDR |
| CB, CH | 0.5 pF each | CB 0.75-1 pF lowered the bt dip by 0.06 V only and raised the gate to 5.9 V; CH by kT/C (lab 5) |

Charge tolerance: lab 4's benches give `chgtol = 1e-14` (ngspice's default; `accuracy(chgtol)` in
labs/common/devices.j2, whose default for the other labs stays 1e-16). With 1e-16 the switched-bulk booster
stopped at clock edges ("timestep too small"); with 1e-15 the planted tied-bulk design stopped at a sampling
edge (an ERROR where the lab must show a failed row). Measured at tt on the reference, 1e-15 against 1e-14:
SFDR 76.71 / 76.62 dB, Ron variation 1.320 / 1.323 %, pedestal non-linearity 0.126 / 0.134 mV, pair Monte
Carlo 0.2175 / 0.2172 mV, well forward bias 0.210 / 0.208 V: differences far inside every margin.

## 11. The kit's diode cards: units of rs, ik and ikr (run-time model change)

Written engineering reason for the one change `lodge.models` makes to `models_diodes.spice` in its run-time
copy (the kit's file is never edited, and the copy lives under `build/models/`). Found by the issue-9 circuit
probe when the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` (isolated p-well to deep n-well) stopped
a switched-bulk transient with "Timestep too small" at its first clock edge.

The cards are level-3 diodes whose instance `area` is in um2 (the library sets `.option scale=1.0u`) and
convert their per-area parameters for that unit: `cj = {sw_pw_dnw_cj*1e-12}` turns F/m2 into F/um2 and gives
the right 30.6 fF for 84 um2 at 1.8 V reverse (measured). The series resistance and the knee currents are
converted the other way: `rs = {900*1e-12}` and `ik = {2.08e-009/1e-12}`. ngspice scales rs by 1/area and ik
by area, so an 84 um2 junction got **rs = 9e-10 / 84 = 1.07e-11 ohm** (`showmod`: rs = 9e-10, area = 84) and
an ik of 2080 A per um2. A 1e-11 ohm branch is a 9e10 S conductance to the diode's internal node: every
current through that node is lost in rounding. The DC sweep of the card alone reads exactly 0 A below 0.6 V
and steps of 2^-16 A = 1.53e-5 A above; its operating point at -1 V gives 0 A where the corrected card gives
gmin's 1e-12 A; in a transient a reverse-biased junction (anode switched 0-2.5 V through 2 kohm, cathode at
3.3 V, never forward) stops at the first edge. So the stall is numerical (current resolution), not
breakdown (bv = 16.4 V, far away). ps2dn has the same rs but its resistor node sits on its grounded anode,
which is why it runs until its anode moves.

An area-scaled resistance goes the other way from a capacitance: a specific resistance of 900 ohm um2 is
written `rs = 900` in a card whose area is in um2 (10.7 ohm for 84 um2), and the knee current per unit area
`ik = 2.08e-009` likewise, where the kit multiplied one by 1e-12 and divided the other by it, as if they were
capacitances. The copy writes rs, ik and ikr without that factor in every diode card of the file (every
card carries the same inverted conversion), and touches nothing else: capacitance, saturation current and breakdown are the kit's.
tests/test_models.py checks that only rs, ik and ikr change and that the pw2dn junction simulates. With it
the benches instantiate the kit's own subcircuit names (`..._diode_pw2dn`, `..._diode_ps2dn`) for the
isolation's junctions (section 10.4); no ideal element stands in for them.

Labs 5 and 6 (noise and jitter) have their own hand analysis: [hand-analysis-noise.md](hand-analysis-noise.md).

## 12. Lab 8: the fully differential bottom-plate sampler (block bottomplate33)

Numbered after the sections the first block's hand analysis adds (10: short-form conditions, 11: the
diode-card units). T = 300 K, kT = 4.142e-21 J. Numbers marked *measured* come from `lodge grade lab8
tests/cases/lab8/reference.yaml` (full form, 45 conditions) and `lodge layout lab8` on the same file; the
datasheet `blocks/bottomplate33/datasheet.md` has every figure at every condition, pre- and post-layout.
The design follows the issue-10 probe (`/work/probes/bottomplate/REPORT.md`), with block 1's switched-bulk
switch in place of the lab-4 switch and S2 narrowed from 4 to 3 um after layout (12.4).

### 12.1 Full scale, LSB, what the block does

Differential full scale 2 Vpp (v_d = v_inp - v_inm from -1 to +1 V), each side 1.0 to 2.0 V about 1.5 V:
the LSB and every LSB-based limit of the frozen spec carry over, Delta = 2 V / 1024 = **1.953 mV**. A 4 Vpp
differential swing (each side 0.5 to 2.5 V) would buy 6 dB against noise but puts the boosted gate at
2.5 V + VDD Cb/(Cb + Cp) = 5.7 V at 3.6 V, over the oxide rating; at 1 Vpp per side the switch's
gate-to-source stays at k VDD (k = Cb/(Cb + Cp), 0.91) and, with block 1's switched bulk, its gate-to-bulk
too. Per side (the bench makes the phases; phi1 = clk, phi1e = clke, phi2 = clkh):

    in --[S1 bootstrapped, clk]-- top --||CH||-- out --[S2 nfet, clke]-- vcmb
                                  |--[S3 nfet, clkh]-- vcmt
                                  |--||CT||-- vss

CH's capm plate is on out, its metal-3 plate on top; CT's metal-3 plate is on top too.

### 12.2 Charge redistribution and the held output

Let C = CH, C_o the capacitance of out to everything held constant in hold (S2's drain junction and
overlap, routing), C_t the capacitance of top. In track top follows v_in and out sits at v_cmb. When clke
falls, out floats and its charge Q_out = C (v_cmb - v_in(t_s)) + C_o v_cmb + q_2 is frozen (q_2: what S2
injects). Nothing connected to out conducts afterwards, so Q_out is kept through the rest of the period:
when S1 opens t_adv later, its charge q_1(v_in) lands on top and moves top and out together, but not Q_out.
**The input switch's input-dependent charge and its input-dependent turn-off instant no longer reach the
held charge.** In hold S3 ties top to v_cmt:

    v_out = (Q_out + C v_cmt) / (C + C_o) = g (v_cmt + v_cmb - v_in(t_s)) + (1 - g) v_cmb + q_2/(C + C_o),
    g = C / (C + C_o)

an inverted sample with gain g < 1 and a pedestal q_2/(C + C_o) that does not depend on the input. The
sampling instant is clke's edge; S2's source sits at v_cmb whatever the input, so the instant it turns off
(gate = v_cmb + Vth(v_cmb)) does not depend on the input either. Differentially v_outp - v_outm =
-g (v_inp - v_inm): the pedestal, the same on both sides, cancels.

Order of the edges. S2 must be off before S1 starts to open. S2 turns off within its edge; S1's boosted
gate discharges through MPR and MOF and S1 turns off a few hundred ps after clk's edge: even an advance of
0 works (an advance of the circuit's own). The planted answer opens S2 1 ns *after* S1: q_1 then reaches
out while S2 still ties it to v_cmb, and CH holds C (v_in - v_cmb) - q_1. With the bootstrapped S1, q_1 is
nearly an offset plus a slope in v_in (lab 4: -42 mV and 0.5 %): the differential output cancels the
offset and the even part and turns the slope into a gain error (+0.3 to 0.5 %); what is left for SFDR is
the third-order part, far below 66 dB of distortion. (The same cancellation is what makes the block's
SFDR: each side alone reads 79 dB at tt and 51 dB at fs 3.0 V -40 C, the difference 91 and 72 dB.) So neither SFDR nor the differential pedestal sees the
mistake; the row that does is the one asking what CH holds against the input when its charge is frozen:
the track error at clke's edge, **settling_error_mv**, at |q_1|/C, about 25 mV (12.10). Overlapping phases
(clkh rising before clk and clke fall) tie top to v_cmt while S1 and S2 conduct: the sample is dragged
towards v_cmt before it is frozen (settling, SFDR and gain error all fail).

Alternatives considered: tying the two top plates together in hold (no v_cmt: the output common mode is
then set by stray charge, and the tie switch's noise sits on a loop of small capacitances); reading the top
plate with the bottom re-tied (top-plate sampling again); a flip-around amplifier (removes g and the hold
noise; an amplifier is outside this block).

### 12.3 What is left: S2's injection (common mode) and mismatch

S2 (W 3, L 0.5 um) at Vgs = VDD - v_cmb = 1.8 V with Vsb = 1.5 V (Vth about 1.17 V, overdrive 0.63 V)
holds Cox W L (Vgs - Vth) = 2.98 fF/um2 x 1.5 um2 x 0.63 V = 2.8 fC, about half of it onto out; after the
channel is gone the gate keeps falling from v_cmb + Vth = 2.67 V to 0 through the gate-drain overlap. The
probe measured 2.9-3.1 mV of pedestal per um of S2 width on 0.5 pF (W 4: -12.5 mV); W 3 gives about -9.5 mV
per side (*measured* -9.36 mV at tt at 1.5 V, -7.3 to -11.6 mV over the 45 conditions; it slopes by
3.5 mV/V with the level, the (1 - g)(v_in - v_cmt) term of 12.2), the same on both sides: common mode.

Differential residue. Vth mismatch of the two S2: sigma = 8.2 mV um / sqrt(W L) = 6.7 mV each, 9.5 mV for
the pair. A higher Vth leaves less channel charge but turns S2 off earlier and so swings more of the gate
through the overlap: d q_2/d Vth = Cox W L / 2 - C_ov W = 2.2 - 1.2 fF = about 1 fF, so sigma(differential
pedestal) = 1 fF x 9.5 mV / 0.5 pF = 0.02 mV. The MIM mismatch (0.47 % / sqrt(250 um2) = 0.03 % per
capacitor, 0.042 % for the pair) acts on the 9.5 mV pedestal: 0.004 mV. Hand |mean| + 3 sigma: about
0.06 mV; *measured* 0.085 mV at tt (30 seeds, sigma 0.028 mV; S1, S3 and the junctions add a little
through C_o), at most 0.088 mV over the 45 conditions (fs 3.0 V -40 C): 0.045 LSB.
A 20 % smaller CH on one side (the planted answer) raises that side's q_2/(C + C_o) by 25 %, 2.3 mV of the
-9.4 mV by hand: *measured* 2.75 mV at tt (Monte Carlo 2.84 mV, pedestal CMRR 12.7 dB): it fails
all three pedestal rows. The late bottom plate measured 24.8 mV of track error at tt (SFDR 89.5 dB,
differential pedestal 0.005 mV: both pass), the overlapping phases 67.3 mV (SFDR 48.9 dB, gain error
11.1 %).

### 12.4 Gain error from the bottom-plate parasitics

Gain error = 1 - g = C_o/(C + C_o). The kit's MIM model has no substrate terminal; the metal-3 plate's
substrate capacitance follows the kit's extraction rules (`sky130A.tech`: metal 3 to substrate 12.37 aF/um2
and 40.99 aF/um): a 15.94 um plate (0.14 um past capm) gives 3.14 + 2.61 = **5.76 fF**, 1.15 % of 0.5 pF.
Putting the metal-3 plate on top (driven in both phases) keeps it off out: pre-layout only S2's drain
junction and overlap remain, C_o = 1.7 fF for W 3 (*measured* g - 1 = -0.35 % at tt, at most 0.39 %
over the 45 conditions); the other
orientation would add the 5.76 fF (-1.5 %). After layout Magic's extraction gives out 2.56 fF to the
substrate (CH's metal-4 contact plate over capm, the metal-4 strap and via stack to S2's drain) and 0.4 fF to
vcmb: *measured* 0.85 % at tt. With S2 of 4 um (the probe's width) the layout read 0.94 %, too close to the
limit at the slow corners: S2 went to 3 um, which costs nothing else (its track time constant stays far
inside the 50 ns, and its common-mode pedestal shrinks). The row's limit: C_o at most 1 % of C_H (5 fF), a
full-scale loss of at most 10 LSB. The gain error is a linear scale factor, equal on both sides:
it neither distorts nor shifts the offset.

### 12.5 kT/C of the differential pair, and the hold-phase noise

Sampled noise. When clke falls the network (S1 and S2 in series with C; C_t and C_o to ground) is in
thermal equilibrium; the variance of the frozen charge on out is kT times out's diagonal element of the
node-capacitance matrix, kT (C + C_o), whatever the resistances (equipartition). Held on C + C_o it is
kT/(C + C_o) per side (90.8 uV), **2kT/C per differential sample** (128.4 uV): the two sides are
independent. The frozen budget (kT/C <= Delta^2/12) becomes 2kT/C <= Delta^2/12: **C >= 26.06 fF per side**.
The bench measures it with `.noise` in a state where both plates are tied through resistances (S2 and S3 on,
S1 off): equipartition makes the frozen charge's variance the same as with S1 and S2 on, and that state has
an operating point (with S1 on, the boost capacitor is floating in DC). The figure read is out - top per
side: its variance is kT (C_t + C_o) / (C (C_o + C_t) + C_o C_t), kT/C within C_o/C_t (under 1 %).

Hold-phase noise (not in the textbook budget). In hold out floats and top is held by S3; S3's thermal noise
reaches out one to one (g about 1) and is not frozen: a stage that reads out sees kT/C_T,hold, with
C_T,hold = C_t + C C_o/(C + C_o) the capacitance S3 drives. Without CT that is about 13 fF: 563 uV per side,
796 uV differential (probe, `.noise`), above the 564 uV quantisation noise. CT = 0.25 pF gives kT/266 fF =
125 uV per side (the kit's Rn/Ron excess adds about 5 %, lab 5 section 2); the differential total
sqrt(2kT/(C + C_o) + 2kT/C_T,hold) = 218 uV, 2kT/v^2 = 174 fF; *measured* 228 uV (135 uV sampled, 184 uV
hold), 159 fF at tt; 115 fF at 125 C (kT rises, the row keeps 300 K) at worst. The vcmt source
is common to both sides: its own noise is common mode.

Integration band. The design's poles lie below 1 GHz (S3 with C_T,hold: 1.3 kohm x 266 fF, 460 MHz; both
plates tied: lower). Each `.noise` spectrum (swept from 1 kHz to 10 THz) is integrated to 10 GHz, which
holds 98 % of the pre-layout integral (*measured* at tt: 183 of 187 uV to 1 THz for the hold part, 95.2 of
96.1 uV for the tied part), or to 20 times the spectrum's own half-power frequency (read against its value
at 1 MHz, above the flicker noise) where that is higher. The second term is what equipartition asks: the
integrated noise of an RC network is kT/C whatever R is, so the integral must not stop at the network's own
pole. With a small top-plate capacitor the hold network is fast: at CT = 10 fF per side (C_T,hold about
23 fF) its pole is near 5 GHz, and cut at 10 GHz the integral read 511.8 uV of hold noise (2kT/v^2 =
29.55 fF, a pass); carried to 20 times the pole (about 100 GHz) it reads 602.6 uV and the row gives
21.7 fF, below the 26.06 fF limit (*measured*, tt; to 1 THz 19.6 fF). Twenty times a single pole keeps
2/pi atan 20 = 97 % of its power. Above 10 GHz the extracted netlist's resistors (a few to tens of ohms)
into sub-femtofarad node capacitances add noise that keeps growing to 1 THz (598 uV at 1 THz after layout,
tt): the extraction places each net's capacitance at its label point, so a label node behind a wire's
resistance reads kT over its own small share of the capacitance, a property of the lumped extraction that
no stage reading the output sees (the clock edges are 0.1 ns, 3.5 GHz). The reference's hold pole lies
between about 0.4 GHz (tt) and 0.87 GHz (ff 3.6 V -40 C), so its hold band is 10 to 17 GHz (the row's
detail names each part's band). After layout (to 10 GHz) the figure is 133 fF at tt
(the extracted resistors' own noise between 1 and 10 GHz adds 10 % to the hold part).

### 12.6 Common-mode rejection of the pedestal

Pedestal per side ped_s = v_out,s - (v_cmt + v_cmb - v_in,s) at a DC level; ped_cm = (ped_p + ped_m)/2,
ped_dm = ped_p - ped_m, both inputs at the same level (1.0, 1.5, 2.0 V). **Pedestal CMRR =
20 log10(|ped_cm| / |ped_dm|)**, worst level, taken on the nominal deck and in the Monte Carlo (|mean
ped_cm| over |mean| + 3 sigma of ped_dm). On the symmetric nominal schematic it is infinite to the
simulator's precision (above 140 dB); the Monte Carlo gives 9.4 mV / 0.085 mV = 41 dB by hand, *measured*
39.0 dB at tt, 35.8 dB at worst (fs 3.0 V -40 C, where the common-mode pedestal is smallest, 7.3 mV). Budget: a common-mode pedestal up to 20 LSB (39 mV, three times the reference's) is a shift
the next stage's input range absorbs, provided at most 1 LSB of it reaches the differential output:
CMRR >= 20 log10(20) = **26.0 dB**. The input common-mode rejection (both inputs 1.0 to 2.0 V) is shown in
the report, not graded (above 150 dB nominal).

### 12.7 Feedthrough in hold

Two paths. (i) in to top through S1's off capacitance C_x: top is held by S3 and CT, so
v_top = v_in omega R_3 C_x below the 460 MHz pole: 2 fF gives 2 pi x 4.9 MHz x 1.3 kohm x 2 fF = 8e-5 of
the input, 80 uV p-p per side, 0.16 mV differential at most (less: both sides' paths are alike and the
inputs are in antiphase, so only the mismatch of the two C_x reaches the differential output). (ii) any
moving net straight to out: out floats, so v_out = v_in C_y / (C + C_o), 2 mV p-p per fF = 1 LSB. The layout
keeps every moving net away from out: out is CH's capm (shielded from below by its own metal-3 plate, top)
and a metal-4 strap inside CH's guard ring. Pre-layout the schematic has neither path (S1's gate is at 0 V):
*measured* 1.2 uV at every condition (the simulator's floor). After layout *measured* 0.05 mV at tt and
0.11 mV at fs 3.0 V -40 C (extracted couplings to out of 6 aF from clk, 5 aF from clkb, 0.19 fF from clke,
all constant in hold, and 0.05 fF between the two outputs).

### 12.8 Oxide stress and well forward bias

With block 1's switched bulk the switch's gate-to-bulk in track is its Vgs (k VDD = 3.0 V at 3.3 V) and its
gate-to-drain at most k VDD plus the largest input step (top sits at v_cmt = 1.5 V in hold, the input at
1.0 to 2.0 V): 3.5 V. The booster's devices see VDD plus their edge overshoot, as in block 1 (MXN's Vgs
when x dips below ground, about 4.0 V at 3.6 V). S2 and S3 see at most VDD across their oxide. Rating
**5.0 V** (g5v0 = a 5.0 V gate; the 5.5 V of SkyWater's device details is the range the models were fitted
over, not a lifetime rating; the gate is stressed every period and the PVT set already holds the +9 %
supply): block 1's reasoning (issue 9). *measured* 3.66 V at tt, 4.01 V at worst (MXN's Vgs, fs 3.6 V
125 C): 0.99 V of margin. The isolated p-well's forward bias (pb against the n-diffusions in it, MIN's drain
bb at the sampling edge) is block 1's row, graded here the same way (<= 0.3 V): *measured* 0.198 V at tt,
0.233 V at worst (ff 3.6 V 125 C) before layout. After layout, read at the extracted devices' own terminals,
each side's MBI shows block 1's junction (section 10.2: its body a kilohm of well from its source on the well's
metal): **0.407 V at tt, 0.372 to 0.444 V at all 45 points, worst sf 3.6 V -40 C** (not met; spec/unmet.yaml), where the label points read 0.248 V.

### 12.9 chgtol

The project's `chgtol = 1e-16 C` stopped the probe's decks with "timestep too small" (2.5e-22 s) at the
phi2 edge or the first clock edge when devices carry large intrinsic charge on an ideal-source node: an
input switch of W 100 um or devices of L 10 um (both valid student files), and in the TRRANDOM noise bench
while every switch is off. The truncation-error test bounds each step's charge error by reltol |q| +
chgtol; at 1e-16 the absolute floor is 100 times below ngspice's default, and an abrupt source step coupled
through a large device's intrinsic charge drives the step to nothing. ngspice's default (1e-14 C, the
charge of 10 fF at 1 mV) runs every case and agreed with a tight reference (reltol 1e-6, 0.05 ns steps,
chgtol 1e-16) to 0.18 dB of SFDR at 95.6 dB and 0.01 mV of pedestal (probe section 5). Lab 8's bench passes
chgtol = 1e-14 to the accuracy macro (`labs/common/devices.j2`, an argument whose default stays 1e-16 for
every other lab).

### 12.10 Limits and conditions

| row | limit | from |
|---|---|---|
| sfdr_diff_db | >= 66 dB | brief |
| pedestal_diff_mv | <= 1.953 mV | brief (1 LSB), on the whole differential pedestal |
| pedestal_mc_mean_3sigma_mv | <= 1.953 mV | brief (1 LSB); 30 seeds full, 6 short |
| pedestal_cmrr_db | >= 26.0 dB | 12.6 |
| settling_error_mv | <= 0.977 mV | brief (0.5 LSB in the 50 ns track), per side, at clke's edge |
| gain_error_pct | <= 1.0 % | 12.4 |
| hold_feedthrough_mv | <= 0.977 mV | 0.5 LSB, as lab 4 |
| noise_c_equiv_ff | >= 26.06 fF | 12.5 |
| gate_stress_v | <= 5.0 V | 12.8 |
| well_forward_bias_v | <= 0.3 V | as lab 4 (block 1) |

Conditions: the full form grades all 45 PVT points (tt, ss, ff, sf, fs x 3.0, 3.3, 3.6 V x -40, 27,
125 C); the short form grades tt, fs 3.0 V -40 C and ff 3.6 V -40 C: over the 45 points the rows with
the least margin are worst there. Pre-layout: SFDR 72.1 dB, Monte Carlo pedestal 0.088 mV and pedestal
CMRR 35.8 dB at fs 3.0 V -40 C, well forward bias 0.233 V at ff 3.6 V 125 C (0.224 V at -40 C). After
layout: SFDR 68.4 dB (margin 2.4 dB), Monte Carlo 0.104 mV and CMRR 30.3 dB at fs 3.0 V -40 C, well forward
bias 0.277 V at ff 3.6 V -40 C (margin 0.023 V); gain error is worst at fs 3.6 V 125 C (0.869 %) and within
0.003 % of that at fs 3.0 V -40 C. Three conditions: at most three ngspice processes at once. Monte Carlo: the kit's `_mm` section of each condition's corner, fixed seeds.

### 12.11 Layout

Side p is drawn and mirrored about the vertical axis as side m, so every parasitic of one side has its
twin on the other: what the layout adds to the pedestal, the gain and the feedthrough is common mode to
first order. Common centroid is not used for the hold capacitors: a gradient of the MIM's capacitance per
area of 0.1 % across the block changes one CH against the other by 0.1 % and the differential pedestal by
0.1 % of the 9.5 mV common-mode pedestal, 0.01 mV (0.005 LSB); the gain of each side does not depend on CH
to first order (C_o/C). The pair that sets the differential pedestal, S2_p and S2_m, sits next to the axis,
2.8 um apart (each at its ring's inner edge, the rings 1.4 um apart across the axis). Area: the specification's
2500 um2 holds for the whole block (a limit of 5000 um2, two samplers' worth, was an easing and is withdrawn);
*measured* 150.8 x 28.6 um = 4313 um2 (CB drawn 26.2 x 9.34 um under the booster rows, the same
0.5 pF; the LVS schematic carries the drawn W and L). DRC 0 on Magic's and KLayout's decks, LVS unique with
sizes, six guard rings. Post-layout figures over all 45 conditions: `blocks/bottomplate33/datasheet.md`;
what moved most: SFDR at fs 3.0 V -40 C (72.1 -> 68.4 dB: the extracted gate-net capacitance takes boost
from the weakest corner), gain error (0.39 -> 0.87 %, 12.4), well forward bias (0.23 -> 0.28 V) and hold
feedthrough (1 uV -> 0.14 mV). Before simulation the extraction's resistors under 1 ohm are shorted
(`blocks/bottomplate33/layout.py`, `simulated_extraction`): milliohm pieces between the bench's ideal input
sources and the switch terminals stopped ss 3.0 V 125 C with "timestep too small".

## 13. Lab 9: the 1.8 V thin-oxide sampler (block thinox18, issue 11)

The brief's next term asks for a 1.8 V thin-oxide variant. Block `blocks/thinox18`, spec
`labs/lab9_thinox/spec.yaml` (frozen 2026-12-16), graded by lab 4's benches (`lodge grade lab9`); its layout
by `lodge layout lab9_layout`. Kit numbers read with ngspice (design report of issue 11): nfet_01v8 W 5 /
L 0.15, tt: Vth 0.709 V at V_SB = 0, 0.887 V at 1.4 V; Ron 157 ohm at Vgs 1.8 V; tox 4.148 nm, Cox 8.32 fF/um2.

The two blocks' specifications side by side (limits as graded; the 3.3 V block's from `spec/reference.yaml`
and `labs/lab4_bootstrap/spec.yaml`):

| row | bootstrap33 (lab 4) | thinox18 (lab 9) | why the thin-oxide figure |
|---|---|---|---|
| resolution, span | 10 b, 0.5-2.5 V (2 V) | 10 b, 0.4-1.4 V (1 V) | 13.2 |
| LSB | 1.953 mV | 0.977 mV | 1 V / 1024 |
| supply | 3.0 / 3.3 / 3.6 V | 1.62 / 1.80 / 1.95 V | 13.1 |
| fs, fin | 10 MS/s, 4.92 MHz | 10 MS/s, 4.92 MHz | 13.3 (one clock, one bench) |
| kT/C bound (hold_cap) | >= 13.0 fF | >= 52.1 fF | 12 kT 2^20 / (1 V)^2 |
| settling | <= 0.977 mV | <= 0.488 mV | 0.5 LSB |
| sfdr | >= 66 dB | >= 66 dB | brief |
| ron_variation | <= 10 % | <= 10 % | the specification's, 13.5 |
| pedestal (max abs held - input) | <= 1.953 mV | <= 0.977 mV | 1 LSB of this block |
| pedestal end-point nonlinearity (extra row) | <= 1.953 mV | <= 0.977 mV | 1 LSB of this block |
| hold_feedthrough | <= 0.977 mV | <= 0.488 mV | 0.5 LSB |
| gate stress Vgs, Vgd, Vgb | <= 5.5 V | <= 1.95 V | kit device details, 13.1 |
| drain stress Vds | (not graded) | <= 1.95 V | kit device details, 13.1 |
| well forward bias (isolated p-wells) | <= 0.3 V | <= 0.3 V | nfet V_BS +0.3 V |
| pfet forward bias | (not graded) | <= 0.1 V | pfet V_BS -0.1 V |
| area | <= 2500 um2 | <= 2500 um2 | brief |

### 13.1 Rating and the supply range

SkyWater's device details for nfet_01v8 and pfet_01v8 give the models' valid range as V_DS 0 to 1.95 V,
V_GS 0 to 1.95 V, V_BS +0.3 to -1.95 V (nfet) and -0.1 to +1.95 V (pfet), and allow the nfet in a p-well
inside a deep n-well (skywater-pdk docs/rules/device-details/nfet_01v8, pfet_01v8; cap_mim_m3_1: 5 V). As for
the 3.3 V block (section 7) these are the only voltage figures the kit documents, so the block is graded
against them: |Vgs|, |Vgd|, |Vgb|, |Vds| <= 1.95 V for every FET at every instant, isolated-well junctions
forward <= 0.3 V, pfet junctions forward <= 0.1 V.

Supply. The brief says 1.62 / 1.8 / 1.98 V (+-10 %). At 1.98 V the ideal clocks alone put 1.98 V across
every rail-clocked gate before any boosting: no circuit clocked from the rails meets a 1.95 V figure there.
The kit characterises its own 1.8 V standard cells up to 1.95 V and no higher
(`libs.ref/sky130_fd_sc_hd/lib/`: ff_n40C_1v95, ff_100C_1v95), so the block is graded at **1.62 / 1.80 /
1.95 V**. At 1.95 V the rating equals the supply: the clock edges' capacitive overshoot (20-40 mV) and the
bootstrapped nodes' transients exceed it at every condition, so the oxide rows fail there by design of the
figure, not of the circuit; they are graded, not relaxed, and listed in `spec/unmet.yaml` with their measured
values. Every point at 1.62 and 1.80 V must and does pass (datasheet).

The kit's own cells do not meet the figure read at every instant either. Its inverter chain (inv_1 driving
inv_4 driving inv_4 into 5 fF), driven by this bench's ideal 0.1 ns edges, overshoots its last output to
2.04 V at 1.80 V (ss, -40 C; 21 ps above 1.95 V): 2.04 V across that nfet's drain and source, and the pfet's
drain junction 0.24 V forward. At 1.95 V the worst of the five corners and three temperatures is 2.18 V (ss,
-40 C) and the least 2.07 V (ff, 125 C). Measured with the deck below (`ngspice -b`; corner, temperature and
supply edited per run). The block is graded on the stricter reading all the same: a reading that ignores
short excursions would need a duration the kit does not give, and the block meets the stricter one at 1.62
and 1.80 V.

```
* the kit's inverter chain at this bench's clock edges (first line: ngspice's title)
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option temp=-40 reltol=1e-5 method=gear
Vdd vdd 0 1.8
Va a 0 PULSE(0 1.8 1n 0.1n 0.1n 4.9n 10n)
X1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
X2 y 0 0 vdd vdd z sky130_fd_sc_hd__inv_4
X3 z 0 0 vdd vdd w sky130_fd_sc_hd__inv_4
C1 w 0 5f
.tran 1p 25n
.control
run
print maximum(v(w)) maximum(abs(v(y)-v(z))) maximum(abs(v(z)-v(w)))
.endc
.end
```

### 13.2 Resolution, span, kT/C

10 bits over 1 V (0.4-1.4 V, centred at VDD/2 = 0.9 V): LSB 0.977 mV, quantisation noise 282 uV rms. Why
1 V: the boosted gate reaches Vin + Vcb with Vcb about 0.89 VDD; the protection device's Vds at the sampling
edge is Vin + Vcb - VDD + Vth(MPR), which the 1.95 V figure caps near Vin = 1.4 V at 1.62-1.8 V; the bottom
0.4 V keeps the input clear of the held well (pb = 0 in hold). kT/C <= Delta^2/12: C >= 12 kT 2^20 / (1 V)^2
= **52.1 fF** at 300 K. The reference draws 0.5 pF (91 uV rms, 9.9 dB under quantisation): ten times the
bound, because the distortion of the switched well scales with C_j(out-pb)/C_H (13.6). Row hold_cap_ktc_ff
grades the hold node's capacitance measured from the sampler's own sampled noise against the bound, before and
after layout (13.11), as lab 5 measures kT/C for the 3.3 V switch.

### 13.3 fs, settling

Lab 4's clock (10 MS/s, 50 ns track), so one bench serves both blocks. tau = Ron C_H = 300 ohm x 0.5 pF =
0.15 ns; 0.5 LSB of a 1 V step needs ln(1 V / 0.488 mV) = 7.6 tau = 1.1 ns: settling is not the limit (the
gate rises in about 1 ns); 40 MS/s would fit but timing.py fixes the period for every lab.

### 13.4 The booster, redesigned for thin oxide (not scaled)

Copied from the 3.3 V block with L = 0.15 um, the booster puts 2.3-3.1 V across thin oxides (MIN's gate to
its grounded bulk: Vin + Vcb; MXN Vgs 2.30 V; the switch's Vgb with a grounded bulk 3.1 V). The changes, each
measured (design report of issue 11 and this branch):
* the switch MSW and its bulk switch MBI sit in an isolated p-well pb, tied to `in` in track by MBI (gate =
  gate, L 0.75: pb follows out rather than the gate) and to 0 in hold by MBH: Vgb = Vcb, and Vth no longer
  moves with Vin;
* MIN and MXI sit in a well bb of their own (bb is MIN's drain): with MXI, x follows bb = Vin, so MTG's
  |Vgs| = Vcb instead of VDD - Vth + Vin;
* MPR (gate VDD) sits in its own well n1, without body effect. At the start of track n1 is precharged in two
  steps: MNN (nfet, clk, 1 um) lifts n1, and through MPR the gate, to VDD - Vth, then MNP (pfet, clkb, L 1.0)
  tops n1 up to VDD, so that MPR's Vds in track is gate - VDD. The first step is also the booster's kick-
  start: until the gate is near VDD - Vth, MXP (gate = gate) holds x at bt and MTG stays off (a precharge of
  n1 through a device gated by the gate itself stopped the booster: x never fell, the gate never rose);
* MOF, the gate pull-down, sets the slope of the sampling edge: at 0.42 um the extracted gate load slowed it
  and cost 7 dB of SFDR after layout (75.3 -> 67.6 dB, tt). It was 0.84 um until the edge order below; with
  the larger MCP and the 0.4 pF boost capacitor, SFDR after layout was 66.7 dB at 0.84 um and 68.2 dB at 1.0
  (fs 1.62 V 125 C), hence 1.0 um;
* why an nfet first: the gate's own rise is paced by nfets (MXN pulls x down, then MTG lifts the gate), so an
  nfet precharge keeps pace with it at every corner. The first design precharged n1 with MNP alone (L 0.3):
  at the cold sf, ss and tt points n1 ran ahead of the extracted gate and forward-biased MPR's drain junction
  (the gate's n+) in the n1 well by 0.31-0.41 V after layout at 8 of the 45 conditions (0.38-0.40 V at
  L 0.15); a weaker MNP alone left n1 low while the gate rose and MPR drained
  boost charge (Ron variation 8.9 % at L 0.35, fs 1.62 V 125 C); a faster gate (MTG 0.7-1.0 um, MXN 1.0)
  lifted MSW's Vgb before layout to 2.05-2.14 V (fs 1.80 V 125 C). With MNN the gate starts its boost from
  VDD - Vth, from vdd rather than from the boost capacitor, so the capacitor gives less of its charge away:
  Vcb rises, the pfet forward bias falls (13.8) and so does the Ron variation; MPR's Vds at the sampling edge
  rises with the higher gate (1.952-1.979 V at the cold 1.62 and 1.80 V points with MPR 4 um), hence MPR was
  6 um (1.899 V worst before layout);
* the order of the booster's own edges (issue 11, the pfet forward bias; 13.8 has the measurements). MCP's
  source, vdd, sits in bt's n-well, so bt must never fall 0.1 V below vdd, and at the start of hold it falls
  to bb + Vcb. Three changes keep Vcb, and so bt, up:
  - MXN is gated by n1 instead of clk, so x falls only once n1 (and with it the gate) is up and MXP, gated
    by the gate, has let go. With MXN on clk the two conducted together at the start of track and ran about
    half the lost boost from bt straight into bb.
  - MBG is driven by h, the inverter MHP/MHN of n1, instead of clkb. At the start of track it keeps bb at 0
    until n1 is up, so bb does not rise while MCP is still on (MCP would pass bt's rise on to vdd). At the
    start of hold it pulls bb down only once n1, and so the gate, has fallen and MCP is on. MXN on n1 alone,
    without this, stopped the booster at 125 C (13.8).
  - MXK (nfet, vdd to x, gate clkb) lifts x towards VDD - Vth as soon as the hold starts, so MTG stops
    draining bt into the falling gate.
  Sizes that follow from them: MCP 12 um (it refills bt while bb falls; 9 um left 0.106 V after layout), MXP
  1 um (it charges x from bt), MIN 0.5 um (its gate load divides the boost: Ron variation 6.4 % at 2 um,
  3.1 % at 0.5, before layout, ff 1.95 V 125 C), MBI 0.6 um (pb kept up with the higher gate: MBI's Vgd 1.996 V
  at 0.42 after layout, sf 1.80 V -40 C), MHP/MHN 1/0.5 um (h holds its rails: at 0.42/0.42 with h's track
  beside n1's, n1's edges kicked h 0.12 V above vdd after layout), and MPR 10 um (its Vds at the sampling edge
  rises with the boost: 1.965 V at 8 um, 1.940 at 9, 1.921 at 10 before layout, ss 1.80 V -40 C). The boost
  capacitor went from 0.3 to 0.4 pF, for the same reasons (13.8). Worst figures: datasheet.
Boost capacitor 0.4 pF, hold 0.5 pF, switch W/L 3/0.15 (the reference's parameter file).

### 13.5 Ron variation

With the well switched to `in`, Vgs = Vcb = Cb (VDD - V_loss)/(Cb + Cp) - Vin Cpf/(Cb + Cp), where Cpf is the
gate's and top plate's capacitance to nodes that do not follow Vin (vdd, vss, n1, the clocks). Ron ~ 1/(Vgs -
Vth), so the variation is about (Cpf/Cb) x 1 V/(Vgs - Vth) = 10 fF / 400 fF / 0.9 V = **3 %** before layout;
the extraction adds 5-10 fF of such capacitance (the layout runs the gate tracks beside x, bb and pb, which
follow Vin, to keep it down). Limit: the brief's 10 %. With the bulk on 0 V Vth rises 0.11 V over the span:
0.11/0.9 = 12 % and more (the planted bulk-grounded case).

*Measured* with the row's own probe, 50 uA drawn from the hold node late in track (lab 4's 100 uA, scaled
with the span; the 1.8 V row had been graded with 100 uA by mistake): before layout 8.42 % worst (ff 1.62 V
125 C, short form), after layout 11.05 % at ff 1.62 V 125 C and 10.31 % at fs 1.62 V 125 C (short form;
11.06 % full form at ff), where the same extraction read with 100 uA gave 9.55 %: the figure depends on the
probe, so the probe is the row's. After layout the wells' junctions are modelled as for block bootstrap33: the kit's
diodes at the drawn areas added to the extraction, beside Magic's well capacitance (that capacitance counted
twice, the pessimistic side); with Magic's capacitance alone the row read 10.05 % at ff. The row is not met after layout
at the hot 1.62 V corners (spec/unmet.yaml), and neither is SFDR at fs 1.62 V 125 C (65.5 dB): the extra
capacitance on the gate and well nodes divides the boost, and at 1.62 V there is the least boost to divide.

### 13.6 SFDR, pedestal, feedthrough

SFDR: the charge the pb well pushes through the out-pb junction into C_H at the start of hold (non-linear in
Vin) and the sampling edge's slope (MOF/MPR discharge the gate; a slower edge makes the turn-off instant
depend on Vin): limit 66 dB as lab 4. Pedestal: Cox W L (Vcb - Vth)/2 = 8.32 x 0.45 x 0.9 / 2 = 1.7 fC, -3.4 mV
on 0.5 pF, an offset and a gain error; the row grades its departure from the end-point line, limit 1 LSB.
Feedthrough in hold: the off switch's drain-source capacitance, tenths of a fF: 0.5 LSB (0.488 mV) allows
0.24 fF from in to out on 0.5 pF. The layout's first draw had 0.51 fF (the switch's in and out columns in
metal 1 side by side: 0.96 mV); the out column is li only and 0.4 um further from its gate, the in column
li with metal 1 only at its top: 0.15 fF, 0.28 mV.

### 13.7 Area

Hold 0.5 pF (15.66 um square) and boost 0.4 pF (14.0 um) MIMs, one deep n-well with three p-wells (the pb
well drawn at 30 um2 or more: at 10 um2 the pb-to-out junction forward-biased 0.35 V in the design probe),
the bt and vdd n-wells, the substrate row and two metal-2 channels: drawn 1546 um2 against the brief's 2500 um2
(1318 before MNN and the 6 um MPR, 1362 before the edge order of 13.4 with its 0.4 pF boost capacitor, MCP 12
and MPR 10 um).

### 13.8 What is not met (spec/unmet.yaml), and how the pfet forward bias was met

* Oxide rows at VDD = 1.95 V (13.1): 1.989-2.027 V before layout, 2.014-2.052 V after (datasheet). The worst
  devices are MBI and MSW (the gate, boosted by Vcb of about VDD, over pb, which follows a little behind at the
  start of track: 2.027 V, sf 1.95 V -40 C) and the rail-clocked MHN and MOF (n1 53 mV above VDD after a clock
  edge: 2.003 V). Every point at 1.62 and 1.80 V passes (1.923 V worst before layout, 1.891 V after, read at the
  extracted devices' terminals). Before
  the edge order of 13.4 these rows read 1.999-2.022 / 2.009-2.024 V, with MBG and MOF the worst devices.
* The pfet junction forward bias is met: 0.040-0.068 V before layout and 0.048-0.083 V after (read at the
  extracted devices' own terminals, with the wells' diodes in the benches after layout too), worst ff 1.62 V
  125 C before, sf 1.95 V -40 C after (datasheet), against the kit's 0.1 V. Read at the extracted terminals the
  isolated p-wells' row reads 0.072-0.141 V after layout (worst at tt: MPR's body in n1 against its source on
  n1's metal, the kind of junction the 3.3 V blocks fail by, section 10.2), within the 0.3 V limit. The edge
  order and sizes of 13.4 met the pfet row. After layout it keeps 17 mV of margin, while SFDR and Ron variation
  fail at the hot 1.62 V points (65.45 dB and 11.06 %, spec/unmet.yaml). A larger boost capacitor or MCP buys
  margin there and spends it on the oxide rows and on Ron variation (the last table below).
  It was 0.17-0.25 V before layout and 0.26-0.38 V after, for a few tenths of a ns at the start of hold. How
  the cause was found, in the order it was understood. Mechanism as first written: in track the boost capacitor
  shares its charge with the gate node, so Vcb falls short of VDD by g = Cp (VDD - Vg0 + Vin)/(Cb + Cp), Cp
  the gate node's load and Vg0 the level the gate was precharged to from vdd (about half of the loss; the
  other half goes straight to the bottom plate at the start of track, measured below); at the start of hold MBG pulls
  bb to 0 within 0.1 ns while MCP, gated by the falling gate, is still off, so bt = Vcb sits g below vdd and
  MCP's source (vdd) is forward over its n-well bt until MCP turns on. The current is picoamps for a fraction
  of a nanosecond (Is of a 1 um2 junction ~1e-17 A, x e^(0.3/0.026)). The precharge of the gate to VDD - Vth
  through MNN and MPR (13.4) raised Vg0 and took the figure from 0.24-0.37 / 0.34-0.51 V to the values
  above. What else was tried, on the schematic before MNN (0.35 V worst at the same points), at 6-8 of the
  short-form points before layout (worst of those points):

  | change | pfet forward bias | what it cost |
  |---|---|---|
  | MBG L 0.5 / 1 um (bb falls more slowly); L 2 with MCP 6 um | 0.32 / 0.30 V; 0.27 V | bb and bt are still dragged down by the falling gate through MIN's and MCP's capacitance |
  | boost capacitor 0.6 / 1.0 / 2.0 pF | 0.24 / 0.19 / 0.15 V | Vgd and Vds up to 1.97 / 2.02 / 2.08 V at 1.62-1.80 V (the gate higher) |
  | 53 fF from bb to vss, MBG L 2 um | 0.10 V | bt stays high while the gate falls: 2.0-2.4 V across the booster's oxides |
  | nfet charger on a cross-coupled clock doubler (Abo-Gray), its p-well on vdd | 0.10 V (MTG's drain) | 2.5-3.0 V across the doubler's nfets at the first clock edge from the DC point; bt droops to VDD - 0.3 V in the frozen-hold bench (the charger's p-well 0.31 V forward) |
  | the same charger, one pumped node restored by a pfet diode | 1.2-1.5 V | the restoring pfet's vdd junction in its own pumped well |
  | x kicked up by a capacitor from clkb | 0.18-0.42 V | Vgd 2.3-3.0 V (x above VDD in hold) |
  | MCP out of bt's n-well: vdd to x in the vdd n-well (bt charged through MCP and MXP), gated by the gate / by n1 (on the design with MNN, 8 points) | 0.11-0.16 / 0.05-0.07 V where the booster worked | at 125 C MCP, still on at the start of track, held x up against MXN and the boost failed: Ron variation 450-710 % |
  | the same, gated by clk, 1 / 3 um | 0.06-0.21 / 0.08-0.17 V | at ff 1.95 V 125 C the booster latched off from Vin 1.15 V: bt rose with bb ahead of the gate, MXP lifted x to bt and MTG stayed off (Ron variation 490-690 %) |

  A cure needs a charge path for bt that is on before bb falls and has no p+ diffusion on vdd in bt's
  n-well: an nfet charger whose gate is boosted in hold and whose p-well is switched between vdd and bt
  without ever forward-biasing, a pfet in its own n-well held at max(vdd, bt) through both clock edges, or
  the charger on x (last two rows) with bt held from running ahead of the gate at the start of track. Each
  is more devices or timing, with its own start-up and frozen-hold states to prove. (The measurements below
  showed that most of the loss came from the booster's own edge order instead, which needed none of these.)

  Where the missing boost goes (measured on the current design, static bench, Vin 0.4 V; node voltages and
  the charge each device moves, from ngspice with 0 V ammeters in the device pins):
  * At the start of track, about half of it. In the first half nanosecond (tt) the top plate gives out
    36 fC, 0.12 V of Vcb. 16 fC of it runs through MXP into x and on through MXN into bb, that is, straight
    from one plate of the capacitor to the other. MXP is gated by the gate, which is still low, so it holds
    x up while MXN pulls x down: the kick-start of 13.4 is a fight between the two. Another 16 fC charges
    the gate through MTG, and MCP passes 1.4 fC to vdd. Vcb ends the track at 1.64 V at tt. At ff 1.95 V
    125 C it ends at 1.69 V, and 35 mV of that loss is leakage through MPR.
  * At the start of hold, MBG pulls bb to 0 and the falling gate drags bt down with it before MCP is fully
    on. bt falls from 2.09 to 1.73 V in 0.15 ns (ff 1.95 V 125 C). Two devices drain it: MTG is still on,
    because MXI holds x at bb until the gate falls below Vin + Vth, and it drains 3 fC from bt into the gate;
    MXP then charges x from bt (7 fC).

  What was tried next, on the design before the edge order of 13.4. Each change was made on a copy of the block and graded with
  `lodge grade lab9 tests/cases/lab9/reference.yaml --short` (with `--corners` where fewer points are named).
  Values are before layout unless marked, worst of the points named:

  | change | pfet forward bias | what it cost |
  |---|---|---|
  | MBG driven by an inverter of n1 (bb falls only after n1, and so the gate, has fallen) | 0.183 / 0.145 V (ff 1.95 V 125 C / tt), was 0.247 / 0.204 | the floating pair is still dragged down by the falling gate |
  | the same with MCP 6 um; boost capacitor 0.45 / 0.6 pF | 0.146 V; 0.110 / 0.094 V (same two points) | Vds 1.939 V at tt with 0.6 pF |
  | the same with MCP 6 um and MXK (nfet, vdd to x, gate clkb, 1 um), which lifts x to VDD - Vth at the start of hold so MTG stops draining bt | 0.071-0.110 V (14 short-form points) | three more devices (inverter, MXK) |
  | the same with MIN 1, MCP 9, MXP 1 um (with MCP 6 and MPR 8 instead: 0.108 V, Vds back to 1.879 V) | 0.095 V (14 points); after layout (`lodge layout lab9 ... --short`) 0.099-0.155 V, was 0.26-0.38 | after layout SFDR 65.5 dB (fs 1.62 V 125 C) and Vds 1.959-2.003 V at three cold points at 1.62 and 1.80 V: rows that pass today would fail |
  | the same with MXN gated by n1 (x falls only once n1 is up) | 0.075 V (14 points) | Ron variation 10.3 % (fs 1.62 V 125 C), Vds 1.975 V (ss 1.62 V -40 C); on today's design without MXK the booster stops at 125 C (Ron variation 941 %, ff 1.62 V 125 C) |
  | the same with MIN 0.5 and MPR 8 um (where the layout steps below began) | 0.065 V (14 points), every other row passing; after layout 0.101-0.155 V | after layout SFDR 64.7 dB and Ron variation 12.5 % (fs and ff 1.62 V 125 C), Vds 1.96-2.00 V at three cold points at 1.62 and 1.80 V; area 1495 um2 |
  | charger split in two: a weak pfet from vdd to a node c in the vdd n-well (1/0.5 um, gate on vss) and MCP from c in bt's n-well: no vdd p+ in bt's well | MCP's c-to-bt 0.047-0.064 V, but c rises above vdd by 0.12-0.31 V at the start of track (tt, ff 1.95 V 125 C, ss 1.62 V -40 C) | at the start of track MCP is still on and passes charge into c (1.4 fC at tt, first bullet above), which is enough to lift so small a node by tenths of a volt; a strong clkb-gated pfet (4 or 8 um) from vdd to c in parallel: 0.115-0.17 V (its gate edge couples into c) |
  | the split charger with bb held at 0 for 0.5-2 ns into track (ideal delayed clock on a 1-2 um MBG, hand deck) and MIN 0.5 um | c above vdd 0.05-0.08 V, c-to-bt 0.06-0.09 V (ff 1.95 V 125 C, ss 1.62 V -40 C) | needs a delay element; the margin is gone before layout adds its share |
  | a 5-20 fF capacitor from the inverter of n1 to bt | 0.22-0.31 V | Vds 2.18-2.46 V |
  | a 5 / 10 / 15 fF capacitor from clkb to bt, against the falling gate's coupling into bt through MCP's and MXP's gates (tt, ff 1.95 V 125 C, ss 1.62 V -40 C, sf 1.80 V -40 C) | 0.21 / 0.18 / 0.26 V | Ron variation up to 9.9 %; Vgs 2.01 V with 15 fF |
  | MIN 1 / 0.5 um | 0.26 / 0.28 V (ff 1.95 V 125 C) | the forward bias rises, but Ron variation falls to 3.7 / 3.1 % (from 6.4): MIN's gate load divides the boost |

  So the changes that help stop at about 0.1 V before layout, and layout adds 0.05-0.1 V. The charge the gate
  takes in track cannot be avoided, but most of the rest of the loss comes from the order in which the
  booster's own devices switch, not from the charger. A cure has to do three things:
  * At the start of track, MXP and MXN must not conduct together: x should fall only once the gate is near
    VDD - Vth. MXN gated by n1 does this, at the cost measured in the table.
  * At the start of hold, x must rise before the gate falls. MXK does this.
  * The remaining drag must be fed from a node that may sag without a junction. The split charger does
    this, but c still needs an upward clamp that has no junction.

  The first two, with the inverter-driven MBG holding bb until n1 is up, turned out to be enough. The sizes
  were then set on the layout, at 14 points after extraction (`lodge layout lab9 ... --short`), since the
  extraction decided every trade-off:

  | step (each on the one before) | pfet forward bias after layout | the row that limited it |
  |---|---|---|
  | MXN on n1, MIN 0.5, MPR 8, MCP 9 um, inverter 0.42 / 0.42 um | 0.101-0.155 V | Vds 2.00 V (MHP: h kicked past both rails by n1, drawn beside it), SFDR 64.7 dB, Ron variation 12.5 % |
  | inverter 1 / 0.5 um, h's tracks away from n1's | 0.071-0.111 V | SFDR 64.7 dB and Ron variation 11.4 % (fs and ff 1.62 V 125 C), MBI's Vgd 1.996 V (sf 1.80 V -40 C) |
  | MBI 0.6, MCP 6, MOF 1.0 um, boost capacitor 0.35 pF | up to 0.128 V | the forward bias itself (9 of 14 points) |
  | MCP 9 / 12 um, boost capacitor 0.4 pF | 0.106 / 0.098 V | at 9 um the forward bias itself (3 of 14); at 12 um none at 14 points, but before layout MPR's Vds 1.953-1.965 V at four cold points (full 45) |
  | MPR 10 um (the reference) | 0.099 V (worst of 45) | none (datasheet) |
  | boost capacitor 0.45 pF instead (MPR 8) | 0.092 V | MBI's Vgd 1.946 V after layout, 4 mV from the limit (sf 1.80 V -40 C) |
  | MCP 15 um instead | 0.096 V | Ron variation 10.25 % (ff 1.62 V 125 C) |

### 13.9 Planted wrong answers (each caught at tt; the design report measured each at all 45 conditions)

| case | change | row that catches it |
|---|---|---|
| wrong_thick_booster | booster_topology 1: the 3.3 V booster's devices and widths, L 0.15 | gate_stress_vgb_v, gate_stress_vgd_v |
| wrong_small_boost | c_boost_pf 0.04 (the reference's 0.4 shrunk tenfold) | sfdr_db, ron_variation_pct |
| wrong_bulk_grounded | bulk_mode 1: MSW's bulk on vss | gate_stress_vgb_v |
| wrong_small_hold | c_hold_pf 0.03, below the 52.1 fF bound | hold_cap_ktc_ff (33.8 fF measured at tt, 13.11) |

Layout faults (lab9_layout, graded at tt: DRC and LVS catch them before any simulation): the switch drawn
2 um wide (LVS property error), the gate link cut (LVS), in and out bridged in metal 1 (LVS), a via1 cut 0.14 um
from another (both DRC decks: Magic via.2 - 2 x via.4a, KLayout via.2), the hold capacitor without its guard
ring (guard_ring_count 0 < 1).

### 13.10 Short form (CI)

tt and the points where a row was worst over the full 45, before or after layout (blocks/thinox18/
datasheet.md): fs 1.62 V 125 C (SFDR, pedestal), ff 1.62 V 125 C (Ron variation, settling; pfet forward bias
before layout), ff 1.95 V 125 C (feedthrough before layout), sf 1.62 V 125 C (feedthrough after layout), fs
1.95 V 125 C (pfet forward bias after layout), sf 1.95 V -40 C and ff 1.95 V -40 C (well forward bias before and
after layout); at the passing supplies the oxide rows' worst points, sf 1.80 V -40 C, fs 1.80 V -40 C and ss
1.80 V -40 C; at 1.95 V (unmet) theirs, sf and ss at -40 C: 12 conditions.

### 13.11 The hold capacitance from the sampled noise (row hold_cap_ktc_ff)

The specification grades the hold capacitor by its noise (Sampling-switch lab set: specification, the labs'
list, lab 5, "kT/C with a trnoise source sized from .noise", and its planted wrong answers, "hold capacitor
below the kT/C bound (noise row)"). The row first graded the MIM as the netlist draws it, which is no
measurement and misses the node's parasitics. It is now measured from the noise the sampler itself samples:
the same X1 as lab 4's benches, the schematic before layout and the extracted R+C netlist after it (lab9_layout
swaps it in as for every other row), so post_hold_cap_ktc_ff carries the extracted hold node.

**The bench** (a second stage of each condition, sized from the first stage's static bench). ngspice's
transient devices make no noise (the specification's opening paragraph), so a white Gaussian source in series
with the sampler's input stands for the switch's thermal noise: density 4 k T Ron at the condition's
temperature, rms NA = sqrt(2 k T Ron / NT) for values a step NT apart. Ron is the static bench's at 0.9 V, the
noise bench's DC level (lab 9's 50 uA probe, 30-50 ns into the period). The source is written by Python as a
PWL from numpy's default_rng with a fixed seed (9109, plus 1000 per further deck), zero except in a window
before each sampling edge: an 8 tau lead-in, then 12 reads of the hold node 3 tau apart, the last at the start
of the sampling edge (41 tau, 5.6 ns at tt), with tau = Ron C_plan, C_plan = max(C_H drawn, 52.1 fF), and NT =
tau/8. The windows start no earlier than 15 ns into the period (5 ns after the clock rises); a design whose Ron
C_plan exceeds 1.1 ns gets fewer reads a window, above 5.6 ns a shorter lead-in (5 tau at least), and above 9
ns it cannot be measured and fails the row with that reason (its track phase is then under 5.6 tau). After the
last window the same deck measures two more figures, in four periods without noise: the gain from input to the
value read (the input at 0.9 V -10 mV, then +10 mV, read at the same instant of the period; a symmetric
difference), and the switch's small-signal Ron at the level (+10 uA, then -10 uA drawn from the hold node from
15 ns into the period to 1 ns before the sampling edge; the symmetric difference of the node under them). Not
ngspice's TRRANDOM, which is seeded but runs through the whole period: at a step of 17 ps that is 5900 source
steps a period against 328 in the window. Linear between the values rather than held steps: the same
low-frequency density (NA^2 NT two-sided), one breakpoint a step instead of two; ngspice takes about 4.6 time
steps for each breakpoint (measured on the tt deck), which sets the deck's cost.

**Reads in track, not held values.** A source of fixed density cannot follow the channel as it turns off. A
real channel's noise rises with its resistance R(t) as the gate falls, and equipartition leaves kT/C on the
node when it freezes; the fixed source's share falls as Ron/R(t), and the node loses variance for as long as
R(t) C is still short against the edge. Measured with the source running through the edge (300 samples each,
NT = tau/20): at 0.5 pF the held values read 635 and 583 fF where the tracked ones read 539 and 475 fF (two
seeds: the held variance 82-85 % of the tracked one), and at 30 fF the held values read **84.0 fF**, the tracked
ones 32.6 fF: the held reading would pass a hold capacitor below the bound. The gate removes the overdrive in
about 0.07 ns at tt (static bench, 0.9 V: from 2.50 V as the clock's fall ends to Vin + Vth, about 1.6 V),
half of tau at 0.5 pF (lodge.noise.turn_off_variance_ratio gives 0.86 of kT/C for that) and seven tau at 30
fF. The row therefore reads the hold node at the instant the sampling edge starts (the clock still at its top,
the gate not yet moving): the last fully tracked value, whose variance is kT/C_node with the fixed source as
with a real channel. It is referred to the input by the gain from input to that value, 1.00000 (the deck's
own +-10 mV); the held gain, 0.9959 before layout and 0.9936 after (the static bench's pedestal slope), scales
the held signal and the tracked noise alike and cancels when referred to the input, so it is shown, not
applied. C_node = k T g^2 / var x (R_source / R_small-signal) x the step's correction below; the graded figure
is C_node x 300 K / T (the bound is at 300 K: a hot node samples more noise, as lab 8's row, section 12.5).

**Systematic errors**, each measured at tt before layout unless said:
* the source's step: an RC driven by the interpolated source reads (2/x)[b1^2 + (a b1 + b0)^2/(1 - a^2)] of
  kT/C at a source point (x = NT/tau, a = e^-x, b1 = 1 - (1 - a)/x, b0 = (1 - a)/x - a; about 1 - x/2): 0.9416
  at tt, where NT/tau = 0.122. The figure is corrected by it with tau = Ron C_node (fixed point). On the
  sampler, many seeds: 513.0 fF +- 1.6 % (8064 reads, NT = tau/8), 506.5 +- 1.6 % (8000, tau/10), 498.7 +- 2.2 %
  (4000, tau/20): no trend beyond the statistics;
* Ron at the level: the source is sized with the static bench's Ron, and the figure referred to the deck's
  own small-signal Ron (a node of C reads kT R_source / (R C)). At tt 273.4 against 273.5 ohm (273.2 ohm with
  a 1 uA probe, 273.3 ohm from the decay of a charge pulse, below); after layout 487.4 against 491.5 ohm
  (491.2 ohm with 1 uA; the extraction adds 138 ohm of in column and 61 ohm of out column). Where they part,
  the static bench's probe is the one that errs: a 2 pF hold capacitor on a 0.42 um switch (Ron C 4.9 ns)
  reads 2293 ohm there, whose 100 uA probe drops 0.23 V and has not settled in its 20 ns, against 2450 ohm
  small-signal and settled (2430 ohm from the charge pulse's decay); without the referral the figure read
  2263 fF, with it 2130 fF;
* stationarity: each window's lead-in gives 1 - e^-16 of the variance; the bench checks at least 4 measured tau;
* the reads' spacing: successive reads correlate by e^-3 = 0.05 (measured lag-1: 0.04-0.07): 0.5 % fewer
  effective samples;
* the step cap: 2 ns in the noise deck (in the window the breakpoints set the step); against lab 4's 0.2 ns no
  read moves by more than 0.007 uV (0.005 uV after layout), and the deck takes a fifth fewer time steps.

**Statistics.** 1008 reads in the short form (84 windows of 12), 4032 in the full form (four decks side by
side): the rms is known to 1/sqrt(2(N - 1)) = 2.23 % and 1.11 %, the figure to twice that, **4.46 % and 2.23 %**.
The reference's margin is ten times; a design at the bound is read within 13 % (3 standard errors). Every
condition and both sides of the layout draw the same seeds, so the conditions differ by their circuits, not by
their draws (C_node 513.2, 513.7 and 512.8 fF at tt, ss 1.80 V -40 C and ff 1.95 V 125 C). The same run twice
gives the same figures to the last bit.

**Independent checks** (a 1 fC charge pulse into out, 3 ns before the sampling edge in track, and in hold).
At 0.5 pF the pulse decays as one exponential (137.8 ps) from 1.983 mV: 504.2 fF, and 502.1 fF in hold; the
noise reads 513.2 fF (1008 reads, 0.4 standard errors above) and 513.0 fF (8064 reads). At 30 fF drawn the
pulse gives 33.3 fF in track and 32.2 fF in hold, the noise 33.8 fF (the planted case). The 2 pF design above:
2000.6 fF by the pulse, 2130 fF by the noise (1008 reads) and 2087 fF +- 2.2 % (4000), 1.9 standard errors
high. After layout (tt) the noise reads 540.7 fF (1008 reads, the seed of the short form) and 533 fF +- 2.2 %
(4032), against 528.5 fF by the pulse in hold (the MIM, 24.5 fF of extracted routing on out, the switch's
junction); the track pulse there is one exponential of 272 ps from 1.728 mV (579 fF), which disagrees with
both: the extracted network is not a single pole in track, so the pulse check is made before layout only.
The sim test takes the drawn 500 fF with at most 2 % of switch capacitance on it (a 3 x 0.15 um switch:
junction, overlap, channel) and 3 standard errors either side: 433-578 fF.

**Cost** (one core, on a shared machine at a load of 6-7 on 8 cores): the noise deck takes 16.7-19.1 s at tt,
ss 1.80 V -40 C, ff 1.95 V 125 C and fs 1.62 V 125 C, beside lab 4's deck's 16.1-17.6 s (`lodge grade lab9
... --short --corners tt`: 17.0 s before, 33-35 s after); after layout 46 s at tt, beside the extracted lab-4
deck's 58 s. A design with one read a window (Ron C above 4 ns) simulates a period a read: 85 s a deck.
Graded figures (short form, hold_cap_ktc_ff, fF at 300 K): 513.0 at tt, 661.0 at ss 1.80 V -40 C, 386.4 at
ff 1.95 V 125 C; after layout 540.4 at tt.

**The bench's own checks** are tool errors, never a failed row: a read-out instant where the clock is below
99 % of the supply (not in track), a lead-in shorter than 4 measured tau (the window did not reach
stationarity; a source that made no noise ends here too, its near-zero variance being a huge capacitance), no
static level either side of 0.9 V, a gain or a small-signal Ron from the deck's own probes that is not a
positive number. A design's faults fail the row with the reason: no positive Ron at 0.9 V on the static bench,
or a Ron C the track phase cannot hold.

**Planted wrong answer** wrong_small_hold: the reference with a 0.03 pF hold capacitor. The layout writer draws
no hold capacitor below 0.09 pF (it no longer reaches the vss track), and lab 9's schematic takes its well
junctions from that writer; the wells do not depend on the hold capacitor (the same junctions from 0.09 to
2 pF), so lab 9 draws them with 0.1 pF below that. Caught at tt by hold_cap_ktc_ff, 33.8 fF measured against
52.1 fF (SFDR, 52.8 dB, and the pedestal fail too: the switch's charge on 30 fF).
