"""Lab 4: the bootstrapped switch. SFDR, Ron flatness, settling, pedestal (and the pseudo-differential pair's
Monte Carlo), hold feedthrough, oxide stress and the forward bias of the isolated well.

The benches serve any bootstrapped-sampler block with the ports `in out clk clkb vdd vss` (blocks/<name>/,
lodge.blocks): the lab names its block, and the block gives the schematic, the supply and the input span.
Lab 9 is this lab with the 1.8 V thin-oxide block."""
import threading
from pathlib import Path

import numpy as np

from .. import blocks, measure, netlist, plots, waves
from ..errors import LodgeError
from ..render import render_string
from ..spec import row_spec
from . import CornerResult, SamplerLab
from .timing import (PERIOD_NS, clock_context, fft_plan, held_level_values, sampling_instant_ns,
                     staircase_pwl)

PROBE_A = 100e-6  # lab 4's Ron probe: the frozen definition's 100 uA (x ~400 ohm = 40 mV, small beside the 2 V span)
PROBE_FROM_NS, PROBE_TO_NS = 30.0, 50.0  # within the track phase (10..60 ns), clear of both edges
PRIME_PERIODS = 2  # the boost capacitor starts empty: two periods to charge it
MAX_STEP_NS = 0.2
FEEDTHROUGH_PERIODS = 5  # input periods in hold; the figure is read over the last FEEDTHROUGH_READ of them
FEEDTHROUGH_READ = 3
CHGTOL = 1e-14  # ngspice's default. The lab's 1e-16 stopped the switched-bulk booster at clock edges, and 1e-15
# stopped the planted tied-bulk design ("timestep too small" at a sampling edge); 1e-15 against 1e-14 on the
# reference at tt: 0.09 dB SFDR, 0.003 % Ron, 0.008 mV pedestal (hand analysis section 10.9)
STARTUP_NS = PERIOD_NS  # junction bias is graded after the first period (the run starts from a DC point)
MC_SEEDS_SHORT = tuple(range(1, 9))  # the pair's Monte Carlo: fixed seeds, eight in CI ...
MC_SEEDS_FULL = tuple(range(1, 31))  # ... thirty in the full form (the same first eight)


def static_plan(short: bool, span: tuple) -> dict:
    """Input per period of the static bench: priming, two full-scale steps (settling), then DC levels with
    a probe current (Ron) and a held value (pedestal): 9 levels over the span (5 in the short form)."""
    lo, hi = span
    levels = [round(float(v), 4) for v in np.linspace(lo, hi, 5 if short else 9)]
    periods = [lo] * PRIME_PERIODS + [hi, lo] + levels
    return {"periods": periods, "settle_periods": [PRIME_PERIODS, PRIME_PERIODS + 1],
            "level_periods": list(range(PRIME_PERIODS + 2, len(periods))), "levels": levels}


def mc_plan(span: tuple, vcm: float) -> dict:
    """The pair's Monte Carlo input: two priming periods, then the bottom, centre and top of the span."""
    levels = [span[0], vcm, span[1]]
    periods = [span[0]] * PRIME_PERIODS + levels
    return {"periods": periods, "level_periods": list(range(PRIME_PERIODS, len(periods))), "levels": levels}


def _probe_pwl(plan, probe_a: float):
    pts = [(0.0, 0.0)]
    for k in plan["level_periods"]:
        t0, t1 = k * PERIOD_NS + PROBE_FROM_NS, k * PERIOD_NS + PROBE_TO_NS
        pts += [(t0, 0.0), (t0 + 0.5, probe_a), (t1, probe_a), (t1 + 0.5, 0.0)]
    return pts


_WRITER_LOCK = threading.Lock()


