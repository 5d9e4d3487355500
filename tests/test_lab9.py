"""Lab 9 (the 1.8 V thin-oxide sampler, block thinox18) and its layout lab (lab9_layout): the block and its
schematic views, the rows lab 9 adds on synthetic signals, the layout writer without tools, then the short
form of the reference, every planted wrong answer and every planted layout fault (marked sim / layout).

A reference row may fail only where spec/unmet.yaml lists it (`graded:`), and every row listed there must
still fail: the list can neither hide a new failure nor outlive a figure that is met."""
import re

import numpy as np
import pytest
import yaml

import patched
from conftest import assert_caught, assert_reference
from lodge import blocks, netlist, unmet
from lodge.errors import LodgeError
from lodge.grade import grade
from lodge.labs import get, lab4, lab9, lab9_layout
from lodge.layout import flow
from lodge.params import load_params
from lodge.paths import CASES, LABS, REPO
from lodge.render import render
from lodge.spec import row_specs

OUT = REPO / "build" / "test"
LAB9, LAYOUT = lab9.LAB, lab9_layout.LAB
BLOCK = blocks.layout_module("thinox18")
PLANTED = yaml.safe_load((CASES / "planted.yaml").read_text())
# Planted wrong answers are graded at one condition each: tt, where each is caught by a wide margin
# (measured at all 45 conditions: hand analysis section 13.9). Layout faults that DRC or LVS catch are
# graded at tt alone: the rows that catch them are graded once, before any simulation.
PLANTED_AT = ["tt"]
_cache = {}


def params(name="reference", lab=LAB9, folder="lab9", **over) -> dict:
    p = load_params(lab.param_schema(), CASES / folder / f"{name}.yaml")
    return {**p, **over, "_source": f"{name}.yaml"}


def graded(case: str, corners=None):
    key = ("lab9", case, tuple(corners or ()))
    if key not in _cache:
        _cache[key] = grade("lab9", CASES / "lab9" / f"{case}.yaml", corners, True, OUT / "lab9" / case,
                            feedback="instructor")
    return _cache[key]


def laid_out(case: str, corners=None):
    """The layout flow on a parameter file, or on a patched copy for a planted layout fault (<case>.patch)."""
    key = ("lab9_layout", case, tuple(corners or ()))
    if key not in _cache:
        if patched.patch_path("lab9_layout", case).exists():  # every layout fault is caught by a check: no bench
            _cache[key] = patched.run("lab9_layout", case, "layout", list(corners or LAYOUT.conditions.names(True)),
                                      simulate=False)
        else:
            _cache[key] = flow.layout("lab9_layout", CASES / "lab9_layout" / f"{case}.yaml", corners, True,
                                      OUT / "lab9_layout" / case)
    return _cache[key]


def listed_rows(report, lab_id):
    return [r for r in report.rows if unmet.listed(lab_id, r.figure, r.corner)]


# ---------------------------------------------------------------- the block and the lab, no tool runs

def test_lab9_is_lab4_with_the_thin_oxide_block():
    assert isinstance(LAB9, lab4.Lab4) and LAB9.block_name == "thinox18" and LAB9.benches == lab4.LAB.benches
    assert LAB9.block.span == (0.4, 1.4) and LAB9.block.vcm == pytest.approx(0.9)
    bench = (LABS / "lab9_thinox" / "bench.sp.j2").read_text()
    assert '{% include "lab4_bootstrap/bench.sp.j2" %}' in bench  # one bench serves both labs
    text = LAB9.sampler_text(params())
    _, devs = netlist.subckt_devices(text, "sampler")
    fets = [d for d in devs if netlist.is_fet(d)]
    assert len(fets) == 17 and all("01v8" in d.model for d in fets)
    assert {d.pins[3] for d in fets if "nfet" in d.model} == {"pb", "bb", "n1", "vss"}
    # the booster's own edge order (hand analysis 13.8): x falls and bb is released only once n1 is up
    gates = {d.name: d.pins[1] for d in fets}
    assert (gates["XMXN"], gates["XMBG"], gates["XMHP"], gates["XMHN"], gates["XMXK"]) == ("n1", "h", "n1", "n1", "clkb")
    assert "diode" not in text  # the LVS view: no well junction


