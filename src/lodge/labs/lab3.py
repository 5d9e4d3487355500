"""Lab 3: charge injection and clock feedthrough, with dummy switches, and the Monte Carlo of pedestal."""
import numpy as np

from .. import measure, plots, waves
from . import CornerResult, Lab
from ..spec import row_spec
from .timing import VCM, clock_context, held_level_values, mim_side_um, sampling_instant_ns, staircase_pwl

LEVELS = (0.5, 1.0, 1.5, 2.0, 2.5)
PRIME = 1  # one period before the first level (the clocks start in track)
MC_LEVELS = (0.5, 1.5, 2.5)  # input of the pair's P half; the M half holds 2 VCM - L (antiphase)
SEEDS_FULL = tuple(range(1, 31))  # 30 fixed seeds
SEEDS_SHORT = (1, 2, 3, 4, 5, 6, 7, 8)  # CI: the first eight of the same seeds
FT_BEFORE_NS, FT_AFTER_NS = 5.0, 40.0  # feedthrough step: hold node before the sampling edge and into hold
MAX_STEP_NS = 0.2


def _periods(levels):
    return [levels[0]] * PRIME + list(levels)


def mc_inputs() -> tuple[np.ndarray, np.ndarray]:
    """The pair's DC inputs at each Monte Carlo level: P at L, M at 2 VCM - L."""
    p = np.array(MC_LEVELS)
    return p, 2 * VCM - p


def differential_pedestal(held_p, held_m, in_p, in_m):
    """(held_p - held_m) - (in_p - in_m): what the pair adds to the differential signal."""
    return (np.asarray(held_p) - np.asarray(held_m)) - (np.asarray(in_p) - np.asarray(in_m))


