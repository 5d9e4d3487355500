"""Lab 8: the fully differential bottom-plate sampler. Its measurement functions on synthetic numbers, the
schematic's reuse of block bootstrap33's switch, the bench's clock phases, the layout writer (no tools); then
the reference and every planted answer through `lodge grade` (sim) and the layout with its planted faults
through `lodge layout` (layout).

CI budget (2 cores): the reference at every condition of the short form, each planted answer at tt, the
layout reference at every condition of the short form, each planted layout fault at tt (the faults DRC or
LVS catch need no post-layout simulation; the cut-spacing fault is DRC's). Identical decks come from the
measurement cache: the layout flow's pre-layout runs are the grade's."""
import math
import re

import numpy as np
import pytest
import yaml

import patched
from conftest import assert_caught, assert_reference
from lodge import blocks
from lodge.errors import LodgeError
from lodge.labs import lab8
from lodge.layout import flow
from lodge.params import load_params
from lodge.paths import CASES, REPO
from lodge.render import render

LAB = lab8.LAB
OUT = REPO / "build" / "test" / "lab8"
BLOCK = blocks.layout_module(LAB.block_name)
PLANTED = [(p["case"], p["row"]) for p in yaml.safe_load((CASES / "planted.yaml").read_text()) if p["lab"] == "lab8"]
CIRCUIT_CASES = sorted({c for c, _ in PLANTED if not c.startswith("wrong_layout_")})
LAYOUT_CASES = sorted({c for c, _ in PLANTED if c.startswith("wrong_layout_")})
POST_ROWS = {flow.POST + r["figure"] for r in LAB.row_data()}
_cache = {}


def params(name="reference", layout=False, **over):
    schema = LAB.layout_param_schema() if layout else LAB.param_schema()
    return {**load_params(schema, CASES / "lab8" / f"{name}.yaml"), **over}


def graded(name, corners=None):
    from lodge.grade import grade
    key = ("grade", name, corners)
    if key not in _cache:
        _cache[key] = grade("lab8", CASES / "lab8" / f"{name}.yaml", list(corners) if corners else None, True,
                            OUT / name, feedback="instructor")
    return _cache[key]


def graded_together(names, corners):
    """Grade several one-condition files at once (one ngspice each, three at most): on two cores the planted
    answers then take the time of two of them, not three."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=3) as pool:
        list(pool.map(lambda n: graded(n, corners), names))


def laid_out(name, corners=None):
    """The layout flow on a parameter file, or on a patched copy for a planted layout fault (<name>.patch)."""
    key = ("layout", name, corners)
    if key not in _cache:
        if patched.patch_path("lab8", name).exists():
            # every layout fault is caught by DRC or LVS: a checks-only run (no bench)
            _cache[key] = patched.run("lab8", name, "layout", list(corners or LAB.conditions.names(True)),
                                      simulate=False)
        else:  # the CI summary reads the layout reference under layout_<name>
            _cache[key] = flow.layout("lab8", CASES / "lab8" / f"{name}.yaml", list(corners) if corners else None,
                                      True, OUT / f"layout_{name}")
    return _cache[key]


def failed(report) -> set:
    return {r.figure for r in report.rows if not r.passed}


# ---------------------------------------------------------------- measurement functions, known answers
def test_the_graded_cmrr_is_the_least_of_nominal_and_monte_carlo_in_either_order():
    """pedestal_cmrr_db picks the worst (least) CMRR over every level of both benches: the nominal deck's
    139-165 dB against the Monte Carlo's 37-43 dB (the reference's values) gives the Monte Carlo's least, and a
    nominal level below the Monte Carlo's gives that level, whatever the order of levels."""
    nominal, mc = [165.2, 139.4, 150.0], [43.1, 37.6, 40.45]
    for a, b in ((nominal, mc), (nominal[::-1], mc[::-1])):
        assert lab8.worst_cmrr_db(a, b) == 37.6
    for a, b in (([25.0, 139.4], mc), ([139.4, 25.0], mc[::-1])):
        assert lab8.worst_cmrr_db(a, b) == 25.0
    assert lab8.worst_cmrr_db(nominal, []) == 139.4 and lab8.worst_cmrr_db([], mc) == 37.6
    assert lab8.worst_cmrr_db([math.inf, 50.0], [60.0]) == 50.0  # a perfectly symmetric level is the best