def test_topology_parameters_change_the_netlist_as_planted():
    thick = {d.name: d for d in netlist.subckt_devices(LAB9.sampler_text(params("wrong_thick_booster")), "sampler")[1]}
    assert not {"XMXI", "XMNP", "XMNN", "XMHP", "XMHN", "XMXK"} & set(thick) and thick["XMIN"].pins[3] == "vss"
    assert thick["XMXN"].pins[1] == "clk" and thick["XMBG"].pins[1] == "clkb"
    assert thick["XMTG"].params["W"] == "8"
    grounded = {d.name: d for d in netlist.subckt_devices(LAB9.sampler_text(params("wrong_bulk_grounded")), "sampler")[1]}
    assert grounded["XMSW"].pins == ("out", "gate", "in", "vss") and "XMBI" not in grounded
    assert "x1.pb" not in LAB9.saved_nodes(params("wrong_bulk_grounded"))


def test_bench_simulates_the_drawn_well_junctions():
    ctx = {"p": params(), "corner": "tt", "process": "tt", "vdd": 1.8, "temp_c": 27, "pdk_lib": "models.lib", "benches": LAB9.benches,
           **LAB9.context(params(), "tt", True)}
    deck = render("lab9_thinox/bench.sp.j2", ctx)
    wells = {j["name"]: j for j in BLOCK.well_junctions(params())}
    assert wells["DPB"]["area_um2"] >= 30.0  # the pb well's least drawn area (layout.PB_WELL_MIN_UM2)
    for j in wells.values():
        assert re.search(rf"^X{j['name']} {j['anode']} {j['cathode']} sky130_fd_pr__model__parasitic__diode_"
                         rf"{j['kind']} area={j['area_um2']:g} ", deck, re.M), j
    assert "Vdd vdd 0 1.8" in deck and "SIN({vofs} {amp}" in deck
    # the same junction lines inside an extracted netlist (one junction model before and after layout, as for
    # block bootstrap33), and once only
    post = render("lab9_thinox/bench.sp.j2", {**ctx, "sampler_netlist": ".subckt sampler in out clk clkb vdd vss\n"
                                              "R0 in out 1\n.ends sampler\n"})
    assert "R0 in out 1" in post
    for j in wells.values():
        line = re.compile(rf"^X{j['name']} {j['anode']} {j['cathode']} sky130_fd_pr__model__parasitic__diode_"
                          rf"{j['kind']} area={j['area_um2']:g} ", re.M)
        assert len(line.findall(post)) == 1 and len(line.findall(deck)) == 1, j
    sub = post[post.index(".subckt sampler"):post.index(".ends sampler")]
    assert all(f"X{name} " in sub for name in wells)  # inside the subcircuit, on its own nets
    no_pb = {j["name"] for j in BLOCK.well_junctions(params("wrong_bulk_grounded"))}
    assert "DPB" not in no_pb and "DBB" in no_pb


def test_ktc_bound_and_mim_capacitance():
    assert lab9.ktc_bound_ff(10, 1.0) == pytest.approx(52.1, abs=0.05)
    assert lab9.ktc_bound_ff(10, 2.0) == pytest.approx(13.0, abs=0.05)  # the 3.3 V block's frozen figure
    assert lab9.mim_ff(15.66, 15.66) == pytest.approx(500.0, rel=1e-3)


def _wave(**nodes):
    return {f"v({k})": np.asarray(v, dtype=float) for k, v in nodes.items()}