class Lab4(SamplerLab):
    id, folder, title = "lab4", "lab4_bootstrap", "Bootstrapped sampling switch"
    block_name = "bootstrap33"
    benches = ("static", "fft", "feedthrough", "montecarlo")
    chgtol = CHGTOL  # a block's lab may give its own, with its reason
    probe_a = PROBE_A  # the Ron probe of the lab's ron_variation_pct row (tests/test_pinned.py reads it there)

    @property
    def block(self) -> blocks.Block:
        return blocks.get(self.block_name)

    def sampler_text(self, params: dict) -> str:
        """The sampler subcircuit exactly as the benches simulate it (also the LVS schematic)."""
        return self.block.schematic_text(params)

    def well_geometry(self, params: dict) -> dict | None:
        """The isolation's junction areas from the block's layout writer (None: the block has no isolated well
        or no writer that computes it; its benches then carry no junction lines). Under a lock: conditions
        render in parallel threads, and a thread that found the writer's module half-loaded by another (it is
        in sys.modules before its body has run) read no well_geometry and rendered a bench without junctions."""
        with _WRITER_LOCK:
            try:
                writer = blocks.layout_module(self.block_name)
            except LodgeError:
                return None
            fn = getattr(writer, "well_geometry", None)
            return fn(params) if fn else None

    @property
    def sampler_subckt(self) -> str:
        return self.block.subckt

    def context(self, params, corner, short):
        plan = fft_plan(short)
        blk = self.block
        splan = static_plan(short, blk.span)
        mplan = mc_plan(blk.span, blk.vcm)
        return {"lab_title": f"{self.title} ({blk.title})", "vcm": blk.vcm, "amp": blk.amplitude, "fin_hz": plan.fin_hz,
                "block_template": blk.template, "sz": blk.sizes(params),
                "stair_pwl": staircase_pwl(splan["periods"]), "probe_pwl": _probe_pwl(splan, self.probe_a),
                "static_stop_ns": len(splan["periods"]) * PERIOD_NS + 10.0, "fft_stop_ns": plan.stop_ns,
                "feedthrough_stop_ns": FEEDTHROUGH_PERIODS * 1e9 / plan.fin_hz,
                "mc_pwl": staircase_pwl(mplan["periods"]), "mc_stop_ns": len(mplan["periods"]) * PERIOD_NS + 10.0,
                "seeds": MC_SEEDS_SHORT if short else MC_SEEDS_FULL, "well_geo": self.well_geometry(params),
                "chgtol": self.chgtol, "tran_step_ns": 1, "max_step_ns": MAX_STEP_NS,
                "saved": self.saved_text(params),
                "t": clock_context(params["clk_rise_ns"], params["clk_fall_ns"])}

    def measure(self, run_dir, params, corner, short):
        res = CornerResult()
        st = waves.read(run_dir / "static.raw")
        t, out = st["time"], st["v(out)"]
        lo, hi = span = self.block.span
        splan = static_plan(short, span)
        fall_s = params["clk_fall_ns"] * 1e-9
        # Settling: the two full-scale steps, error when the sampling edge starts to fall.
        errs = [measure.settling_error(t, out, sampling_instant_ns(k) * 1e-9 - fall_s / 2, splan["periods"][k])
                for k in splan["settle_periods"]]
        res.figures["settling_error_mv"] = 1e3 * max(errs)
        # Ron: drop across the switch with and without the probe current, late in each level's track phase.
        ron = []
        for k in splan["level_periods"]:
            v_before = np.interp((k * PERIOD_NS + PROBE_FROM_NS - 1.0) * 1e-9, t, out)
            v_during = np.interp((k * PERIOD_NS + PROBE_TO_NS - 1.0) * 1e-9, t, out)
            ron.append((v_before - v_during) / self.probe_a)
        levels = np.array(splan["levels"])
        ron = np.array(ron)
        ped = held_level_values(t, out, splan["level_periods"]) - levels
        res.figures["ron_variation_pct"] = measure.ron_variation_pct(levels, ron, lo, hi)
        # The specification's pedestal: the largest |held - input| over the levels, signed values beside it;
        # its departure from the straight line through the end points is the extra row beside it.
        worst = measure.largest_abs_index(ped)
        res.figures["pedestal_mv"] = 1e3 * abs(ped[worst])
        res.extras["pedestal_mv"] = {"level_v": float(levels[worst]),
                                     "signed_mv_at_v": ", ".join(f"{1e3 * p:+.3f} at {v:g}" for v, p in zip(levels, ped))}
        res.figures["pedestal_nonlinearity_mv"] = 1e3 * measure.endpoint_nonlinearity(levels, ped)
        res.data.update(levels=levels, ron=ron, pedestal=ped)

        fft = waves.read(run_dir / "fft.raw")
        plan = fft_plan(short)
        held = measure.sample_at(fft["time"], fft["v(out)"], np.array(plan.held_times_s()))
        metrics = measure.spectral_metrics(held, plan.m)
        res.figures["sfdr_db"] = metrics["sfdr_db"]
        res.data.update(held=held, plan=plan, metrics=metrics)

        ft = waves.read(run_dir / "feedthrough.raw")
        t_from = ft["time"][-1] - FEEDTHROUGH_READ / plan.fin_hz
        raw_pp = measure.hold_feedthrough_pp(ft["time"], ft["v(out)"], plan.fin_hz, FEEDTHROUGH_READ)
        pp, droop = measure.detrended_pp(ft["time"], ft["v(out)"], t_from, plan.fin_hz)
        res.figures["hold_feedthrough_mv"] = 1e3 * pp
        res.extras["hold_feedthrough_mv"] = {"raw_pp_mv": round(1e3 * raw_pp, 6),
                                             "droop_mv_per_us": round(1e-3 * droop, 6)}

        self._stress_and_bias(res, run_dir, params, {"static": st, "fft": fft, "feedthrough": ft})
        self._monte_carlo(res, run_dir, short)
        # Gate against input over one track phase of the FFT record, for the plot.
        k0 = plan.skip
        win = (fft["time"] >= k0 * PERIOD_NS * 1e-9) & (fft["time"] <= (k0 + 3) * PERIOD_NS * 1e-9)
        res.data["gate_wave"] = {n: fft[f"v({n})"][win] for n in ("in", "x1.gate", "out", "clk")}
        res.data["gate_wave"]["time"] = fft["time"][win]
        return res

    def _stress_and_bias(self, res: CornerResult, run_dir: Path, params: dict, records: dict):
        """Oxide stress of every device over every bench (all of each record), and the forward bias of every
        junction of the isolated p-well (each n diffusion in it; the well over the deep n-well on vdd) and of
        every n-well (each p diffusion in it) after the first period: each FET as the deck simulated it, read
        at its own terminals (after layout the extracted ones: SamplerLab)."""
        ports, devices, names = self.simulated_devices(run_dir, params)
        port_map = {p: p for p in ports}
        node = lambda w, n: w[f"v({netlist.instance_node(n, ports, 'x1', port_map)})"]  # noqa: E731
        worst = {"vgs": (0.0, ""), "vgd": (0.0, ""), "vgb": (0.0, "")}
        per_device = {}
        junctions = []  # (group, label, anode, cathode)
        iso_wells = set()
        for dev in filter(netlist.is_fet, devices):
            d, g, s, b = dev.pins
            label = netlist.device_label(dev.name, names[dev.name])
            if "nfet" in dev.model and netlist.net_of(b) != "vss":
                junctions += [("pwell", f"{label} bulk {b} -> drain {d}", b, d),
                              ("pwell", f"{label} bulk {b} -> source {s}", b, s)]
                iso_wells.add(netlist.net_of(b))
            elif "pfet" in dev.model:
                junctions += [("nwell", f"{label} drain {d} -> well {b}", d, b),
                              ("nwell", f"{label} source {s} -> well {b}", s, b)]
        if "XDPW" in self.junction_text(params):  # the deep n-well on vdd holds the isolated wells; its diode
            # sits on each well's label point (the bench's line), so it is read there
            junctions += [("pwell", f"well {w} -> deep n-well (vdd)", w, "vdd") for w in sorted(iso_wells)]
        bias = {}
        for bench, w in records.items():
            for dev in filter(netlist.is_fet, devices):
                d, g, s, b = (node(w, n) for n in dev.pins)
                for key, value in measure.oxide_stress(g, d, s, b).items():
                    per_device.setdefault(names[dev.name], {}).setdefault(key, 0.0)
                    per_device[names[dev.name]][key] = max(per_device[names[dev.name]][key], value)
                    if value > worst[key][0]:
                        worst[key] = (value, netlist.device_label(dev.name, names[dev.name]))
            for group, label, anode, cathode in junctions:
                v, at = measure.junction_forward_bias(node(w, anode), node(w, cathode), w["time"], STARTUP_NS * 1e-9)
                if group not in bias or v > bias[group][0]:
                    phase = "track" if np.interp(at, w["time"], w["v(clk)"]) > 0.5 * np.max(w["v(vdd)"]) else "hold"
                    bias[group] = (v, {"junction": label, "bench": bench, "time_ns": round(at * 1e9, 2),
                                       "phase": phase})
        res.data["stress"] = per_device
        for key, (value, name) in worst.items():
            res.figures[f"gate_stress_{key}_v"] = value
            res.extras[f"gate_stress_{key}_v"] = {"device": name}
        if "pwell" in bias:
            res.figures["well_forward_bias_v"] = bias["pwell"][0]
            res.extras["well_forward_bias_v"] = bias["pwell"][1]
        if "nwell" in bias:  # shown, not graded: spec/unmet.yaml (the booster's n-well at the start of hold)
            res.data["nwell_forward_bias"] = (bias["nwell"][0], bias["nwell"][1])

    def _monte_carlo(self, res: CornerResult, run_dir: Path, short: bool):
        """Pseudo-differential pair: both halves sample the same levels (so the nominal difference is zero and
        what is left is mismatch); |mean| + 3 sigma of the difference of the held values over the seeds, at
        the level where it is largest."""
        blk = self.block
        mplan = mc_plan(blk.span, blk.vcm)
        seeds = MC_SEEDS_SHORT if short else MC_SEEDS_FULL
        diff = []
        for seed in seeds:
            w = waves.read(run_dir / f"mc_{seed}.raw")
            diff.append(held_level_values(w["time"], w["v(out)"], mplan["level_periods"])
                        - held_level_values(w["time"], w["v(outm)"], mplan["level_periods"]))
        diff = np.array(diff)
        stats = [measure.mean_plus_3sigma(diff[:, j]) for j in range(len(mplan["levels"]))]
        j = measure.largest_abs_index([s[0] for s in stats])  # |mean| + 3 sigma: never negative
        res.figures["pedestal_mc_mean_3sigma_mv"] = 1e3 * stats[j][0]
        res.extras["pedestal_mc_mean_3sigma_mv"] = {"level_v": mplan["levels"][j], "mean_mv": round(1e3 * stats[j][1], 6),
                                                    "sigma_mv": round(1e3 * stats[j][2], 6), "seeds": len(seeds)}

    def junction_text(self, params: dict) -> str:
        """The bench's junction lines for this parameter file ('' when the block has none)."""
        geo = self.well_geometry(params)
        if not geo:
            return ""
        tpl = (f"{{% import '{self.block.template}' as blk %}}"
               "{{ blk.sampler_junctions(sz, geo) if blk.sampler_junctions is defined else '' }}")
        return render_string(tpl, {"sz": self.block.sizes(params), "geo": geo})

    def plots(self, params, results, out_dir):
        ok = {c: r.data for c, r in results.items() if "ron" in r.data}
        if not ok:
            return []
        out = [plots.ron_curves({c: (d["levels"], d["ron"]) for c, d in ok.items()}, out_dir / "ron_vs_vin.png",
                                span=self.block.span, title=f"{self.block.title}: Ron(Vin), track mode")]
        corner, first = next(iter(ok.items()))
        out.append(plots.spectra({f"bootstrapped, {corner}": first["held"]}, first["plan"], out_dir / "spectrum.png"))
        gw = first["gate_wave"]
        out.append(plots.xy({"input": (gw["time"] * 1e9, gw["in"]), "bootstrapped gate": (gw["time"] * 1e9, gw["x1.gate"]),
                             "hold node": (gw["time"] * 1e9, gw["out"]), "clock": (gw["time"] * 1e9, gw["clk"])},
                            out_dir / "gate_vs_input.png", "time (ns)", "V",
                            f"Gate against input, three periods ({corner})", markers=False,
                            hlines={f"gate_stress limit {row_spec(self, 'gate_stress_vgs_v').limit:g} V":
                                    row_spec(self, "gate_stress_vgs_v").limit}))  # the limit line from the spec
        return out

    def notes_md(self, params, results):
        lines = ["## Pedestal and Ron at each DC level (shown, the graded figures are above)", "",
                 "| corner | Vin (V) | Ron (ohm) | pedestal (mV) |", "|---|---|---|---|"]
        for c, r in results.items():
            d = r.data
            if "ron" not in d:
                continue
            for v, ron, ped in zip(d["levels"], d["ron"], d["pedestal"]):
                lines.append(f"| {c} | {v:.2f} | {ron:.1f} | {1e3 * ped:.2f} |")
        first = next((r.data for r in results.values() if "stress" in r.data), None)
        if first:
            corner = next(c for c, r in results.items() if "stress" in r.data)
            lines += ["", f"## Oxide stress per device ({corner}, every bench; rating {row_spec(self, 'gate_stress_vgs_v').limit:g} V)", "",
                      "| device | max abs Vgs (V) | max abs Vgd (V) | max abs Vgb (V) |", "|---|---|---|---|"]
            for name, st in first["stress"].items():
                lines.append(f"| {name} | {st['vgs']:.2f} | {st['vgd']:.2f} | {st['vgb']:.2f} |")
        nw = {c: r.data["nwell_forward_bias"] for c, r in results.items() if "nwell_forward_bias" in r.data}
        if nw:
            lines += ["", "## Forward bias of the booster's n-well (shown, not graded: spec/unmet.yaml; limit 0.3 V as "
                      "the isolated well's row)", "", "| condition | largest V(p+) - V(n-well) (V) | junction | where |",
                      "|---|---|---|---|"]
            for c, (v, at) in nw.items():
                lines.append(f"| {c} | {v:.3f} | {at['junction']} | {at['bench']} {at['time_ns']} ns, {at['phase']} |")
        lines += ["", "The pedestal row grades the largest |held - input| over the levels (the specification's "
                  "definition); the nonlinearity row beside it grades its departure from the straight line "
                  "through its end points, the part an offset and gain calibration would not remove."]
        return "\n".join(lines)


LAB = Lab4()
