"""Lab 9: the 1.8 V thin-oxide bootstrapped sampler (block thinox18) in lab 4's benches.

Lab 4 with another block: the same benches (labs/lab9_thinox/bench.sp.j2 includes lab 4's), the same
measurements, plus the rows a thin-oxide block adds -- the drain-source stress (the kit rates V_DS as it rates
V_GS: 1.95 V), the forward bias of every pfet junction (the pfets' n-well bt dips below vdd at the start of
hold) and the kT/C bound on the hold capacitance, measured from the sampler's own sampled noise. The
benches simulate its well junctions as the kit's diodes with the drawn well areas of
blocks/thinox18/layout.py, on the schematic and on the extraction (lab9_layout) alike, as lab 4 does for block
bootstrap33; after layout Magic's area and perimeter capacitances of the same wells stay beside them (that
capacitance counted twice, as hand analysis section 10.4 says for block bootstrap33).

Two stages per condition (lodge.labs.Lab.decks). Stage 1 is lab 4's deck (static, FFT, feedthrough, Monte
Carlo). Stage 2 is the kT/C noise deck(s) (labs/lab9_thinox/noise.sp.j2), written from stage 1's static.raw:
ngspice's transient devices make no noise, so a seeded white Gaussian source (numpy default_rng with a fixed
seed, written as a PWL) of density 4 k T Ron sits in series with the input of the same sampler X1 at 0.9 V,
Ron the switch's on-resistance that the static bench measured at 0.9 V. The source runs only in a window of up
to 41 tau before each sampling edge (tau = Ron C), in steps of tau/8; the hold node is read at the start of each
sampling edge and every 3 tau before it, and C = kT g^2 / var, with the gain g from input to the value read and
the switch's small-signal Ron that the same deck measures after its last window (the figure is referred from the
source's Ron to it), corrected for the source's finite step (lodge.noise). The reads are of the hold node in
track, at the instant the sampling edge starts, not held values: a source of fixed density cannot follow the channel's
resistance as the switch turns off, and the held values lose variance that a real channel keeps
(hand analysis section 13.11 has the measurements). After layout the same deck runs the extracted R+C
netlist, so the figure carries the hold node's parasitics.

`lodge layout lab9 PARAMS` (the same as `lodge layout lab9_layout PARAMS`) draws, checks and extracts the
block and re-runs these benches on it (Lab9Layout, module lab9_layout)."""
import hashlib
import math
from dataclasses import dataclass, field

import numpy as np

from .. import blocks, measure, netlist, noise, waves
from ..layout.draw import MIM_FF_PER_UM2
from ..paths import LABS
from . import BenchError, Deck
from .lab4 import PRIME_PERIODS, PROBE_FROM_NS, PROBE_TO_NS, Lab4, static_plan
from .timing import PERIOD_NS, RISE_AT_NS, TRACK_NS

K_BOLTZMANN = 1.380649e-23

WELLS_CAP_PF = 0.5  # both capacitors as the wells are drawn for a lab-9 file (Lab9.well_junctions)

