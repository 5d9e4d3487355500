"""Lab 8: the fully differential bottom-plate sampler (block bottomplate33).

Each side: block bootstrap33's bootstrapped switch (S1) onto the top plate of CH, the bottom-plate switch S2
(out to vcmb, opens first: the sampling edge), the hold switch S3 (top to vcmt in hold) and CT on top. The
bench makes the four clock phases (clk/clkb, clke = clk with its falling edge `advance_ns` earlier, clkh =
hold, `nonoverlap_ns` away from clk) and both common-mode voltages; nothing ideal is in the block.

One ngspice process per condition runs, in turn: the static staircase (differential levels for gain, common
levels for the pedestal, settling at every level), the coherent FFT, the hold feedthrough, two `.noise`
states (hold; both plates tied) and the Monte Carlo seeds. `lodge layout lab8` re-runs the same benches on
the extracted netlist (lodge.layout.flow; this lab is its own circuit lab).
"""
import functools
import math

import numpy as np
import yaml

from .. import blocks, measure, netlist, noise, plots, waves
from ..models import library
from ..paths import BLOCKS
from ..render import render_string
from ..spec import row_spec
from . import BenchError, CornerResult, SamplerLab
from .timing import (PERIOD_NS, RISE_AT_NS, TRACK_NS, fft_plan, held_level_values,
                     mim_side_um, staircase_pwl)

BLOCK = "bottomplate33"
BLOCK_SUBCKT = "bpsampler"  # blocks/bottomplate33/block.yaml `subckt`
PRIME_PERIODS = 2  # the boost capacitors start empty: two periods to charge them
MAX_STEP_NS = 0.2
SEEDS_FULL = tuple(range(1, 31))  # 30 fixed seeds
SEEDS_SHORT = SEEDS_FULL[:6]  # CI: the first six of the same seeds
FEEDTHROUGH_PERIODS = 5  # input periods after the one track phase; the figure reads the last FEEDTHROUGH_READ
FEEDTHROUGH_READ = 3
NOISE_PPD, NOISE_FSTART, NOISE_FSTOP = 20, 1e3, 1e13  # .noise sweep (hand analysis 12.5)
# Each noise spectrum is integrated from NOISE_FSTART to its band top, noise_band_top(): 10 GHz (a stage reading
# the output: 0.1 ns clock edges), raised to NOISE_POLE_MULTIPLE times the spectrum's own half-power frequency
# where the network is faster, so that the integral holds the network's kT/C (equipartition: whatever its R)
# and is not cut at its pole (a 10 fF top-plate capacitor puts the hold network's pole near 5 GHz). The
# half-power point is read against the spectrum at NOISE_PLATEAU_HZ, above the FETs' flicker noise.
NOISE_BAND_HZ, NOISE_POLE_MULTIPLE, NOISE_PLATEAU_HZ = 1e10, 20, 1e6
# Metal 3 to substrate in the kit's Magic extraction rules (sky130A.tech): area aF/um2, perimeter aF/um. The
# pre-layout bench puts the estimate of each CH's metal-3 plate (0.14 um past capm on every side) on top.
MET3_SUB_AREA_AF, MET3_SUB_PERIM_AF, MET3_PAST_CAPM_UM = 12.37, 40.99, 0.14
JUNCTION_MODELS = ("sky130_fd_pr__model__parasitic__diode_pw2dn", "sky130_fd_pr__model__parasitic__diode_ps2dn")
POST = "post_"  # lodge.layout.flow's prefix of a row re-measured on the extraction
SIDES = (("p", "_p", "inp", "outp"), ("m", "_m", "inm", "outm"))


@functools.cache
def block_data() -> dict:
    """blocks/bottomplate33/block.yaml as written (lodge.blocks.Block holds its common part)."""
    return yaml.safe_load((BLOCKS / BLOCK / "block.yaml").read_text())


def block() -> blocks.Block:
    return blocks.get(BLOCK)


def vcm(kind: str) -> float:
    return float(block_data()[kind])