def test_pedestal_cmrr_is_common_over_differential_in_db():
    assert lab8.pedestal_cmrr_db(-12e-3, 0.1e-3) == pytest.approx(20 * math.log10(120))
    assert lab8.pedestal_cmrr_db(12e-3, -1.2e-3) == pytest.approx(20.0)
    assert lab8.pedestal_cmrr_db(-12e-3, 0.0) == math.inf  # a perfectly symmetric deck
    assert lab8.pedestal_cmrr_db(0.0, 1e-3) == -math.inf


def _lorentzian(f, fc, s0=4e-17):
    return s0 / (1 + (f / fc) ** 2)


def test_noise_band_reaches_past_a_fast_networks_pole():
    """A spectrum is integrated to 10 GHz, or to 20 times its own corner where that is higher: a hold network at
    460 MHz (the reference) keeps the 10 GHz band; one at 5 GHz (10 fF of top plate) is carried to 100 GHz, where
    its integral is 97 % of the power kT/C gives (2/pi atan 20), against 87 % at 10 GHz. Flicker below 1 MHz
    does not move the corner."""
    from lodge import measure, noise
    f = np.logspace(3, 13, 201)
    for fc, top in ((4.6e8, 1e10), (5e9, 1e11)):
        psd = _lorentzian(f, fc) + 4e-13 / f  # white plus a flicker part (corner 10 kHz) that fades by 1 MHz
        assert lab8.noise_band_top(f, psd) == pytest.approx(top, rel=0.02)
        total2 = 4e-17 * fc * math.pi / 2  # the Lorentzian's whole power
        v = noise.rms_up_to(f, measure.integrated_noise(f, _lorentzian(f, fc)), lab8.noise_band_top(f, psd))
        assert v ** 2 / total2 == pytest.approx(2 / math.pi * math.atan(top / fc), rel=0.01)
        assert v ** 2 / total2 > 0.96
    with pytest.raises(lab8.BenchError):  # a corner past the sweep's twentieth: the sweep must reach further
        lab8.noise_band_top(f[:160], _lorentzian(f[:160], 5e9))  # the sweep ends at 89 GHz


def test_gain_error_of_a_fitted_line():
    vd = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    assert lab8.gain_error_pct(vd, -0.9954 * vd + 3e-3) == pytest.approx(0.46, abs=1e-9)  # inverted, offset
    assert lab8.gain_error_pct(vd, 1.02 * vd) == pytest.approx(2.0)  # above 1 is an error too
    noisy = -0.99 * vd + np.array([1e-6, -1e-6, 0, 1e-6, -1e-6])
    assert lab8.gain_error_pct(vd, noisy) == pytest.approx(1.0, abs=1e-3)


def test_clock_phases_follow_advance_and_nonoverlap():
    """50 % points: clk 10 -> 60 ns, clke 10 -> 60 - advance, clkh 60 + non-overlap -> 110 - non-overlap."""
    p = params(advance_ns=1.5, nonoverlap_ns=-2.0, clk_rise_ns=0.2, clk_fall_ns=0.4)
    c = lab8.clock_context(p)
    fall_mid = lambda td, pw: td + 0.2 + pw + 0.4 / 2  # noqa: E731 (rise 0.2, then high, then half the fall)
    assert c["td1"] + 0.1 == pytest.approx(10.0) and fall_mid(c["td1"], c["pw1"]) == pytest.approx(60.0)
    assert fall_mid(c["tde"], c["pwe"]) == pytest.approx(58.5)
    # clkh: its first edge (a fall of tf) has its 50 % point at 10 - non-overlap, its rise at 60 + non-overlap
    assert c["tdh"] + 0.4 / 2 == pytest.approx(12.0)
    assert c["tdh"] + 0.4 + c["pwh"] + 0.2 / 2 == pytest.approx(58.0)
    assert lab8.sampling_edge_ns(p, 3) == pytest.approx(300 + 60 - 1.5 - 0.2)


def test_static_and_monte_carlo_plans():
    st = lab8.static_plan(True, 1.5)
    assert [st["periods"][k] for k in st["diff_idx"]] == [(1.0, 2.0), (1.5, 1.5), (2.0, 1.0)]
    assert [st["periods"][k] for k in st["cm_idx"]] == [(1.0, 1.0), (1.5, 1.5), (2.0, 2.0)]
    assert len(lab8.static_plan(False, 1.5)["diffs"]) == 5
    mc = lab8.mc_plan(1.5)
    assert [mc["periods"][k] for k in mc["cm_idx"]] == [(1.0, 1.0), (1.5, 1.5), (2.0, 2.0)]