def test_drain_stress_and_pfet_forward_bias_on_synthetic_waves():
    devs = [netlist.Device("XMN", "sky130_fd_pr__nfet_01v8", ("d1", "g1", "in", "vss"), {}),
            netlist.Device("XMP", "sky130_fd_pr__pfet_01v8", ("d2", "g2", "vdd", "w"), {})]
    ports = ["in", "out", "clk", "clkb", "vdd", "vss"]
    t = np.linspace(0, 1, 11)
    base = dict(vss=0 * t, vdd=1.8 + 0 * t, out=0 * t, clk=0 * t, clkb=0 * t)
    clocked = _wave(**base, **{"in": 0.4 + 0 * t, "x1.d1": 0.4 + 1.5 * t, "x1.g1": 0 * t,
                               "x1.d2": 1.8 - 0 * t, "x1.g2": 0 * t, "x1.w": 1.8 - 0.25 * np.sin(np.pi * t)})
    held = _wave(**base, **{"in": 0 * t, "x1.d1": 2.5 + 0 * t, "x1.g1": 0 * t, "x1.d2": 1.8 + 0 * t,
                            "x1.g2": 0 * t, "x1.w": 1.6 + 0 * t})
    got = lab9.drain_stress_and_pfet_forward([clocked, held], devs, ports, stressed=1)
    assert got["drain_stress_vds_v"] == (pytest.approx(1.5), "XMN")  # the held record's 2.5 V is not stressed
    assert got["pfet_forward_bias_v"] == (pytest.approx(0.25), "XMP")  # vdd over the dipped well, either record


def test_spec_grades_the_kits_range_at_its_supplies():
    cond = LAB9.conditions
    full = cond.names(False)
    assert len(full) == 45 and {cond.get(n).vdd for n in full} == {1.62, 1.8, 1.95}
    assert set(cond.names(True)) <= set(full) and "tt" in cond.names(True)
    limits = {s.figure: s.limit for s in row_specs(LAB9.row_data())}
    for fig in ("gate_stress_vgs_v", "gate_stress_vgd_v", "gate_stress_vgb_v", "drain_stress_vds_v"):
        assert limits[fig] == 1.95
    assert limits["ron_variation_pct"] == 10.0 and limits["pfet_forward_bias_v"] == 0.1
    # the layout lab grades every lab-9 row after extraction, at lab 9's conditions
    figs = [r["figure"] for r in LAYOUT.row_data()]
    assert {f"post_{r['figure']}" for r in LAB9.row_data()} <= set(figs)
    assert LAYOUT.conditions == cond and get("lab9_layout") is LAYOUT
    assert flow.layout_lab("lab9") is LAYOUT and flow.layout_lab("lab9_layout") is LAYOUT  # `lodge layout lab9`


def test_every_unmet_entry_of_the_block_names_rows_it_grades():
    entries = [e for e in unmet.load_unmet() if "thinox18" in e["block"] and e.get("built") is not False]
    assert entries, "the thin-oxide block's unmet figures are listed"
    figures = {r["figure"] for r in LAYOUT.row_data()} | {r["figure"] for r in LAB9.row_data()}
    for e in entries:
        assert e["graded"]["figures"] and set(e["graded"]["figures"]) <= figures


# ---------------------------------------------------------------- the layout writer, no tool runs

def layout_params(name="reference", **over):
    return params(name, LAYOUT, "lab9_layout", **over)


def test_layout_draws_every_schematic_device_with_its_size_and_labels_every_node():
    built = BLOCK.build(layout_params())
    _, sch = netlist.subckt_devices(BLOCK.schematic(layout_params()), "sampler")
    drawn = {d.name: d for d in built.devices}
    for dev in filter(netlist.is_fet, sch):
        d = drawn[dev.name[1:]]
        assert (d.d, d.g, d.s, d.b) == dev.pins and not d.thick
        assert d.w_um == pytest.approx(float(dev.params["W"])) and d.l_um == pytest.approx(float(dev.params["L"]))
    ports = sorted((lab.port, lab.text) for lab in built.cell.labels if lab.port is not None)
    assert [t for _, t in ports] == list(BLOCK.PORTS)
    assert {lab.text for lab in built.cell.labels if lab.port is None} == set(built.inner)
    assert set(built.inner) == {"gate", "bt", "bb", "x", "n1", "h", "pb"}
    assert not built.cell.on("mvndiff") and built.cell.on("ndiff") and len(built.cell.on("dnwell")) == 1