def input_switch_sizes(params: dict) -> dict:
    """What bootstrap33's bootstrapped_switch macro reads: that block's fixed booster sizes (read here at
    render time, so a re-sized booster reaches this block unchanged) and this file's switch and boost cap.
    Keys this block sets: w_switch, l_switch, cb_side."""
    return {**blocks.get(block_data()["input_switch_block"]).fixed_sizes, "w_switch": params["w_switch_um"],
            "l_switch": params["l_switch_um"], "cb_side": mim_side_um(params["c_boost_pf"])}


def block_sizes(params: dict) -> dict:
    """`sz` of the schematic macro bpsampler(sz, extra)."""
    return {**params, "input_switch": input_switch_sizes(params),
            "c_hold_p_side_um": mim_side_um(params["c_hold_p_pf"]),
            "c_hold_m_side_um": mim_side_um(params["c_hold_m_pf"]),
            "c_top_side_um": mim_side_um(params["c_top_pf"]) if params["c_top_pf"] > 0 else 0}


def schematic_text(params: dict, extra: str = "") -> str:
    """The block's subcircuit as the benches simulate it (extra: bench-only lines); with no extra, the LVS
    schematic."""
    tpl = f"{{% import '{block().template}' as blk %}}{{{{ blk.bpsampler(sz, extra) }}}}"
    return render_string(tpl, {"sz": block_sizes(params), "extra": extra})


def met3_plate_f(c_pf: float) -> float:
    """Substrate capacitance of the metal-3 plate under a square MIM of c_pf (kit extraction rules)."""
    side = mim_side_um(c_pf) + 2 * MET3_PAST_CAPM_UM
    return (MET3_SUB_AREA_AF * side * side + MET3_SUB_PERIM_AF * 4 * side) * 1e-18


def junction_lines() -> str:
    """Both sides' isolation junctions (bootstrap33's well_junctions macro, the kit's diode cards with the
    unit fix of lodge.models): Magic extracts none of them, so pre- and post-layout benches add them."""
    tpl = ("{% import 'bootstrap33/sampler.sp.j2' as bs %}"
           "{% for s in ('_p', '_m') %}{{ bs.well_junctions(s, 'vdd', 'vss', geo, pw, ps) }}\n{% endfor %}")
    return render_string(tpl, {"geo": block_data()["well_junctions"], "pw": JUNCTION_MODELS[0],
                               "ps": JUNCTION_MODELS[1]}).strip()


def pre_layout_extra(params: dict) -> str:
    """Bench-only lines of the schematic block: junctions and the metal-3 plates' substrate estimate."""
    return "\n".join([junction_lines(),
                      f"Cmet3_p top_p vss {met3_plate_f(params['c_hold_p_pf']):.4e}",
                      f"Cmet3_m top_m vss {met3_plate_f(params['c_hold_m_pf']):.4e}"])


def clock_context(params: dict) -> dict:
    """PULSE numbers of the four phases (50 % points: clk 10 -> 60 ns, clke 10 -> 60 - advance, clkh
    60 + non-overlap -> 110 - non-overlap)."""
    tr, tf, adv, no = (params[k] for k in ("clk_rise_ns", "clk_fall_ns", "advance_ns", "nonoverlap_ns"))
    return {"tr": tr, "tf": tf, "td1": RISE_AT_NS - tr / 2, "pw1": TRACK_NS - (tr + tf) / 2,
            "tde": RISE_AT_NS - tr / 2, "pwe": TRACK_NS - adv - (tr + tf) / 2,
            "tdh": RISE_AT_NS - no - tf / 2, "pwh": TRACK_NS + 2 * no - (tr + tf) / 2}


def sampling_edge_ns(params: dict, k: int) -> float:
    """When clke starts to fall in period k: the instant the charge on out is frozen."""
    return k * PERIOD_NS + RISE_AT_NS + TRACK_NS - params["advance_ns"] - params["clk_fall_ns"] / 2


def static_plan(short: bool, center: float) -> dict:
    """Per period (in_p, in_m): priming, differential levels (gain), then common levels (pedestal)."""
    diffs = [-1.0, 0.0, 1.0] if short else [-1.0, -0.5, 0.0, 0.5, 1.0]
    periods = [(center, center)] * PRIME_PERIODS
    diff_idx = []
    for vd in diffs:
        diff_idx.append(len(periods))
        periods.append((center + vd / 2, center - vd / 2))
    cm_idx = []
    for level in (center - 0.5, center, center + 0.5):
        cm_idx.append(len(periods))
        periods.append((level, level))
    return {"periods": periods, "diffs": diffs, "diff_idx": diff_idx, "cm_idx": cm_idx}