def test_metal3_plate_estimate_from_the_kit_rules():
    side = 15.661 + 0.28  # capm side of 0.5 pF plus 0.14 um of plate on each side
    assert lab8.met3_plate_f(0.5) == pytest.approx((12.37 * side ** 2 + 40.99 * 4 * side) * 1e-18, rel=1e-3)
    assert 5.5e-15 < lab8.met3_plate_f(0.5) < 6.0e-15


# ---------------------------------------------------------------- schematic and bench
def test_each_side_is_bootstrap33s_switch_macro_with_that_blocks_booster(monkeypatch):
    text = lab8.schematic_text(params())
    for s in ("_p", "_m"):
        for dev in ("MSW", "MBI", "MBH", "MIN", "MBG", "MCP", "MTG", "MXP", "MXN", "MPR", "MOF", "CB", "CH", "CT",
                    "MBP", "MHT"):
            assert re.search(rf"^X{dev}{s} ", text, re.M), dev + s
    assert not re.search(r"^X\S+ .*\bout\b", text, re.M)  # the macro's own hold node is not used
    assert "XCH_p outp top_p" in text and "XCT_p vss top_p" in text and "XMBP_p outp clke vcmb vss" in text
    # the booster's sizes are bootstrap33's: a re-sized booster reaches this block without an edit here
    original = blocks.get
    b33 = original("bootstrap33")
    resized = blocks.Block(**{**b33.__dict__, "fixed_sizes": {**b33.fixed_sizes, "w_mtg": 3}})
    monkeypatch.setattr(blocks, "get", lambda name: resized if name == "bootstrap33" else original(name))
    assert re.search(r"^XMTG_p gate_p x_p bt_p bt_p \S+ W=3 ", lab8.schematic_text(params()), re.M)


def test_no_top_capacitor_when_c_top_is_zero():
    assert "XCT_" not in lab8.schematic_text(params(c_top_pf=0.0))


def test_bench_only_lines_stay_out_of_the_lvs_schematic():
    extra = lab8.pre_layout_extra(params())
    assert "diode_pw2dn" in extra and "Cmet3_p top_p vss" in extra
    assert "diode_pw2dn" not in BLOCK.schematic(params(layout=True))


def test_bench_deck_carries_the_phases_and_its_own_chgtol():
    from lodge.grade import bench_context
    from lodge.render import render_string
    ctx = bench_context(LAB, params(advance_ns=2.0), "tt", True)
    deck = render("lab8_bottomplate/bench.sp.j2", {**ctx, "benches": list(LAB.benches)})
    assert "chgtol=1e-14" in deck and re.search(r"^\.lib \S+ tt_mm$", deck, re.M)  # mismatch section loaded
    assert re.search(r"^Vclke clke 0 PULSE\(\{ve0\} 3.3 9.95n 0.1n 0.1n 47.9n \{per\}\)", deck, re.M)
    assert "noise v(outp,outm) Vcmt" in deck and "mc_source" in deck
    # every other lab keeps the accuracy macro's 1e-16
    assert "chgtol=1e-16" in render_string("{% import 'common/devices.j2' as d %}{{ d.accuracy() }}", {})


def test_layout_keys_are_not_circuit_keys(tmp_path):
    assert set(LAB.layout_param_schema()) - set(LAB.param_schema()) == set(LAB.spec["layout_params"])
    assert LAB.circuit_params(params("reference", layout=True)) == params()
    rows = [r["figure"] for r in LAB.layout_row_data()]
    assert {flow.POST + r["figure"] for r in LAB.row_data()} <= set(rows) and "lvs_match" in rows
    bad = tmp_path / "x.yaml"
    bad.write_text((CASES / "lab8" / "reference.yaml").read_text() + "fault_short_out: 1\n")
    for schema in (LAB.param_schema(), LAB.layout_param_schema()):  # no fault switch in either schema
        with pytest.raises(LodgeError, match="fault_short_out"):
            load_params(schema, bad)


# ---------------------------------------------------------------- layout writer (no tools)
def _built(**over):
    return BLOCK.build({**params(layout=True, **over), "_source": "test"})