class Lab3(Lab):
    id, folder, title = "lab3", "lab3_injection", "Charge injection and clock feedthrough with dummy switches"
    benches = ("nominal", "montecarlo")

    def context(self, params, corner, short):
        lev = _periods(LEVELS)
        mc_p, mc_m = (_periods(list(x)) for x in mc_inputs())
        return {"ch_side_um": mim_side_um(params["c_hold_pf"]),
                "stair_pwl": staircase_pwl(lev), "mc_pwl_p": staircase_pwl(mc_p), "mc_pwl_m": staircase_pwl(mc_m),
                "nominal_stop_ns": len(lev) * 100.0 + 10.0, "mc_stop_ns": len(mc_p) * 100.0 + 10.0,
                "seeds": SEEDS_SHORT if short else SEEDS_FULL, "tran_step_ns": 1, "max_step_ns": MAX_STEP_NS,
                "t": clock_context(params["clk_rise_ns"], params["clk_fall_ns"])}

    def measure(self, run_dir, params, corner, short):
        res = CornerResult()
        nom = waves.read(run_dir / "nominal.raw")
        t = nom["time"]
        idx = list(range(PRIME, PRIME + len(LEVELS)))
        levels = np.array(LEVELS)
        ped = held_level_values(t, nom["v(out_l)"], idx) - levels
        ped_nd = held_level_values(t, nom["v(out_nd)"], idx) - levels
        res.figures["pedestal_mv"] = 1e3 * measure.peak_abs(ped)
        # Clock feedthrough: the step each off device (with its dummy) puts on its hold node at a sampling edge.
        k = PRIME
        ft = {}
        for name, node in (("nmos", "v(out_fn)"), ("pmos", "v(out_fp)"), ("nmos_alone", "v(out_fn0)"),
                           ("pmos_alone", "v(out_fp0)")):
            before = np.interp((sampling_instant_ns(k) - FT_BEFORE_NS) * 1e-9, t, nom[node])
            after = np.interp((sampling_instant_ns(k) + FT_AFTER_NS) * 1e-9, t, nom[node])
            ft[name] = after - before
        res.data.update(levels=levels, pedestal=ped, pedestal_no_dummy=ped_nd, feedthrough=ft)

        # Monte Carlo: differential pedestal of the pair (halves in antiphase) at each level, per seed.
        seeds = SEEDS_SHORT if short else SEEDS_FULL
        mc_idx = list(range(PRIME, PRIME + len(MC_LEVELS)))
        in_p, in_m = mc_inputs()
        diff = []
        for seed in seeds:
            w = waves.read(run_dir / f"mc_{seed}.raw")
            held_p = held_level_values(w["time"], w["v(out_p)"], mc_idx)
            held_m = held_level_values(w["time"], w["v(out_m)"], mc_idx)
            diff.append(differential_pedestal(held_p, held_m, in_p, in_m))
        diff = np.array(diff)  # seeds x levels, V
        stats = [measure.mean_plus_3sigma(diff[:, j]) for j in range(len(MC_LEVELS))]
        worst = measure.largest_abs_index([s[0] for s in stats])
        res.figures["pedestal_mc_mean_3sigma_mv"] = 1e3 * stats[worst][0]
        res.extras["pedestal_mc_mean_3sigma_mv"] = {
            "level_v": MC_LEVELS[worst], "level_m_v": round(float(in_m[worst]), 6), "mean_mv": round(1e3 * stats[worst][1], 6),
            "sigma_mv": round(1e3 * stats[worst][2], 6), "seeds": len(seeds),
            "worst_seed": int(seeds[int(np.argmax(np.abs(diff[:, worst])))])}
        res.data.update(mc_diff=diff, mc_stats=stats, seeds=seeds)
        return res

    def plots(self, params, results, out_dir):
        ok = {c: r.data for c, r in results.items() if "pedestal" in r.data}
        if not ok:
            return []
        ped, mc = row_spec(self, "pedestal_mv"), row_spec(self, "pedestal_mc_mean_3sigma_mv")
        curves = {f"with dummies, {c}": (d["levels"], 1e3 * d["pedestal"]) for c, d in ok.items()}
        curves |= {f"no dummies, {c}": (d["levels"], 1e3 * d["pedestal_no_dummy"]) for c, d in ok.items()}
        out = [plots.xy(curves, out_dir / "pedestal_vs_vin.png", "Vin (V)", "pedestal (mV)",
                        "Pedestal against input level (graded: with dummies)",
                        hlines={f"pedestal_mv limit +{ped.limit:g} {ped.unit}": ped.limit,
                                f"pedestal_mv limit -{ped.limit:g} {ped.unit}": -ped.limit})]
        worst = {}
        for c, d in ok.items():
            j = measure.largest_abs_index([s[0] for s in d["mc_stats"]])
            worst[f"{c}, P at {MC_LEVELS[j]:g} V"] = 1e3 * d["mc_diff"][:, j]
        out.append(plots.histogram(worst, out_dir / "mc_histogram.png",
                                   "differential pedestal (held_p - held_m) - (in_p - in_m) (mV)",
                                   "Pseudo-differential pair in antiphase, worst level of each condition",
                                   limit=mc.limit, counted="seeds", limit_label=f"|mean| + 3 sigma limit ({mc.unit})"))
        return out

    def notes_md(self, params, results):
        lines = ["## Measured figures (shown; the graded rows are above)", "",
                 "| corner | Vin (V) | pedestal with dummies (mV) | without dummies (mV) |", "|---|---|---|---|"]
        extra = ["", "| corner | signal-dependent part, max - min (mV) | clock feedthrough NMOS+dummy (mV) | "
                 "PMOS+dummy (mV) | NMOS alone (mV) | PMOS alone (mV) | MC mean (mV) | MC sigma (mV) |",
                 "|---|---|---|---|---|---|---|---|"]
        for c, r in results.items():
            d = r.data
            if "pedestal" not in d:
                continue
            for v, p, q in zip(d["levels"], d["pedestal"], d["pedestal_no_dummy"]):
                lines.append(f"| {c} | {v:.1f} | {1e3 * p:.3f} | {1e3 * q:.3f} |")
            j = measure.largest_abs_index([s[0] for s in d["mc_stats"]])
            extra.append(f"| {c} | {1e3 * np.ptp(d['pedestal']):.3f} | {1e3 * d['feedthrough']['nmos']:.3f} | "
                         f"{1e3 * d['feedthrough']['pmos']:.3f} | {1e3 * d['feedthrough']['nmos_alone']:.3f} | "
                         f"{1e3 * d['feedthrough']['pmos_alone']:.3f} | {1e3 * d['mc_stats'][j][1]:.4f} | "
                         f"{1e3 * d['mc_stats'][j][2]:.4f} |")
        return "\n".join(lines + extra)


LAB = Lab3()