def mc_plan(center: float) -> dict:
    """Monte Carlo inputs per period: priming, the three common levels, then +-1 V differential."""
    periods = [(center, center)] * PRIME_PERIODS + [(center + d, center + d) for d in (-0.5, 0.0, 0.5)] + \
        [(center + 0.5, center - 0.5), (center - 0.5, center + 0.5)]
    return {"periods": periods, "cm_idx": [PRIME_PERIODS, PRIME_PERIODS + 1, PRIME_PERIODS + 2]}


def noise_band_top(freq, psd) -> float:
    """The frequency a noise spectrum is integrated to: NOISE_BAND_HZ, or NOISE_POLE_MULTIPLE times its
    half-power frequency above NOISE_PLATEAU_HZ where that is higher (a single pole keeps 2/pi atan(20) = 97 %
    of its power below 20 times its corner). Past the sweep's end it is an error (the sweep must reach further)."""
    f, s = np.asarray(freq, dtype=float), np.asarray(psd, dtype=float)
    above = f >= NOISE_PLATEAU_HZ
    top = max(NOISE_BAND_HZ, NOISE_POLE_MULTIPLE * noise.half_power_frequency(f[above], s[above]))
    if top > f[-1] * (1 + 1e-9):
        raise BenchError(f"the noise spectrum's band reaches {top:.3g} Hz, past the sweep's {f[-1]:.3g} Hz")
    return top


def worst_cmrr_db(nominal_db: list, mc_db: list) -> float:
    """The graded pedestal CMRR: the least over every level, of the nominal deck and of the Monte Carlo (the
    worst case is the one nearest its lower limit)."""
    return min(list(nominal_db) + list(mc_db))


def pedestal_cmrr_db(ped_cm: float, ped_dm: float) -> float:
    """20 log10(|common-mode pedestal| / |differential pedestal|): how little of each side's pedestal reaches
    the differential output. A differential pedestal of exactly 0 gives +inf."""
    if ped_dm == 0.0:
        return math.inf
    if ped_cm == 0.0:
        return -math.inf
    return 20.0 * math.log10(abs(ped_cm) / abs(ped_dm))


def gain_error_pct(v_diff_in, v_diff_out) -> float:
    """100 (1 - |slope|) of a fitted line, as its magnitude (a gain above 1 is an error too)."""
    slope = np.polyfit(np.asarray(v_diff_in, float), np.asarray(v_diff_out, float), 1)[0]
    return abs(100.0 * (1.0 - abs(slope)))