# ---- the kT/C noise bench (stage 2; hand analysis section 13.11 has each number's measurement)
NOISE_TEMPLATE = "noise.sp.j2"  # labs/lab9_thinox/: rendered through bench.sp.j2 for the bench "ktc_noise"
NT_PER_TAU = 8  # source step NT = tau_plan / 8: the RC reads 0.940 of kT/C, corrected exactly (lodge.noise)
LEAD_TAU = 8  # from the window's start to its first read: 1 - exp(-16) of the stationary variance
READ_SPACING_TAU = 3  # reads 3 tau apart in a window: successive reads correlate by exp(-3) = 0.05
READS_PER_WINDOW = 12  # the last one at the start of the sampling edge: a window of 8 + 3 x 11 = 41 tau
LEAD_FIT_TAU = 5  # the least lead-in a plan may shrink to where 8 do not fit in track (Ron C above 5.6 ns)
WINDOW_FROM_NS = 15.0  # a window starts no earlier than 5 ns after the clock rises (the gate is up in about 1 ns)
LEAD_MIN_TAU = 4  # bench check: the lead-in must be at least 4 measured tau (variance settled to 3.4e-4)
N_SHORT, N_FULL = 1008, 4032  # reads (84 and 336 windows of 12); the figure's relative standard error
# sqrt(2/(N-1)) (twice the rms's 1/sqrt(2(N-1))): 4.46 % and 2.23 %
READS_PER_DECK = 1008  # the full form runs four decks side by side
SEED = 9109  # noise deck k draws with SEED + k SEED_STEP, at every condition (pre and post layout alike)
SEED_STEP = 1000
NOISE_MAX_STEP_NS = 2.0  # ngspice's step cap in the noise deck: in the window the source's breakpoints set the
# step; outside it lab 4's 0.2 ns cap would add 500 steps a period, a quarter of the deck's time, and moves no
# read by more than 0.01 uV (hand analysis section 13.11)
GAIN_DV = 10e-3  # the noise deck's own gain to the value read: the input at -10 mV, then +10 mV, in the two
# periods after the last window (a symmetric difference: the pedestal's curvature cancels)
SS_PROBE_A = 10e-6  # the noise deck's own Ron probe: +10 uA, then -10 uA, in the two periods after those, drawn
# from 5 ns after the clock rises to 1 ns before the sampling edge: the symmetric difference of the hold node under
# them is the small-signal Ron the noise sees, settled; the static bench's 50 uA reads a large-signal drop, and
# settles only where Ron C is under 4 ns (hand analysis section 13.11)
IN_TRACK = 0.99  # a read-out instant must find the clock at 99 % of the supply or more (the switch fully on)


def mim_ff(w_um: float, l_um: float) -> float:
    return MIM_FF_PER_UM2 * (w_um + 0.15) * (l_um + 0.15)


def ktc_bound_ff(bits: int, span_v: float, temp_k: float = 300.0) -> float:
    """Least C with kT/C <= Delta^2/12, Delta = span / 2^bits."""
    delta = span_v / 2 ** bits
    return 12 * K_BOLTZMANN * temp_k / delta ** 2 * 1e15


def drain_stress_and_pfet_forward(records: list, devices: list, ports: list, stressed: int,
                                  names: dict | None = None) -> dict:
    """Largest |Vds| of any FET over the first `stressed` records, and the largest forward bias of a pfet's
    source or drain junction to its well over every record, each with the device that set it (named as
    `names` gives: netlist.schematic_names), each read at the device's own terminal nodes."""
    port_map = {p: p for p in ports}
    names = names or {}
    label = lambda dev: netlist.device_label(dev.name, names.get(dev.name, dev.name))  # noqa: E731
    vds, fwd = (0.0, ""), (float("-inf"), "")
    for k, w in enumerate(records):
        for dev in filter(netlist.is_fet, devices):
            d, g, s, b = (w[f"v({netlist.instance_node(n, ports, 'x1', port_map)})"] for n in dev.pins)
            if k < stressed:
                v = measure.peak_abs(d - s)
                if v > vds[0]:
                    vds = (v, label(dev))
            if "pfet" in dev.model:
                f = max(measure.forward_bias_v(d, [b]), measure.forward_bias_v(s, [b]))
                if f > fwd[0]:
                    fwd = (f, label(dev))
    return {"drain_stress_vds_v": vds, "pfet_forward_bias_v": fwd}


# ---------------------------------------------------------------- the noise bench's plan (pure functions)
def read_instant_fs(period: int, fall_ns: float) -> int:
    """The start of period `period`'s sampling edge (clock at its top, about to fall), in whole femtoseconds:
    the hold node's last fully tracked value."""
    return round((period * PERIOD_NS + RISE_AT_NS + TRACK_NS - fall_ns / 2) * 1e6)