def test_layout_faults_change_only_what_they_name():
    ref = BLOCK.build(layout_params()).cell
    faulted = lambda case: patched.layout_module("lab9_layout", case, "thinox18").build(layout_params())  # noqa: E731
    assert len(faulted("wrong_open_gate").cell.on("metal3")) == len(ref.on("metal3")) + 1
    assert len(faulted("wrong_short").cell.on("metal1")) == len(ref.on("metal1")) + 2
    assert len(faulted("wrong_cut_spacing").cell.on("via1")) == len(ref.on("via1")) + 1
    assert len(faulted("wrong_no_guard_ring").cell.on("psubdiff")) == len(ref.on("psubdiff")) - 4
    narrow = {d.name: d for d in faulted("wrong_switch_width").devices}
    schematic = {d.name: d for d in netlist.subckt_devices(BLOCK.schematic(layout_params()), "sampler")[1]}
    assert narrow["MSW"].w_um == 2 and float(schematic["XMSW"].params["W"]) == 3  # LVS holds the drawing to W 3


def test_layout_refuses_a_switch_it_does_not_draw():
    with pytest.raises(LodgeError, match="switched isolated well"):
        BLOCK.build(layout_params(bulk_mode=1))


# ---------------------------------------------------------------- simulations (ngspice)

@pytest.mark.sim
def test_reference_short_form_passes_every_row_not_listed_as_unmet():
    report = graded("reference")
    assert {r.corner for r in report.rows} == set(LAB9.conditions.names(True))
    assert_reference(report, "lab9")
    assert listed_rows(report, "lab9")


PLANTED9 = [(p["case"], p["row"]) for p in PLANTED if p["lab"] == "lab9"]


@pytest.mark.sim
@pytest.mark.parametrize("case,row", PLANTED9)
def test_planted_wrong_answer_fails_its_row(case, row):
    assert_caught(graded(case, PLANTED_AT), row)


# ---------------------------------------------------------------- layout (Magic, netgen, KLayout, ngspice)

POST_ROWS = {r["figure"] for r in LAYOUT.row_data() if r["figure"].startswith("post_")}
FAULTS = {
    "wrong_switch_width": {"lvs_match"} | POST_ROWS,
    "wrong_open_gate": {"lvs_match"} | POST_ROWS,
    "wrong_short": {"lvs_match"} | POST_ROWS,
    "wrong_cut_spacing": {"drc_magic_errors", "drc_klayout_errors"},
    "wrong_no_guard_ring": {"guard_ring_count"},
    "wrong_dnwell_on_vss": {"lvs_match"} | POST_ROWS,
}


@pytest.mark.layout
def test_layout_reference_passes_drc_lvs_and_every_post_layout_row_not_listed():
    report = laid_out("reference")
    rows = {(r.figure, r.corner): r for r in report.rows}
    for fig in ("drc_magic_errors", "drc_klayout_errors", "lvs_match", "lvs_label_conflicts", "area_um2"):
        assert rows[(fig, "-")].passed, rows[(fig, "-")]
    assert_reference(report, "lab9_layout")
    assert {r.corner for r in report.rows if r.figure.startswith("post_")} == set(LAB9.conditions.names(True))