class Lab8(SamplerLab):
    id, folder, title = "lab8", "lab8_bottomplate", "Fully differential bottom-plate sampler"
    benches = ("static", "fft", "feedthrough", "noise", "mc")
    timeout_s = 2400.0
    # `lodge layout lab8` draws this block and re-runs this lab's benches on its extraction.
    block_name = BLOCK
    circuit_lab = "lab8"

    def layout_param_schema(self) -> dict:
        """`lodge layout lab8`: the circuit's keys, then the layout's (planted faults; spec.yaml)."""
        return {**self.param_schema(), **self.spec["layout_params"]}

    def layout_row_data(self) -> list[dict]:
        """`lodge layout lab8`: the layout's own rows, then every circuit row again after extraction."""
        post = [{**row, "figure": POST + row["figure"]} for row in self.row_data()]
        return self.spec["layout_rows"] + post

    def circuit_params(self, params: dict) -> dict:
        """The circuit part of a layout file: the same keys (and so the same kept measurements) as a grade."""
        return {k: params[k] for k in self.param_schema()}

    sampler_subckt = BLOCK_SUBCKT
    probe_skip = ("vss",)  # the bench's ground node 0

    def sampler_text(self, params: dict) -> str:
        return schematic_text(params)

    def context(self, params, corner, short):
        plan = fft_plan(short)
        center = block().vcm
        st, mc = static_plan(short, center), mc_plan(center)
        ft_stop = RISE_AT_NS + PERIOD_NS + FEEDTHROUGH_PERIODS * 1e9 / plan.fin_hz
        return {"lab_title": f"Lab 8: {block().title}", "block_template": block().template,
                "pdk_lib": str(library(tnoimod0=True)), "sz": block_sizes(params),
                "pre_extra": pre_layout_extra(params), "post_extra": junction_lines(),
                "vcmb": vcm("vcmb"), "vcmt": vcm("vcmt"), "vcm": center, "amp": block().amplitude,
                "fin_hz": plan.fin_hz, "c": clock_context(params),
                "pwl_p": staircase_pwl([a for a, _ in st["periods"]]),
                "pwl_m": staircase_pwl([b for _, b in st["periods"]]),
                "mc_pwl_p": staircase_pwl([a for a, _ in mc["periods"]]),
                "mc_pwl_m": staircase_pwl([b for _, b in mc["periods"]]),
                "static_stop_ns": len(st["periods"]) * PERIOD_NS + 10.0, "fft_stop_ns": plan.stop_ns,
                "feedthrough_stop_ns": ft_stop, "mc_stop_ns": len(mc["periods"]) * PERIOD_NS + 10.0,
                "seeds": SEEDS_SHORT if short else SEEDS_FULL, "tran_step_ns": 1, "max_step_ns": MAX_STEP_NS,
                "noise_ppd": NOISE_PPD, "noise_fstart": NOISE_FSTART, "noise_fstop": NOISE_FSTOP,
                "saved": self.saved_text(params)}

    def measure(self, run_dir, params, corner, short):
        res = CornerResult()
        vcmb, vcmt = vcm("vcmb"), vcm("vcmt")
        center = block().vcm
        st_plan = static_plan(short, center)
        st = waves.read(run_dir / "static.raw")
        t = st["time"]
        idx = range(len(st_plan["periods"]))
        held = {s: held_level_values(t, st[f"v({out})"], idx) for s, _, _, out in SIDES}
        diff = held["p"] - held["m"]
        res.figures["gain_error_pct"] = gain_error_pct(st_plan["diffs"], [diff[k] for k in st_plan["diff_idx"]])
        ped_dm, ped_cm, cmrr = [], [], []
        for k in st_plan["cm_idx"]:
            level = st_plan["periods"][k][0]
            cm = (held["p"][k] + held["m"][k]) / 2 - (vcmt + vcmb - level)
            ped_dm.append(diff[k])
            ped_cm.append(cm)
            cmrr.append(pedestal_cmrr_db(cm, diff[k]))
        res.figures["pedestal_diff_mv"] = 1e3 * max(abs(v) for v in ped_dm)
        # Settling: what CH holds against the input when clke starts to fall, every level, both sides.
        errs = {}
        for s, sfx, vin, out in SIDES:
            errs[s] = max(abs(np.interp(sampling_edge_ns(params, k) * 1e-9, t, st[f"v(x1.top{sfx})"] - st[f"v({out})"])
                              - (st_plan["periods"][k][0 if s == "p" else 1] - vcmb))
                          for k in range(PRIME_PERIODS, len(st_plan["periods"])))
        res.figures["settling_error_mv"] = 1e3 * max(errs.values())
        res.extras["settling_error_mv"] = {"side_p_mv": 1e3 * errs["p"], "side_m_mv": 1e3 * errs["m"]}
        input_shift = diff[st_plan["cm_idx"][-1]] - diff[st_plan["cm_idx"][0]]
        res.data.update(levels=[st_plan["periods"][k][0] for k in st_plan["cm_idx"]], ped_dm=ped_dm, ped_cm=ped_cm,
                        input_cmrr_db=20 * math.log10(1.0 / max(abs(input_shift), 1e-15)))
        res.extras["gain_error_pct"] = {"input_cmrr_db": round(res.data["input_cmrr_db"], 1)}

        fft = waves.read(run_dir / "fft.raw")
        plan = fft_plan(short)
        times = np.array(plan.held_times_s())
        hp, hm = (measure.sample_at(fft["time"], fft[f"v({o})"], times) for o in ("outp", "outm"))
        metrics = measure.spectral_metrics(hp - hm, plan.m)
        res.figures["sfdr_diff_db"] = metrics["sfdr_db"]
        res.extras["sfdr_diff_db"] = {"sfdr_p_db": round(measure.spectral_metrics(hp, plan.m)["sfdr_db"], 2),
                                      "sfdr_m_db": round(measure.spectral_metrics(hm, plan.m)["sfdr_db"], 2)}
        res.data.update(held=hp - hm, held_p=hp, plan=plan, metrics=metrics)

        ft = waves.read(run_dir / "feedthrough.raw")
        res.figures["hold_feedthrough_mv"] = 1e3 * measure.hold_feedthrough_pp(
            ft["time"], ft["v(outp)"] - ft["v(outm)"], plan.fin_hz, FEEDTHROUGH_READ)

        self._stress(res, run_dir, params, (st, fft, ft))
        self._noise(res, run_dir)
        self._monte_carlo(res, run_dir, short, vcmb, vcmt, cmrr)
        return res

    def _stress(self, res, run_dir, params, records):
        """Oxide stress of every FET over the three transients; forward bias of every isolated p-well: each FET
        as the deck simulated it, read at its own terminals (after layout the extracted ones: SamplerLab)."""
        ports, devices, names = self.simulated_devices(run_dir, params)
        port_map = {p: p for p in ports}
        worst, forward, per_device = (0.0, ""), (float("-inf"), ""), {}
        for w in records:
            volts = {}

            def v(node):
                name = netlist.instance_node(node, ports, "x1", port_map)
                if name == "vss":
                    return np.zeros_like(w["time"])
                if name not in volts:
                    volts[name] = w[f"v({name})"]
                return volts[name]
            for dev in filter(netlist.is_fet, devices):
                d, g, s, b = (v(n) for n in dev.pins)
                label = netlist.device_label(dev.name, names[dev.name])
                if "nfet" in dev.model and netlist.net_of(dev.pins[3]) != "vss":
                    fb = measure.forward_bias_v(b, [d, s])
                    if fb > forward[0]:
                        forward = (fb, label)
                for key, value in measure.oxide_stress(g, d, s, b).items():
                    entry = per_device.setdefault(names[dev.name], {"vgs": 0.0, "vgd": 0.0, "vgb": 0.0})
                    entry[key] = max(entry[key], value)
                    if value > worst[0]:
                        worst = (value, f"{label} {key}")
        res.figures["gate_stress_v"] = worst[0]
        res.extras["gate_stress_v"] = {"device": worst[1]}
        res.data["stress"] = per_device
        if forward[1]:
            res.figures["well_forward_bias_v"] = forward[0]
            res.extras["well_forward_bias_v"] = {"device": forward[1]}

    @staticmethod
    def _noise(res, run_dir):
        parts, tops = {}, {}
        for name in ("hold", "tie_p", "tie_m"):
            spec = waves.read(run_dir / f"noise_{name}.raw")
            f, psd = np.real(spec["frequency"]), np.abs(spec["onoise_spectrum"]) ** 2
            tops[name] = noise_band_top(f, psd)
            parts[name] = noise.rms_up_to(f, measure.integrated_noise(f, psd), tops[name])
        sampled2 = parts["tie_p"] ** 2 + parts["tie_m"] ** 2
        total = math.sqrt(sampled2 + parts["hold"] ** 2)
        res.figures["noise_c_equiv_ff"] = 2e15 * measure.BOLTZMANN * measure.T_ROOM / total ** 2 \
            if math.isfinite(total) and total > 0 else float("nan")
        res.extras["noise_c_equiv_ff"] = {"v_total_uv": round(1e6 * total, 1),
                                          "v_sampled_uv": round(1e6 * math.sqrt(sampled2), 1),
                                          "v_hold_uv": round(1e6 * parts["hold"], 1),
                                          "band_top_ghz": ", ".join(f"{k} {v / 1e9:.4g}" for k, v in tops.items())}

    @staticmethod
    def _monte_carlo(res, run_dir, short, vcmb, vcmt, cmrr_nominal):
        plan = mc_plan(block().vcm)
        seeds = SEEDS_SHORT if short else SEEDS_FULL
        dm, cm = [], []
        for seed in seeds:
            w = waves.read(run_dir / f"mc_{seed}.raw")
            hp = held_level_values(w["time"], w["v(outp)"], plan["cm_idx"])
            hm = held_level_values(w["time"], w["v(outm)"], plan["cm_idx"])
            levels = np.array([plan["periods"][k][0] for k in plan["cm_idx"]])
            dm.append(hp - hm)
            cm.append((hp + hm) / 2 - (vcmt + vcmb - levels))
        dm, cm = np.array(dm), np.array(cm)
        stats = [measure.mean_plus_3sigma(dm[:, j]) for j in range(dm.shape[1])]
        j = measure.largest_abs_index([s[0] for s in stats])
        res.figures["pedestal_mc_mean_3sigma_mv"] = 1e3 * stats[j][0]
        res.extras["pedestal_mc_mean_3sigma_mv"] = {"seeds": len(seeds), "mean_mv": round(1e3 * stats[j][1], 4),
                                                    "sigma_mv": round(1e3 * stats[j][2], 4)}
        mc_cmrr = [pedestal_cmrr_db(float(cm[:, k].mean()), stats[k][0]) for k in range(dm.shape[1])]
        res.figures["pedestal_cmrr_db"] = worst_cmrr_db(cmrr_nominal, mc_cmrr)
        res.extras["pedestal_cmrr_db"] = {"nominal_db": round(worst_cmrr_db(cmrr_nominal, []), 2),
                                          "mc_db": round(worst_cmrr_db([], mc_cmrr), 2),
                                          "ped_cm_mv": round(1e3 * float(cm[:, 1].mean()), 3)}
        res.data.update(mc_dm=dm, mc_cm=cm)

    def plots(self, params, results, out_dir):
        ok = {c: r.data for c, r in results.items() if "held" in r.data}
        if not ok:
            return []
        corner, first = next(iter(ok.items()))
        out = [plots.spectra({f"differential, {corner}": first["held"], f"side p alone, {corner}": first["held_p"]},
                             first["plan"], out_dir / "spectrum.png")]
        mc = {c: d for c, d in ok.items() if "mc_dm" in d}
        if mc:
            c0, d0 = next(iter(mc.items()))
            out.append(plots.histogram(1e3 * d0["mc_dm"].ravel(), out_dir / "pedestal_mc.png",
                                       "differential pedestal at zero differential input (mV)",
                                       f"Monte Carlo, {len(d0['mc_dm'])} seeds x 3 levels, {c0}",
                                       limit=row_spec(self, "pedestal_mc_mean_3sigma_mv").limit,
                                       counted="held values"))
        return out

    def notes_md(self, params, results):
        lines = ["## Pedestal per level (nominal deck; graded figures above)", "",
                 "| condition | level (V) | common-mode pedestal (mV) | differential pedestal (mV) |", "|---|---|---|---|"]
        for c, r in results.items():
            d = r.data
            for lv, cm, dm in zip(d.get("levels", []), d.get("ped_cm", []), d.get("ped_dm", [])):
                lines.append(f"| {c} | {lv:.2f} | {1e3 * cm:.3f} | {1e3 * dm:.3g} |")
        lines += ["", "Input common-mode rejection (both inputs 1.0 -> 2.0 V; shown, not graded): " +
                  ", ".join(f"{c} {r.data['input_cmrr_db']:.1f} dB" for c, r in results.items()
                            if "input_cmrr_db" in r.data)]
        first = next(((c, r.data) for c, r in results.items() if "stress" in r.data), None)
        if first:
            c, d = first
            lines += ["", f"## Oxide stress per device ({c}; rating {row_spec(self, 'gate_stress_v').limit:g} V)", "",
                      "| device | max abs Vgs (V) | max abs Vgd (V) | max abs Vgb (V) |", "|---|---|---|---|"]
            for name, s in sorted(d["stress"].items()):
                lines.append(f"| {name} | {s['vgs']:.2f} | {s['vgd']:.2f} | {s['vgb']:.2f} |")
        return "\n".join(lines)


LAB = Lab8()