def test_layout_is_mirror_symmetric_about_its_axis():
    cell = _built().cell
    x0, _, x1, _ = cell.bbox()
    axis2 = x0 + x1
    shapes = {(r.layer, r.x0, r.y0, r.x1, r.y1) for r in cell.rects}
    assert all((layer, axis2 - b, y0, axis2 - a, y1) in shapes for layer, a, y0, b, y1 in shapes)
    ports = sorted((lab.port, lab.text) for lab in cell.labels if lab.port is not None)
    assert [t for _, t in ports] == list(BLOCK.PORTS)
    names = {lab.text for lab in cell.labels}
    assert {f"{n}_{s}" for n in BLOCK.INNER for s in "pm"} <= names


def test_drawn_devices_match_the_schematic():
    devs = {d.name: d for d in BLOCK.devices(params(layout=True))}
    from lodge import netlist
    _, sch = netlist.subckt_devices(lab8.schematic_text(params()), "bpsampler")
    for d in filter(netlist.is_fet, sch):
        if d.name.endswith("_p"):
            drawn = devs[d.name[1:]]
            assert drawn.w_um == float(d.params["W"]) and drawn.l_um == float(d.params["L"])
            assert (drawn.d, drawn.g, drawn.s, drawn.b) == tuple(d.pins)


def test_lvs_schematic_draws_cb_low_and_wide_at_the_same_capacitance():
    text = BLOCK.schematic(params(layout=True))
    w, l_ = (float(v) for v in re.search(r"^XCB_p \S+ \S+ \S+ W=(\S+) L=(\S+)", text, re.M).groups())
    side = lab8.mim_side_um(0.5)
    assert (w + 0.15) * (l_ + 0.15) == pytest.approx((side + 0.15) ** 2, rel=2e-3) and l_ < w / 2
    assert "XCH_p outp top_p sky130_fd_pr__cap_mim_m3_1 W=15.661 L=15.661" in text


def test_drawn_isolation_is_what_the_benches_put_junctions_on():
    well = _built().well
    geo = lab8.block_data()["well_junctions"]
    for key in ("pw_area", "pw_perim", "dnw_area", "dnw_perim"):
        assert well[key] <= geo[key] < well[key] + 1.0, key


def _faulted(case):
    """The patched layout writer of a planted layout fault (tests/cases/lab8/<case>.patch)."""
    return patched.layout_module("lab8", case, "bottomplate33")


def test_planted_layout_faults_change_only_what_they_name():
    ref = _built().cell
    p = {**params(layout=True), "_source": "test"}
    assert len(_faulted("wrong_layout_open_top").build(p).cell.on("metal2")) == len(ref.on("metal2")) + 2
    assert len(_faulted("wrong_layout_short_out").build(p).cell.on("metal1")) == len(ref.on("metal1")) + 4
    assert len(_faulted("wrong_layout_cut_spacing").build(p).cell.on("via1")) == len(ref.on("via1")) + 1
    wide = _faulted("wrong_layout_bottom_width")
    assert {d.name: d.w_um for d in wide.devices(p)}["MBP_p"] == 4.0 and "W=3.0" in wide.schematic(p)


def test_planted_list_names_existing_cases_and_rows():
    grade_rows = {r["figure"] for r in LAB.row_data()}
    layout_rows = {r["figure"] for r in LAB.layout_row_data()}
    assert CIRCUIT_CASES and LAYOUT_CASES
    for case, row in PLANTED:
        assert (CASES / "lab8" / f"{case}.{'patch' if case in LAYOUT_CASES else 'yaml'}").is_file(), case
        assert row in (layout_rows if case in LAYOUT_CASES else grade_rows), (case, row)


# ---------------------------------------------------------------- the benches (ngspice)
@pytest.mark.sim
def test_reference_passes_every_row_at_every_condition_of_the_short_form():
    report = graded("reference")
    assert report.corners == LAB.conditions.names(True)
    assert_reference(report, "lab8")
    assert all(r.value is not None for r in report.rows)
    mc = next(r for r in report.rows if r.figure == "pedestal_mc_mean_3sigma_mv")
    assert mc.extra["seeds"] == len(lab8.SEEDS_SHORT) and mc.extra["sigma_mv"] > 0  # mismatch is on
    for r in (r for r in report.rows if r.figure == "pedestal_cmrr_db"):  # the least of both benches, graded
        nominal, monte_carlo = r.extra["nominal_db"], r.extra["mc_db"]
        assert monte_carlo < nominal - 50 and r.value == pytest.approx(min(nominal, monte_carlo), abs=0.01), r