@pytest.mark.layout
@pytest.mark.parametrize("name", sorted(FAULTS))
def test_planted_layout_fault_is_caught(name):
    rep = laid_out(name, PLANTED_AT)
    ref = laid_out("reference")
    failed = {r.figure for r in rep.rows if not r.passed}
    ref_failed = {r.figure for r in ref.rows if not r.passed}
    assert FAULTS[name] <= failed
    assert failed - ref_failed - POST_ROWS <= FAULTS[name]  # a checks-only run: the benches' rows are unmeasured
    assert all(r.value is None for r in rep.rows if r.figure in POST_ROWS)
    for p in PLANTED:  # what the CI summary calls caught: measured and failing
        if p["lab"] == "lab9_layout" and p["case"] == name:
            assert_caught(rep, p["row"])
    if name == "wrong_switch_width":
        note = next(r for r in rep.rows if r.figure == "lvs_match").note
        assert "property errors" in note
    if name == "wrong_dnwell_on_vss":
        assert "dnwell on vss" in next(r for r in rep.rows if r.figure == "lvs_match").note


def test_planted_list_agrees_with_the_tests():
    listed = {(p["case"], p["row"]) for p in PLANTED if p["lab"] == "lab9_layout"}
    assert {case for case, _ in listed} == set(FAULTS)
    assert all(row in FAULTS[case] for case, row in listed)
    assert {case for case, _ in PLANTED9} == {"wrong_thick_booster", "wrong_small_boost", "wrong_bulk_grounded",
                                             "wrong_small_hold"}


def test_cache_key_follows_the_inherited_measurement_code(monkeypatch):
    """Lab 9 measures with lab 4's code: a change there must simulate lab 9 again (lodge.simcache)."""
    from pathlib import Path

    from lodge import simcache
    before = simcache.code_digest(LAB9)
    real = Path.read_bytes
    monkeypatch.setattr(Path, "read_bytes", lambda self: real(self) + (b"#" if self.name == "lab4.py" else b""))
    assert simcache.code_digest(LAB9) != before


def test_unmet_listing_names_rows_by_lab_figure_and_condition():
    assert unmet.listed("lab9", "gate_stress_vgb_v", "sf_1.95V_-40C")  # by supply
    assert not unmet.listed("lab9", "gate_stress_vgb_v", "sf_1.8V_-40C")
    assert not unmet.listed("lab4", "gate_stress_vgb_v", "sf_1.95V_-40C")  # another lab's row is not listed
    assert not unmet.listed("lab9", "pfet_forward_bias_v", "tt")  # met since the booster's edge order (13.4)
    assert not unmet.listed("lab9_layout", "post_well_forward_bias_v", "sf_1.62V_-40C")  # met since MNN (13.4)
    assert not unmet.listed("lab9", "well_forward_bias_v", "sf_1.62V_-40C")


def test_unmet_listing_by_condition_name_or_at_every_condition(tmp_path, monkeypatch):
    # `conditions:` names the failing points one by one; with neither `conditions:` nor `vdd:` an entry lists
    # its figures at every condition (no entry of today's list needs either form: written cases)
    entry = {"figure": "f", "block": "b", "specification": "x", "limit": {"op": "<=", "value": 0.3, "unit": "V"},
             "measured": "m", "issue": "i",
             "graded": {"labs": ["lab9_layout"], "figures": ["post_well_forward_bias_v"], "conditions": ["sf_1.62V_-40C"]}}
    everywhere = {**entry, "graded": {"labs": ["lab9"], "figures": ["pfet_forward_bias_v"]}}
    path = tmp_path / "unmet.yaml"
    path.write_text(yaml.safe_dump([entry, everywhere]))
    monkeypatch.setattr(unmet, "UNMET", path)
    assert unmet.listed("lab9_layout", "post_well_forward_bias_v", "sf_1.62V_-40C")
    assert not unmet.listed("lab9_layout", "post_well_forward_bias_v", "tt")
    assert not unmet.listed("lab9", "post_well_forward_bias_v", "sf_1.62V_-40C")
    assert all(unmet.listed("lab9", "pfet_forward_bias_v", c) for c in ("tt", "ss_1.62V_-40C", "ff_1.95V_125C"))
    assert not unmet.listed("lab9_layout", "pfet_forward_bias_v", "tt")