def static_level_figures(t, out, levels, level_periods, level_v: float, probe_a: float) -> dict:
    """From the static bench: the switch's Ron at the DC level level_v (the lab's probe: the drop of the hold
    node when probe_a is drawn late in track), which sizes the noise source, and the gain from input to the
    held value (PEDESTAL read, the symmetric difference over the levels either side of level_v), shown."""
    levels = [float(v) for v in levels]
    j = next((i for i, v in enumerate(levels) if abs(v - level_v) < 1e-6), None)
    if j is None or j == 0 or j == len(levels) - 1:
        raise BenchError(f"the static bench has no inner level at {level_v} V: the noise bench cannot be sized")
    k = level_periods[j]
    v_before = np.interp((k * PERIOD_NS + PROBE_FROM_NS - 1.0) * 1e-9, t, out)
    v_during = np.interp((k * PERIOD_NS + PROBE_TO_NS - 1.0) * 1e-9, t, out)
    held = [np.interp((p * PERIOD_NS + RISE_AT_NS + TRACK_NS + 40.0) * 1e-9, t, out)
            for p in (level_periods[j - 1], level_periods[j + 1])]
    return {"ron_ohm": float((v_before - v_during) / probe_a),
            "held_gain": float((held[1] - held[0]) / (levels[j + 1] - levels[j - 1]))}


@dataclass
class KtcPlan:
    """The noise bench of one condition: its source, windows and read-out instants (whole fs), and the periods
    after the last window in which the same deck measures the gain to the value read and the switch's
    small-signal Ron."""
    feasible: bool
    reason: str = ""
    ron_ohm: float = float("nan")
    held_gain: float = float("nan")
    c_drawn_f: float = float("nan")
    c_plan_f: float = float("nan")
    temp_k: float = 300.0
    fall_ns: float = 0.0
    nt_fs: int = 0
    na_v: float = 0.0
    reads_per_window: int = 0
    spacing_steps: int = 0
    steps_per_window: int = 0
    decks: list = field(default_factory=list)  # {"index", "seed", "ends_fs", "reads", "gain_periods", "probe_periods"}

    @property
    def nt_s(self) -> float:
        return self.nt_fs * 1e-15

    @property
    def lead_s(self) -> float:
        return (self.steps_per_window - self.spacing_steps * (self.reads_per_window - 1)) * self.nt_s

    def read_times_s(self, deck: dict) -> np.ndarray:
        """Read-out instants of one deck, one row a window: every spacing_steps steps up to the window's end."""
        back = self.spacing_steps * self.nt_fs * np.arange(self.reads_per_window - 1, -1, -1)
        return (np.array(deck["ends_fs"])[:, None] - back[None, :]) * 1e-15

    def pwl(self, deck: dict) -> list:
        return noise.windowed_noise_pwl(deck["ends_fs"], self.steps_per_window, self.nt_fs, self.na_v, deck["seed"])

    def tstop_s(self, deck: dict) -> float:
        return read_instant_fs(deck["probe_periods"][-1], self.fall_ns) * 1e-15 + 1e-9

    def gain_pwl(self, deck: dict) -> list:
        """PWL points (s, V) of the input's offset: -GAIN_DV in the first gain period, +GAIN_DV in the second, 0
        otherwise; each change 5 ns into the period, during the hold before its track (lab 4's staircase)."""
        g1, g2 = deck["gain_periods"]
        pts = [(0.0, 0.0)]
        for p, v0, v1 in ((g1, 0.0, -GAIN_DV), (g2, -GAIN_DV, GAIN_DV), (g2 + 1, GAIN_DV, 0.0)):
            t = p * PERIOD_NS + 5.0
            pts += [(t * 1e-9, v0), ((t + 1.0) * 1e-9, v1)]
        return pts

    def gain_times_s(self, deck: dict) -> np.ndarray:
        return np.array([read_instant_fs(p, self.fall_ns) * 1e-15 for p in deck["gain_periods"]])

    def probe_pwl(self, deck: dict) -> list:
        """PWL points (s, A) of the deck's Ron probe, drawn from the hold node in track only: +SS_PROBE_A from
        WINDOW_FROM_NS into the first probe period to 1 ns before its sampling edge starts, -SS_PROBE_A in the
        second (0.5 ns edges)."""
        pts = [(0.0, 0.0)]
        for p, i in zip(deck["probe_periods"], (SS_PROBE_A, -SS_PROBE_A)):
            t0, t1 = (p * PERIOD_NS + WINDOW_FROM_NS) * 1e-9, read_instant_fs(p, self.fall_ns) * 1e-15 - 1e-9
            pts += [(t0, 0.0), (t0 + 0.5e-9, i), (t1, i), (t1 + 0.5e-9, 0.0)]
        return pts

    def probe_times_s(self, deck: dict) -> np.ndarray:
        """The hold node under each probe, 0.1 ns before the probe ends."""
        return np.array([read_instant_fs(p, self.fall_ns) * 1e-15 - 1.1e-9 for p in deck["probe_periods"]])