@pytest.mark.sim
@pytest.mark.parametrize("case", CIRCUIT_CASES)
def test_planted_answer_fails_its_named_row(case):
    graded_together(CIRCUIT_CASES, ("tt",))
    report = graded(case, ("tt",))
    for row in {row for c, row in PLANTED if c == case}:
        assert_caught(report, row)


@pytest.mark.sim
def test_a_small_top_plate_capacitor_fails_the_noise_row(tmp_path):
    """The specification's case (../shared/cases/c-lab8-small-top-cap): the reference with 10 fF of top plate
    per side. Its hold network's pole lies near 5 GHz; integrated past it the noise gives about 21.7 fF, below
    the 26.06 fF limit (the same deck cut at 10 GHz read 29.55 fF and passed)."""
    import json
    import subprocess
    import sys
    case = REPO.parent / "shared" / "cases" / "c-lab8-small-top-cap" / "ctop_10ff.yaml"
    assert case.exists(), f"{case}: the specification's case is missing beside the repository"
    run = subprocess.run([sys.executable, "-m", "lodge.cli", "grade", "lab8", str(case), "--short", "--corners", "tt",
                          "--feedback", "instructor", "--out", str(tmp_path / "o"), "--quiet"],
                         capture_output=True, text=True, cwd=REPO)
    assert run.returncode == 1, run.stdout + run.stderr
    rows = {r["figure"]: r for r in json.loads((tmp_path / "o" / "report.json").read_text())["rows"]}
    noise = rows["noise_c_equiv_ff"]
    assert noise["value"] is not None and not noise["pass"] and noise["value"] < 26.06
    assert noise["value"] == pytest.approx(21.7, rel=0.05)  # 2kT/v^2 with the hold part carried to about 100 GHz


@pytest.mark.sim
def test_late_bottom_plate_is_seen_by_settling_not_by_sfdr_or_pedestal():
    """Handout: with the bootstrapped S1 the late bottom plate leaves SFDR and the differential pedestal
    within their limits; the track error at the sampling edge is what sees it."""
    assert failed(graded("wrong_late_bottom_plate", ("tt",))) == {"settling_error_mv"}


# ---------------------------------------------------------------- the layout (Magic, netgen, KLayout, ngspice)
@pytest.mark.layout
def test_layout_reference_passes_every_row_at_every_condition_of_the_short_form():
    rep = laid_out("reference")
    assert_reference(rep, "lab8")  # the whole block's area against 2500 um2 is listed in spec/unmet.yaml
    for fig in POST_ROWS:
        assert all(r.value is not None for r in rep.rows if r.figure == fig)
    out = OUT / "layout_reference"
    assert "| sfdr_diff_db | tt |" in rep.notes_md  # pre- and post-layout side by side
    assert set(BLOCK.INNER) <= {n.rsplit("_", 1)[0] for n in __import__("lodge.layout.pex", fromlist=["x"])
                                .node_names((out / "pex" / "bpsampler_rc.spice").read_text()) if n.endswith("_p")}


@pytest.mark.layout
@pytest.mark.parametrize("case", LAYOUT_CASES)
def test_planted_layout_fault_fails_its_named_row_at_one_condition(case):
    rep = laid_out(case, ("tt",))
    named = {row for c, row in PLANTED if c == case}
    for row in named:
        assert_caught(rep, row)
    if "lvs_match" in named:  # an extraction of a layout that is not the schematic is not simulated
        assert all(r.value is None for r in rep.rows if r.figure in POST_ROWS)


def test_extraction_as_simulated_shorts_only_milliohm_wire():
    from lodge.layout import pex
    text = (".subckt s inp out vss\nX0 out g inp.t0 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5\n"
            "R0 inp inp.n1 0.0047\nR1 inp.n1 inp.t0 85.2\nR2 inp.n1 inp.n2 0.37\nR3 out out.t0 12\n"
            "C0 inp.n2 vss 1f\nC1 inp inp.n1 0.1f\n.ends s\n")
    merged = pex.merge_small_resistors(text, 1.0, keep=("inp", "out", "vss"))
    assert "R1 inp inp.t0 85.2" in merged and "R3 out out.t0 12" in merged  # above 1 ohm: kept
    assert "R0 " not in merged and "R2 " not in merged and "C1 " not in merged  # shorted, and a cap across it
    assert "C0 inp vss 1f" in merged and "X0 out g inp.t0 vss" in merged
    assert BLOCK.simulated_extraction(text) == merged