def deck_reads(short: bool) -> list[int]:
    n = N_SHORT if short else N_FULL
    return [min(READS_PER_DECK, n - k) for k in range(0, n, READS_PER_DECK)]


def ktc_plan(level: dict, c_drawn_f: float, bound_f: float, fall_ns: float, temp_c: float, short: bool) -> KtcPlan:
    """Size the noise bench from the static bench's figures at the level (static_level_figures): source step
    NT = Ron C_plan / NT_PER_TAU with C_plan = max(C_H drawn, the kT/C bound) (a node smaller than the bound
    fails whatever its parasitics; planning on the bound keeps its own lead-in long enough), rms NA =
    sqrt(2 k T Ron / NT) at the condition's temperature (density 4 k T Ron), windows ending at the start of
    each sampling edge from period PRIME_PERIODS on: a lead-in of LEAD_TAU, then READS_PER_WINDOW reads
    READ_SPACING_TAU apart, within the track phase from WINDOW_FROM_NS into the period. Where they do not fit
    (Ron C above 1.1 ns) a window holds fewer reads, and above 5.6 ns a shorter lead-in, down to LEAD_FIT_TAU.
    After the last window: two periods for the gain (input at -GAIN_DV, then +GAIN_DV), two for the Ron probe.
    A design whose Ron is not a positive number, or whose Ron C leaves no room even for that, cannot be
    measured: feasible False, and its row fails with the reason (a design's fault, not the bench's: its track
    phase is then under 5.6 Ron C)."""
    temp_k = temp_c + 273.15
    ron, base = level["ron_ohm"], {"ron_ohm": level["ron_ohm"], "held_gain": level["held_gain"],
                                   "c_drawn_f": c_drawn_f, "temp_k": temp_k, "fall_ns": fall_ns}
    if not (math.isfinite(ron) and ron > 0):
        return KtcPlan(False, f"the switch's on-resistance at the noise bench's level is not measurable ({ron:g} ohm)",
                       **base)
    c_plan = max(c_drawn_f, bound_f)
    tau_fs = ron * c_plan * 1e15
    nt_fs = max(1, round(tau_fs / NT_PER_TAU))
    spacing = READ_SPACING_TAU * NT_PER_TAU
    avail = (read_instant_fs(0, fall_ns) - round(WINDOW_FROM_NS * 1e6)) // nt_fs  # steps a window may take
    lead = min(LEAD_TAU * NT_PER_TAU, avail)
    if lead < LEAD_FIT_TAU * NT_PER_TAU:
        return KtcPlan(False, f"Ron C = {tau_fs * 1e-3:.1f} ps: the noise window's lead-in ({LEAD_FIT_TAU} Ron C at "
                              f"least) does not fit in the track phase", c_plan_f=c_plan, **base)
    reads = min(READS_PER_WINDOW, (avail - lead) // spacing + 1)
    steps = lead + spacing * (reads - 1)
    decks, first = [], PRIME_PERIODS
    for k, n in enumerate(deck_reads(short)):
        windows = -(-n // reads)
        ends = [read_instant_fs(p, fall_ns) for p in range(first, first + windows)]
        last = first + windows - 1
        decks.append({"index": k, "seed": SEED + k * SEED_STEP, "ends_fs": ends, "reads": windows * reads,
                      "gain_periods": [last + 1, last + 2], "probe_periods": [last + 3, last + 4]})
    na = noise.white_source_amplitude(ron, nt_fs * 1e-15, temp_k)
    return KtcPlan(True, "", c_plan_f=c_plan, nt_fs=nt_fs, na_v=na, reads_per_window=reads, spacing_steps=spacing,
                   steps_per_window=steps, decks=decks, **base)


def lag1_within_windows(x: np.ndarray) -> float:
    """Correlation of successive reads of one window (rows: windows), about the mean of all reads."""
    xc = np.asarray(x, dtype=float) - np.mean(x)
    if xc.shape[1] < 2:
        return 0.0
    num = float(np.sum(xc[:, :-1] * xc[:, 1:])) / (xc.shape[0] * (xc.shape[1] - 1))
    return num / float(np.mean(xc * xc))


def ktc_figures(reads: np.ndarray, plan: KtcPlan, gain: float = 1.0, r_ohm: float | None = None) -> dict:
    """The graded figure from the reads (V, one row a window): C_node = k T g^2 / var at the condition's
    temperature (the node's capacitance; g the gain from input to the value read), referred from the source's
    resistance (plan.ron_ohm, which sized it) to the switch's small-signal one r_ohm (measured in the same deck;
    default the same): a single-pole node reads k T R_source / (R C). Corrected for the source's step with
    tau = r_ohm C. Also the figure at 300 K, C_node 300 K / T, the capacitance whose kT/C at 300 K equals the
    noise sampled at the condition (the row's bound is at 300 K: a hot node samples more noise). NaN when the
    reads hold no noise."""
    r = plan.ron_ohm if r_ohm is None else r_ohm
    x = np.asarray(reads, dtype=float)
    var, _ = noise.variance_with_error(x.ravel())
    c_raw = noise.ktc_capacitance_f(var, gain, plan.temp_k)
    c_node = noise.step_corrected_capacitance_f(c_raw * plan.ron_ohm / r, r, plan.nt_s) if r > 0 else float("nan")
    rho = lag1_within_windows(x)
    n_eff = noise.effective_samples(x.size, rho)
    return {"c_node_f": c_node, "c_300k_f": c_node * measure.T_ROOM / plan.temp_k, "c_raw_f": c_raw,
            "rms_v": math.sqrt(var) if var > 0 else 0.0, "n": int(x.size), "lag1": rho, "n_eff": n_eff,
            "rel_se": 2.0 * noise.rms_relative_error(max(3, int(n_eff))),
            "r_ohm": r, "nt_over_tau": plan.nt_s / (r * c_node) if math.isfinite(c_node) else float("nan")}


def noise_decks(plan: KtcPlan, vcm: float) -> list[Deck]:
    """Stage 2's decks of a feasible plan, side by side: the values the noise template needs (kn), numbers as
    Python writes them, so that each deck simulates exactly the source and instants the plan reads back."""
    out = []
    for d in plan.decks:
        kn = {"index": d["index"], "seed": d["seed"], "pwl": noise.pwl_text(plan.pwl(d), per_line=6),
              "tstop_ns": repr(plan.tstop_s(d) * 1e9), "max_step_ns": NOISE_MAX_STEP_NS, "reads": d["reads"],
              "windows": len(d["ends_fs"]), "nt_ps": plan.nt_fs * 1e-3, "na_mv": plan.na_v * 1e3,
              "ron_ohm": plan.ron_ohm, "steps": plan.steps_per_window, "per_window": plan.reads_per_window,
              "gain_pwl": noise.pwl_text(plan.gain_pwl(d)), "gain_mv": GAIN_DV * 1e3, "gain_periods": d["gain_periods"],
              "probe_pwl": noise.pwl_text(plan.probe_pwl(d)), "probe_ua": SS_PROBE_A * 1e6,
              "probe_periods": d["probe_periods"]}
        out.append(Deck(f"ktc_{d['index']}.sp", ("ktc_noise",), {"kn": kn, "vcm": vcm},
                        f"kT/C noise {d['index'] + 1}/{len(plan.decks)} ({d['reads']} reads)", plan.tstop_s(d)))
    return out


def check_in_track(t, clk, times, vdd: float):
    """Every read-out instant must find the clock high (the switch fully on): a tracked value, read before
    the sampling edge starts. A miss is the bench's fault (BenchError), whatever the student's sizes."""
    v = np.interp(np.ravel(times), t, clk)
    bad = np.nonzero(v < IN_TRACK * vdd)[0]
    if len(bad):
        raise BenchError(f"kT/C noise bench: read-out instant {np.ravel(times)[bad[0]] * 1e9:.4f} ns is not in "
                         f"track (clock at {v[bad[0]]:.3f} V): bench timing and read-out disagree")


def noise_template_digest() -> str:
    """sha256 of the noise deck's template, written into stage 1's deck so that the measurement cache (keyed on
    stage 1's decks) follows a change of the stage-2 template too."""
    return hashlib.sha256((LABS / "lab9_thinox" / NOISE_TEMPLATE).read_bytes()).hexdigest()


class Lab9(Lab4):
    id, folder, title = "lab9", "lab9_thinox", "Thin-oxide bootstrapped sampling switch (1.8 V)"
    block_name = "thinox18"
    layout_lab = "lab9_layout"  # `lodge layout lab9` lays out this lab's block (lodge.layout.flow)
    stages = 2  # lab 4's benches, then the kT/C noise deck(s) sized from their static bench
    probe_a = 50e-6  # its ron_variation_pct row's 50 uA: lab 4's 100 uA scaled with the span (1 V against 2 V)

    def well_junctions(self, params: dict) -> list[dict]:
        """The junctions of the wells as blocks/thinox18/layout.py draws them for these parameters. The
        capacitors lie outside the wells and do not change them (tests/test_layout_range.py), and a capacitor
        below the kit's MIM minimum (2 um a side, 9.2 fF), which lab 9 may still simulate and must grade, has no
        layout: the wells are drawn with both capacitors at WELLS_CAP_PF."""
        p = {**params, "c_boost_pf": WELLS_CAP_PF, "c_hold_pf": WELLS_CAP_PF}
        return blocks.layout_module(self.block_name).well_junctions(p)

    def well_geometry(self, params: dict) -> list[dict]:
        """The bench's junction lines come from the drawn wells (the block's `sampler_junctions`), before and
        after layout, as for block bootstrap33."""
        return self.well_junctions(params)

    def context(self, params, corner, short):
        ctx = super().context(params, corner, short)
        ctx["noise_template"] = f"{self.folder}/{NOISE_TEMPLATE}"
        ctx["noise_template_sha256"] = noise_template_digest()
        return ctx

    def c_drawn_f(self, params: dict) -> float:
        """The hold capacitor as the schematic draws it (XCH, cap_mim_m3_1)."""
        _, devices = netlist.subckt_devices(self.sampler_text(params), self.block.subckt)
        ch = next(d for d in devices if d.name == "XCH")
        return mim_ff(float(ch.params["W"]), float(ch.params["L"])) * 1e-15

    def ktc_plan(self, run_dir, params, corner, short) -> KtcPlan:
        """The noise bench of this condition, from stage 1's static.raw (the same plan for decks and measure)."""
        st = waves.read(run_dir / "static.raw")
        splan = static_plan(short, self.block.span)
        level = static_level_figures(st["time"], st["v(out)"], splan["levels"], splan["level_periods"], self.block.vcm,
                                     self.probe_a)
        return ktc_plan(level, self.c_drawn_f(params), self.ktc_bound_ff() * 1e-15, params["clk_fall_ns"],
                        self.conditions.get(corner).temp_c, short)

    def decks(self, params, corner, short, run_dir, stage):
        if stage == 0:
            return super().decks(params, corner, short, run_dir, stage)
        plan = self.ktc_plan(run_dir, params, corner, short)
        if not plan.feasible:  # nothing to measure; one period without noise keeps the stage's deck list
            kn = {"index": 0, "pwl": "(0 0)", "gain_pwl": "(0 0)", "probe_pwl": "(0 0)", "tstop_ns": PERIOD_NS,
                  "max_step_ns": NOISE_MAX_STEP_NS}
            return [Deck("ktc_0.sp", ("ktc_noise",), {"kn": kn, "vcm": self.block.vcm},
                         "kT/C noise (not sized: see the report)", PERIOD_NS * 1e-9)]
        return noise_decks(plan, self.block.vcm)

    def measure(self, run_dir, params, corner, short):
        res = super().measure(run_dir, params, corner, short)
        # the three benches of one sampler (the Monte Carlo pair writes its own files, mc_k.raw)
        records = [waves.read(run_dir / f"{b}.raw") for b in ("static", "fft", "feedthrough")]
        ports, devices, names = self.simulated_devices(run_dir, params)
        # stressed=2: the static and FFT transients, the clocked ones (lab 4's gate-stress rows read the same)
        for fig, (value, dev) in drain_stress_and_pfet_forward(records, devices, ports, stressed=2, names=names).items():
            if dev:
                res.figures[fig] = value
                res.extras[fig] = {"device": dev}
        self._ktc(res, run_dir, params, corner, short)
        return res

    def _ktc(self, res, run_dir, params, corner, short):
        """hold_cap_ktc_ff from the noise deck(s) of stage 2."""
        fig = "hold_cap_ktc_ff"
        plan = self.ktc_plan(run_dir, params, corner, short)
        extra = {"bound_ff": round(self.ktc_bound_ff(), 2), "drawn_ff": round(plan.c_drawn_f * 1e15, 3),
                 "ron_ohm": round(plan.ron_ohm, 3), "held_gain": round(plan.held_gain, 6)}
        if not plan.feasible:
            res.figures[fig] = float("nan")
            res.notes[fig] = plan.reason
            res.extras[fig] = extra
            return
        vdd = self.conditions.get(corner).vdd
        reads, gains, r_ss = [], [], []
        for d in plan.decks:
            w = waves.read(run_dir / f"ktc_{d['index']}.raw")
            t, out = w["time"], w["v(out)"]
            times, gt, pt = plan.read_times_s(d), plan.gain_times_s(d), plan.probe_times_s(d)
            for instants in (times, gt, pt):
                check_in_track(t, w["v(clk)"], instants, vdd)
            reads.append(measure.sample_at(t, out, times.ravel()).reshape(times.shape))
            lo, hi = measure.sample_at(t, out, gt)
            gains.append(noise.held_gain([lo], [hi], GAIN_DV))
            plus, minus = self.block.vcm - measure.sample_at(t, out, pt)
            r_ss.append(noise.symmetric_probe_resistance(plus, minus, SS_PROBE_A))
        gain, r = float(np.mean(gains)), float(np.mean(r_ss))
        if not (math.isfinite(r) and r > 0 and math.isfinite(gain) and gain > 0):
            raise BenchError(f"kT/C noise bench at {corner}: the deck's own probes read Ron {r:g} ohm (the static "
                             f"bench {plan.ron_ohm:g} ohm) and a gain of {gain:g} to the value read")
        k = ktc_figures(np.concatenate(reads), plan, gain, r)
        c_node = k["c_node_f"]
        if not math.isfinite(c_node):
            res.figures[fig] = float("nan")
            res.notes[fig] = "the hold node's reads hold no noise: a bench without noise cannot pass"
        else:
            tau = r * c_node
            if plan.lead_s < LEAD_MIN_TAU * tau:
                raise BenchError(f"kT/C noise bench at {corner}: the noise window does not reach stationarity "
                                 f"(lead-in {plan.lead_s * 1e12:.1f} ps < {LEAD_MIN_TAU} x Ron C = "
                                 f"{LEAD_MIN_TAU * tau * 1e12:.1f} ps with the measured {c_node * 1e15:.1f} fF)")
            res.figures[fig] = c_node * 1e15 * measure.T_ROOM / plan.temp_k
        extra.update({"ron_small_signal_ohm": round(r, 3), "gain": round(gain, 6),
                      "c_node_ff": round(c_node * 1e15, 3), "rms_uv": round(k["rms_v"] * 1e6, 3), "reads": k["n"],
                      "rel_se_pct": round(100 * k["rel_se"], 2), "lag1": round(k["lag1"], 4),
                      "nt_ps": round(plan.nt_s * 1e12, 4), "nt_over_tau": round(k["nt_over_tau"], 4),
                      "correction": round(k["c_node_f"] / k["c_raw_f"], 5) if math.isfinite(c_node) else None,
                      "na_mv": round(plan.na_v * 1e3, 5), "reads_per_window": plan.reads_per_window,
                      "seeds": [d["seed"] for d in plan.decks], "temp_k": round(plan.temp_k, 2)})
        res.extras[fig] = extra
        res.data["ktc"] = extra

    def notes_md(self, params, results):
        text = super().notes_md(params, results)
        rows = {c: r.data["ktc"] for c, r in results.items() if "ktc" in r.data}
        if not rows:
            return text
        lines = ["", "## Hold capacitance from the sampled noise (row hold_cap_ktc_ff)", "",
                 "| condition | reads | rms (uV) | gain | Ron, static bench (ohm) | Ron, +-10 uA (ohm) | NT / tau "
                 "| correction | C node (fF) | at 300 K (graded, fF) | +- 1 s.e. (%) | drawn C_H (fF) |",
                 "|---" * 12 + "|"]
        for c, d in rows.items():
            lines.append(f"| {c} | {d['reads']} | {d['rms_uv']:.2f} | {d['gain']:.5f} | {d['ron_ohm']:.1f} | "
                         f"{d['ron_small_signal_ohm']:.1f} | {d['nt_over_tau']:.4f} | {d['correction']} | "
                         f"{d['c_node_ff']:.1f} | {results[c].figures['hold_cap_ktc_ff']:.1f} | {d['rel_se_pct']:.1f} | "
                         f"{d['drawn_ff']:.1f} |")
        lines += ["", "The noise source (4 k T Ron with the static bench's Ron, seeded) runs in series with the input of "
                  "the sampler itself at 0.9 V in a window before each sampling edge; the hold node is read in track, at "
                  "the start of each sampling edge and every 3 tau before it. C node = kT g^2 / var at the condition's "
                  "temperature (g the gain from input to the value read, +-10 mV in the same deck), referred to the "
                  "small-signal Ron the same deck measures (+-10 uA) and corrected for the source's step (the "
                  "correction column: both together); the graded figure is C node x 300 K / T."]
        return text + "\n" + "\n".join(lines)

    def ktc_bound_ff(self) -> float:
        lo, hi = self.block.span
        return ktc_bound_ff(self.block.design["bits"], hi - lo)


LAB = Lab9()
