"""Lab 7: the layout writer (without tools), the checkers on small planted geometries, and the whole flow on
the reference and every planted fault (Magic, netgen, KLayout, ngspice: marked `layout`)."""
import json
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

import patched
from conftest import assert_caught, assert_reference
from lodge import blocks, cli, labs, netlist
from lodge.errors import LodgeError
from lodge.labs import lab4, lab7
from lodge.layout import checks, draw, drc, flow, geometry, lvs, magic_writer, pex
from lodge.params import load_params, validate
from lodge.paths import CASES, REPO

OUT = REPO / "build" / "test" / "lab7"
LAB7 = lab7.LAB
BLOCK = blocks.layout_module(LAB7.block_name)
POST_ROWS = {r["figure"] for r in LAB7.row_data() if r["figure"].startswith(flow.POST)}
_cache = {}
# Planted faults whose rows are the checks (DRC, LVS, rule checks) run checks-only: layout, DRC, LVS, checks, no
# bench (CI budget: each runs in a patched copy of its own, whose benches no other run has simulated); the others
# at tt, where their post-layout row fails.
CHECKS_ONLY = {"wrong_poly_spacing", "wrong_no_guard_ring", "wrong_no_shield", "wrong_ring_label_tie",
               "wrong_open_gate", "wrong_switch_width", "wrong_short", "wrong_dnwell_on_vss"}


def params(name: str = "reference", **over) -> dict:
    p = load_params(LAB7.param_schema(), CASES / "lab7" / f"{name}.yaml")
    return {**p, **over, "_source": f"{name}.yaml"}


SHORT = tuple(LAB7.conditions.names(True))
_runs = ThreadPoolExecutor(max_workers=3)  # whole flows side by side; their tools share lodge.layout.tools.SLOTS


def _submit(name: str, corners=("tt",), simulate: bool = True):
    """The reference through the product; a planted fault (tests/cases/lab7/<name>.patch) through a patched copy."""
    key = (name, tuple(corners), simulate)
    if key not in _cache:
        if patched.patch_path("lab7", name).exists():
            _cache[key] = _runs.submit(patched.run, "lab7", name, "layout", list(corners), simulate)
        else:
            _cache[key] = _runs.submit(flow.layout, "lab7", CASES / "lab7" / f"{name}.yaml", list(corners), True,
                                       OUT / name, feedback="instructor", simulate=simulate)
    return _cache[key]


def layout_case(name: str, corners=("tt",), simulate: bool = True):
    return _submit(name, corners, simulate).result()


@pytest.fixture(scope="module", autouse=True)
def _start_selected_flows(request):
    """Start every flow the selected tests will read, at once (CI on two cores: the flows' tools and ngspice
    runs overlap instead of queueing test by test); each test then waits for its own."""
    names = {item.callspec.params["name"] for item in request.session.items
             if item.originalname == "test_planted_fault_fails_its_row" and item.module.__name__ == __name__}
    if names or any(item.originalname == "test_reference_passes_every_row_at_the_short_form"
                    for item in request.session.items):
        _submit("reference", SHORT)
    for name in sorted(names):
        _submit(name, simulate=name not in CHECKS_ONLY)
    yield


def failed(report) -> set:
    return {r.figure for r in report.rows if not r.passed}


def row(report, figure, corner="-"):
    return next(r for r in report.rows if r.figure == figure and r.corner == corner)


# ---------------------------------------------------------------- the writer, no tool runs

def test_block_is_loaded_by_path_and_layout_labs_are_named_by_their_block():
    assert BLOCK is blocks.layout_module("bootstrap33") and BLOCK.SUBCKT == "sampler"
    assert LAB7.block_name == "bootstrap33" and LAB7.circuit_lab == "lab4"
    with pytest.raises(LodgeError, match="not a layout lab"):
        flow.layout_lab("lab4")
    with pytest.raises(LodgeError, match="no layout writer"):
        blocks.layout_module("no_such_block")


def test_reference_geometry_has_every_pin_and_node_label():
    built = BLOCK.build(params())
    cell = built.cell
    ports = sorted((lab.port, lab.text) for lab in cell.labels if lab.port is not None)
    assert [t for _, t in ports] == list(BLOCK.PORTS) and [i for i, _ in ports] == [1, 2, 3, 4, 5, 6]
    assert all(lab.half > 0 for lab in cell.labels if lab.port is not None)  # a pin shape, not a point
    inner = {lab.text for lab in cell.labels if lab.port is None}
    assert inner == set(built.inner) and "pb" in built.inner
    assert all(r.x0 % 5 == 0 and r.y1 % 5 == 0 for r in cell.rects)
    assert cell.on("dnwell"), "the switch's deep-n-well isolation is drawn"


def test_reference_devices_match_the_schematic_sizes_and_nets():
    p = params()
    _, sch = netlist.subckt_devices(lab4.LAB.sampler_text(LAB7.circuit_params(p)), "sampler")
    drawn = {d.name: d for d in BLOCK.devices(p)}
    fets = [dev for dev in sch if not dev.model.endswith("cap_mim_m3_1")]
    assert {dev.name[1:] for dev in fets} == set(drawn) >= {"MSW", "MBI", "MBH"}
    for dev in fets:
        d = drawn[dev.name[1:]]
        assert d.w_um == pytest.approx(float(dev.params["W"])) and d.l_um == pytest.approx(float(dev.params["L"]))
        assert (d.d, d.g, d.s, d.b) == dev.pins
    assert drawn["MSW"].b == "pb" and drawn["MBI"].b == "pb" and drawn["MIN"].b == "pb"  # MIN in the well too


def test_well_geometry_is_the_drawn_isolation():
    """What the benches model (area and perimeter of the isolated p-well and of the deep n-well with its ring)
    is read off the drawn boxes, the same for lab 4 (layout defaults) and the lab-7 reference."""
    built = BLOCK.build(params())
    dnw = built.cell.on("dnwell")[0]
    w, h = (dnw.x1 - dnw.x0) / 1000, (dnw.y1 - dnw.y0) / 1000
    pw, outer = built.wells["pw_area"], built.wells["dnw_area"]
    inner_w, inner_h = w - 2 * draw.DNW_IN / 1000, h - 2 * draw.DNW_IN / 1000
    assert pw == pytest.approx(inner_w * inner_h, abs=0.01)
    assert built.wells["pw_perim"] == pytest.approx(2 * (inner_w + inner_h), abs=0.01)
    assert outer == pytest.approx((w + 2 * draw.DNW_OUT / 1000) * (h + 2 * draw.DNW_OUT / 1000), abs=0.01)
    assert BLOCK.well_geometry(LAB7.circuit_params(params())) == built.wells


def test_bulk_tied_to_in_drops_the_bulk_switches_in_schematic_and_layout():
    """The planted design error (a patch to the block's template) is drawn as the schematic it makes."""
    got = patched.evaluate("lab7", "wrong_bulk_tied_to_in", f"""
from lodge import blocks, labs
from lodge.labs import lab4
from lodge.params import load_params
lab7 = labs.get("lab7")
p = {{**load_params(lab7.param_schema(), {str(CASES / "lab7" / "reference.yaml")!r}), "_source": "reference.yaml"}}
built = blocks.layout_module("bootstrap33").build(p)
result = {{"text": lab4.LAB.sampler_text(lab7.circuit_params(p)), "inner": list(built.inner),
          "labels": sorted({{lab.text for lab in built.cell.labels}}), "saved": lab4.LAB.saved_nodes(lab7.circuit_params(p)),
          "junctions": lab4.LAB.junction_text(lab7.circuit_params(p))}}
""")
    text = got["text"]
    assert "XMBI" not in text and "XMBH" not in text and "XMSW out gate in in " in text and "XMIN bb gate in in " in text
    assert "pb" not in got["inner"] and "pb" not in got["labels"]
    assert got["saved"] == [*BLOCK.PORTS, "x1.bb", "x1.bt", "x1.gate", "x1.n1", "x1.x"]
    assert "XDPW in vdd" in got["junctions"]
    assert "x1.pb" in lab4.LAB.saved_nodes(LAB7.circuit_params(params()))  # the product's own, unpatched


def test_tcl_script_paints_every_rectangle_and_saves_under_its_folder(tmp_path):
    built = BLOCK.build(params())
    tcl = magic_writer.tcl_script(built.cell, tmp_path / "sampler.mag", tmp_path / "sampler.gds")
    assert tcl.count("; paint ") == len(built.cell.rects)
    made = dict(re.findall(r"label (\w+) c metal2\nport make (\d+)", tcl))
    assert made == {name: str(i + 1) for i, name in enumerate(BLOCK.PORTS)}
    assert f"cd {{{tmp_path.resolve()}}}" in tcl and "\nsave sampler\n" in tcl and "gds write sampler.gds" in tcl
    # wells and diffusion before poly (poly across a diffusion makes the transistor)
    assert tcl.index("paint dnwell") < tcl.index("paint mvndiff") < tcl.index("paint poly")
    with pytest.raises(ValueError):
        magic_writer.tcl_script(geometry.Cell("x", [geometry.Rect("glass", 0, 0, 5, 5)]),
                                tmp_path / "x.mag", tmp_path / "x.gds")


def test_rectangles_off_the_grid_are_refused():
    with pytest.raises(ValueError):
        geometry.Rect("metal1", 0, 0, 7, 10)


def _labels(cell, text):
    return [lab for lab in cell.labels if lab.text == text]


def _faulted(case):
    """The cell the planted fault's patched layout writer draws for the reference's parameters."""
    return patched.layout_module("lab7", case, "bootstrap33").build(params())


def test_faults_change_only_what_they_name():
    ref = BLOCK.build(params()).cell
    gate_y = _labels(ref, "gate")[0].y
    on_gate = lambda cell: [r for r in cell.on("metal3") if r.y0 < gate_y < r.y1 and r.y1 - r.y0 == BLOCK.GATE_W]
    assert len(on_gate(ref)) == 1 and len(on_gate(_faulted("wrong_open_gate").cell)) == 2
    unshielded = _faulted("wrong_no_shield").cell
    # no metal-5 plate over the gate track (nor its via stack), no metal-3 plates over the heads
    assert ref.on("metal5") and not unshielded.on("metal5")
    assert len(unshielded.on("metal3")) < len(ref.on("metal3"))
    assert len(_faulted("wrong_no_guard_ring").cell.on("mvpsubdiff")) == len(ref.on("mvpsubdiff")) - 4
    shorted = _faulted("wrong_short").cell
    assert len(shorted.on("via1")) == len(ref.on("via1")) + 2
    poly = _faulted("wrong_poly_spacing").cell
    assert len(poly.on("poly")) == len(ref.on("poly")) + 1
    wide = {d.name: d for d in patched.layout_module("lab7", "wrong_switch_width", "bootstrap33").devices(params())}
    assert wide["MSW"].w_um == 8 and params()["w_switch_um"] == 6
    label_tied = _faulted("wrong_ring_label_tie").cell
    assert len(label_tied.on("via1")) == len(ref.on("via1")) - 1
    assert sorted(lab.port or 0 for lab in _labels(label_tied, "vss")) == [0, 6]
    beside = _faulted("wrong_out_beside_in").cell
    assert len(beside.on("metal2")) == len(ref.on("metal2")) + 1


def test_the_product_offers_no_fault_switch(tmp_path):
    """Faults are patches to a copy, not keys of the product: a parameter file with a fault key is refused as an
    unknown parameter (exit 2, nothing graded), here and in the specification's case beside the repository."""
    bad = tmp_path / "with_fault_key.yaml"
    bad.write_text((CASES / "lab7" / "reference.yaml").read_text() + "fault_no_guard_ring: 1\n")
    shared = REPO.parent / "shared" / "cases" / "c-lab7-fault-key" / "with_fault_key.yaml"
    assert shared.exists(), f"{shared}: the specification's case is missing beside the repository"
    for case in (bad, shared):
        with pytest.raises(LodgeError, match="fault_no_guard_ring"):
            load_params(LAB7.param_schema(), case)
        assert cli.main(["layout", "lab7", str(case), "--short", "--corners", "tt", "--out", str(tmp_path / "o"),
                         "--quiet"]) == 2
        assert not (tmp_path / "o" / "report.json").exists()
    for lab_id in labs.LAB_IDS:  # no lab's schema, circuit or layout, has a fault key
        lab = labs.get(lab_id)
        keys = set(lab.param_schema()) | set(getattr(lab, "layout_param_schema", dict)())
        assert not {k for k in keys if k.startswith("fault_") or k == "bulk_tied_to_in"}, lab_id


@pytest.mark.parametrize("aspect", [0.25, 0.5, 1, 2, 4])
def test_mim_sides_keep_the_capacitance(aspect):
    w, l_ = draw.mim_sides_um(0.5, aspect)
    assert 2.0 * (w + 0.15) * (l_ + 0.15) == pytest.approx(500.0, rel=0.003)
    assert (l_ + 0.15) / (w + 0.15) == pytest.approx(aspect, rel=0.01)


def test_lvs_schematic_is_lab4_text_unless_an_aspect_changes_a_mim():
    p = params()
    assert BLOCK.schematic(p) == lab4.LAB.sampler_text(LAB7.circuit_params(p)).rstrip("\n") + "\n"
    text = BLOCK.schematic({**p, "ch_aspect": 2.0})
    w, l_ = draw.mim_sides_um(p["c_hold_pf"], 2.0)
    assert f"XCH out vss sky130_fd_pr__cap_mim_m3_1 W={w} L={l_}" in text
    assert "XMSW out gate in pb sky130_fd_pr__nfet_g5v0d10v5 W=6.0 L=0.5 " in text


def test_impossible_sizes_are_clean_errors():
    with pytest.raises(LodgeError, match=r"^reference.yaml: key 'switch_fingers': 5 fingers .* at most 2 at this width"):
        BLOCK.build(params(w_switch_um=1.0, switch_fingers=5))
    with pytest.raises(LodgeError, match="c_hold_pf"):
        BLOCK.build(params(c_hold_pf=0.005))


def test_schema_refuses_strings_and_unknown_keys(tmp_path):
    schema = LAB7.param_schema()
    good = {k: v for k, v in params().items() if not k.startswith("_")}
    with pytest.raises(LodgeError, match="switch_fingers"):
        validate(schema, {**good, "switch_fingers": "yes"}, tmp_path / "x.yaml")
    with pytest.raises(LodgeError, match="unknown"):
        validate(schema, {**good, "shield_layer": 3}, tmp_path / "x.yaml")
    bad = tmp_path / "bad.yaml"
    bad.write_text("w_switch_um: ten\n")
    assert cli.main(["layout", "lab7", str(bad), "--out", str(tmp_path / "o")]) == 2
    assert cli.main(["layout", "lab2", str(CASES / "lab2" / "reference.yaml"), "--out", str(tmp_path / "o")]) == 2


def test_lodge_grade_lab7_points_to_lodge_layout(tmp_path, capsys):
    assert cli.main(["grade", "lab7", str(CASES / "lab7" / "reference.yaml"), "--out", str(tmp_path)]) == 2
    assert "lodge layout lab7" in capsys.readouterr().err


NETGEN_OK = """Circuit 1 cell sky130_fd_pr__nfet_g5v0d10v5 and Circuit 2 cell sky130_fd_pr__nfet_g5v0d10v5 are black boxes.
Netlists match uniquely.
Cell pin lists are equivalent.
Final result: Circuits match uniquely.
"""


def test_netgen_report_parsing():
    assert lvs.parse_report(NETGEN_OK, Path("r")).passed
    props = NETGEN_OK.replace("Netlists match uniquely.", "Netlists match uniquely with property errors.\n"
                              " w circuit1: 8   circuit2: 10   (delta=22%, cutoff=1%)") + "Property errors were found.\n"
    r = lvs.parse_report(props, Path("r"))
    assert not r.passed and "w 8 vs 10" in r.reason
    boxed = "Circuit 1 cell booster and Circuit 2 cell booster are black boxes.\n" + NETGEN_OK
    assert "booster" in lvs.parse_report(boxed, Path("r")).reason
    assert not lvs.parse_report(NETGEN_OK.replace("Circuits match uniquely.", "Netlists do not match."),
                                Path("r")).passed
    with pytest.raises(LodgeError):
        lvs.parse_report("netgen died", Path("r"))


def test_each_term_of_the_lvs_verdict_fails_it_alone():
    """The LVS verdict is the AND of its terms (match, no property error, pins, no black box of our own): each one
    failing alone, the others holding, fails lvs_match, and the report of each names its own term only."""
    terms = {"match": NETGEN_OK.replace("Final result: Circuits match uniquely.", "Final result: Netlists do not match."),
             "property": NETGEN_OK.replace("Final result: Circuits match uniquely.",
                                           "Final result: Circuits match uniquely with property errors.")
             + " w circuit1: 6.07   circuit2: 6   (delta=1.2%, cutoff=1%)\nProperty errors were found.\n",
             "pins": NETGEN_OK.replace("Cell pin lists are equivalent.", "Cell pin lists for sampler and sampler altered "
                                       "to match.\nPin mismatch: in vs out."),
             "black box": "Circuit 1 cell booster and Circuit 2 cell booster are black boxes.\n" + NETGEN_OK}
    words = {"match": "netlists do not match", "property": "property errors", "pins": "pins do not match",
             "black box": "black boxes"}
    for term, text in terms.items():
        r = lvs.parse_report(text, Path("r"))
        assert not r.passed, term
        assert [w for w in words.values() if w in r.reason] == [words[term]], (term, r.reason)


def _ext_node(kind, net, areas):
    """A Magic .ext node record: name, R, C, x, y, type, then area and perimeter for each resistance class (the
    first ones given, the rest 0)."""
    areas = list(areas) + [0] * (len(lvs.resist_classes()) - len(areas))
    return f'{kind} "{net}" 10 20 0 0 m1 ' + " ".join(f"{a} {4 * int(a ** 0.5)}" for a in areas)


def test_each_well_on_another_net_fails_lvs_alone():
    """The well check reads the nets of the extracted wells (.ext areas by resistance class: pwell, dnwell,
    nwell): the deep n-well on the junctions' net, each n-well on a pfet's bulk (or the deep n-well's net),
    each p-well on an nfet's bulk or ground, and every well the block draws found: one well on a wrong net is
    two errors (there, and missing where it is drawn); one drawn well not found at all is one."""
    classes = lvs.well_classes()
    assert classes == {"pwell": 0, "dnwell": 1, "nwell": 2}
    sch = (".subckt sampler in out vdd vss\nXM1 out g in pb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n"
           "XM2 bt g vdd bt sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n.ends\n")
    good = {"pb": [9e5, 0, 0], "vdd": [0, 4e6, 3e6], "bt": [0, 0, 7e5], "vss": [0, 0, 0]}
    ext = lambda nets: "\n".join(_ext_node("substrate" if n == "vss" else "node", n, a + [0] * 4)  # noqa: E731
                                 for n, a in nets.items())
    assert lvs.well_tie_errors(lvs.well_nets(ext(good), classes), sch, "sampler", "vdd", "vss") == []
    wrong = {"dnwell": {**good, "vdd": [0, 0, 3e6], "vss": [0, 4e6, 0]},  # the deep n-well on vss
             "nwell": {**good, "bt": [0, 0, 0], "x": [0, 0, 7e5]},  # a pfet's n-well on a net no pfet has
             "pwell": {**good, "pb": [0, 0, 0], "in": [9e5, 0, 0]}}  # the isolated p-well on another net
    for kind, nets in wrong.items():  # on a wrong net, and so missing from the net the block draws it on
        errors = lvs.well_tie_errors(lvs.well_nets(ext(nets), classes), sch, "sampler", "vdd", "vss")
        assert len(errors) == 2 and errors[0].startswith(kind + " on ") and \
            errors[1].startswith(f"no {kind} found on "), (kind, errors)
    for kind, net in (("pwell", "pb"), ("dnwell", "vdd"), ("nwell", "bt")):  # one drawn well not found at all
        nets = {n: [0 if k == classes[kind] and n == net else a for k, a in enumerate(areas)]
                for n, areas in good.items()}
        errors = lvs.well_tie_errors(lvs.well_nets(ext(nets), classes), sch, "sampler", "vdd", "vss")
        assert errors == [f"no {kind} found on {net} (the block draws one there)"], (kind, errors)


def test_an_ext_without_its_node_records_or_with_short_ones_is_unreadable():
    """The well check's input garbled: no node records (nothing found is not a pass), a record cut after the
    first class (an .ext of fewer resistance classes than the technology's), an area that is no number."""
    classes = lvs.well_classes()
    good = "\n".join([_ext_node("node", "pb", [9e5]), _ext_node("substrate", "vss", [])])
    assert lvs.well_nets(good, classes)["pwell"] == {"pb"}
    with pytest.raises(LodgeError, match="no node or substrate record"):
        lvs.well_nets("timestamp 1\nversion 8.3\ntech sky130A\n", classes)
    cut = "\n".join(" ".join(line.split()[:9]) for line in good.splitlines())
    with pytest.raises(LodgeError, match="record of 9 fields"):
        lvs.well_nets(cut, classes)
    with pytest.raises(LodgeError, match="no number"):
        lvs.well_nets(good.replace(" 900000.0 ", " x "), classes)


def test_pex_merge_takes_resistors_from_one_run_and_capacitors_from_the_other():
    rc = (".subckt sampler in out clk clkb vdd vss\nX0 out.t0 gate.t1 in.t0 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5\n"
          "R0 out out.t0 3.1\nR1 in in.t0 2.0\nR2 gate gate.t1 400\nC0 gate.t1 vss 20f\n.ends\n")
    c = ".subckt sampler in out clk clkb vdd vss\nX0 out gate in vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5\n" \
        "C0 gate vss 4.6f\nC1 in out 1.7f\n.ends\n"
    text = pex.merge(rc, c, "sampler", BLOCK.PORTS)
    assert "C0 gate vss 4.6f" in text and "C1 in out 1.7f" in text and "20f" not in text
    # resistors renumbered in canonical order (sorted by nodes), so Magic's hash order cannot change them
    assert "R0 gate gate.t1 400\nR1 in in.t0 2.0\nR2 out out.t0 3.1" in text and text.count("\nX0 ") == 1
    shuffled = rc.replace("R0 out out.t0 3.1\nR1 in in.t0 2.0\n", "R7 in in.t0 2.0\nR3 out out.t0 3.1\n")
    assert pex.merge(shuffled, c, "sampler", BLOCK.PORTS) == text
    assert {"gate", "gate.t1", "in", "out"} <= pex.node_names(text)
    with pytest.raises(LodgeError, match="ports"):
        pex.merge(rc.replace("clkb vdd", "vdd clkb"), c, "sampler", BLOCK.PORTS)


def test_lyrdb_parsing(tmp_path):
    f = tmp_path / "r.lyrdb"
    whole = ("<report-database><categories><category><name>poly.2</name></category></categories><items>"
             "<item><category>'poly.2'</category></item><item><category>'poly.2'</category></item>"
             "<item><category>'m1.1'</category></item></items></report-database>")
    f.write_text(whole)
    r = drc.parse_lyrdb(f)
    assert r.count == 3 and r.by_rule == {"poly.2": 2, "m1.1": 1}
    f.write_text("<report-database><categories/><items/></report-database>")
    assert drc.parse_lyrdb(f).count == 0  # a clean run
    # garbled: never a count of 0
    for text, why in ((whole.replace("<items>", "").replace("</items>", ""), "no <items>"),
                      (whole.replace("<categories><category><name>poly.2</name></category></categories>", ""),
                       "no <categories>"),
                      (whole[:len(whole) // 2], "unreadable"), ("", "unreadable"),
                      (whole.replace("<category>'m1.1'</category>", ""), "without a category"),
                      (whole.replace("report-database", "rdb"), "not <report-database>")):
        f.write_text(text)
        with pytest.raises(LodgeError, match=why):
            drc.parse_lyrdb(f)


def test_the_specification_garbled_drc_report_is_an_error():
    """The specification's case (../shared/cases/c-garbled-drc-report): lab 7's KLayout report without its
    <items> element is unreadable (an ERROR of the row), not 0 errors."""
    case = REPO.parent / "shared" / "cases" / "c-garbled-drc-report" / "no_items.lyrdb"
    assert case.exists(), f"{case}: the specification's case is missing beside the repository"
    with pytest.raises(LodgeError, match="no <items> section"):
        drc.parse_lyrdb(case)


def test_magic_drc_output_garbled_is_an_error(tmp_path, monkeypatch):
    """Magic's DRC summary without its total, or with a line that is not a count and a rule, is an error."""
    monkeypatch.setattr(drc.tools, "magic", lambda *a, **k: None)
    mag = tmp_path / "sampler.mag"
    mag.write_text("magic\n")
    out = tmp_path / "w" / "drc.txt"
    out.parent.mkdir()
    for text, ok in (("total 2\n1\tpoly.2\n1\tm1.1\n", 2), ("total 0\n", 0), ("", None), ("total two\n", None),
                     ("total 1\none\tpoly.2\n", None), ("total 1\n1\n", None)):
        out.write_text(text)
        if ok is None:
            with pytest.raises(LodgeError):
                drc.magic_drc(mag, out.parent)
        else:
            assert drc.magic_drc(mag, out.parent).count == ok


# ---------------------------------------------------------------- the checkers on planted geometry

GDS_MAKER = """
import pya
ly = pya.Layout(); ly.dbu = 0.001
top = ly.create_cell("t")
for (ld, dt, x0, y0, x1, y1) in BOXES:
    top.shapes(ly.layer(ld, dt)).insert(pya.Box(x0, y0, x1, y1))
for (ld, dt, x, y, s) in TEXTS:
    top.shapes(ly.layer(ld, dt)).insert(pya.Text(s, pya.Trans(x, y)))
ly.write(OUT)
"""


def make_gds(path: Path, boxes, texts) -> Path:
    script = path.with_suffix(".py")
    script.write_text(f"BOXES = {boxes!r}\nTEXTS = {texts!r}\nOUT = {str(path)!r}\n" + GDS_MAKER)
    subprocess.run(["klayout", "-b", "-r", str(script)], check=True, capture_output=True)
    return path


VSS_PIN = [(68, 16, 1000, 4000, 1300, 4300)]  # a metal-1 pin box; the vss text sits inside it
GUARD = {"ground": "vss", "shield_net": "gate", "guard": [["hold capacitor", "out", "capm"]]}
PORTS = ("in", "out", "vss")


def run_checks(tmp_path, name, boxes, texts, config=GUARD):
    return checks.run_checks(make_gds(tmp_path / f"{name}.gds", boxes, texts), tmp_path / name, PORTS, config)


def ring(x0, y0, x1, y1, w=300, gap=False):
    """A p-tap ring (tap 65/44 under psdm 94/20) with li and a metal-1 band over it all round."""
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
    boxes = []
    for i, (a, b, c, d) in enumerate(sides):
        if gap and i == 0:  # bottom side in two pieces, 1 um apart
            boxes += [(65, 44, a, b, (a + c) // 2 - 500, d), (65, 44, (a + c) // 2 + 500, b, c, d)]
        else:
            boxes.append((65, 44, a, b, c, d))
        boxes += [(68, 20, a, b, c, d), (67, 20, a, b, c, d)]
    boxes.append((94, 20, x0 - 200, y0 - 200, x1 + 200, y1 + 200))
    # contacts (licon, mcon) on the left side only: enough to join tap, li and metal 1
    boxes += [(66, 44, x0 + 65, y0 + 1000, x0 + 235, y0 + 1170), (67, 44, x0 + 65, y0 + 1000, x0 + 235, y0 + 1170)]
    return boxes


# the hold capacitor: MIM top plate (capm) with its via3 and metal 4, whose pin and text say `out`
HOLD = [(89, 44, 3000, 3000, 7000, 7000), (70, 44, 4000, 4000, 4200, 4200), (71, 20, 3100, 3100, 6900, 6900),
        (70, 20, 2800, 2800, 7200, 7200), (71, 16, 4900, 4900, 5100, 5100)]
OUT_TEXT = (71, 5, 5000, 5000, "out")
ELSEWHERE = [(68, 20, 20000, 0, 21000, 1000), (68, 16, 20400, 400, 20600, 600)]  # a separate metal-1 piece


@pytest.mark.layout
@pytest.mark.parametrize("case, rings", [("closed", 1), ("gap", 0), ("floating", 0), ("outside", 0),
                                         ("label_only", 0), ("two_vss_ports", 0)])
def test_guard_ring_checker(tmp_path, case, rings):
    """A ring counts only when closed, round the target, and joined in metal to the vss port pin."""
    texts = [OUT_TEXT]
    if case == "floating":  # a closed ring; the vss port is a separate piece of metal
        boxes = ring(1000, 1000, 9000, 9000) + HOLD + ELSEWHERE
        texts.append((68, 5, 20500, 500, "vss"))
    elif case == "label_only":  # the planted fault: the ring carries a vss text but no metal to the vss port
        boxes = ring(1000, 1000, 9000, 9000) + HOLD + ELSEWHERE
        texts += [(68, 5, 1150, 5000, "vss"), (68, 5, 20500, 500, "vss")]
    elif case == "two_vss_ports":  # vss pins on two separate nets: which is vss? neither is taken
        boxes = ring(1000, 1000, 9000, 9000) + HOLD + ELSEWHERE + VSS_PIN
        texts += [(68, 5, 1150, 4150, "vss"), (68, 5, 20500, 500, "vss")]
    elif case == "outside":  # a closed vss ring beside the capacitor, not around it
        boxes = ring(10000, 1000, 18000, 9000) + HOLD + [(68, 16, 10000, 4000, 10300, 4300)]
        texts.append((68, 5, 10150, 4150, "vss"))
    else:
        boxes = ring(1000, 1000, 9000, 9000, gap=case == "gap") + HOLD + VSS_PIN
        texts.append((68, 5, 1150, 4150, "vss"))
    res = run_checks(tmp_path, case, boxes, texts)
    assert res.guard_rings == rings
    if case in ("label_only", "two_vss_ports"):
        assert res.label_conflicts == ["vss"] and any("label vss is on 2 separate nets" in n for n in res.notes)
    else:
        assert res.label_conflicts == []
    if case == "two_vss_ports":
        assert any("port pin vss on 2 nets" in n for n in res.notes)


@pytest.mark.layout
@pytest.mark.parametrize("ringed", [(True, True), (True, False), (False, True)])
def test_guard_ring_count_is_per_target(tmp_path, ringed):
    """Two guard targets (two hold capacitors): each ring counts for its own target only, so one target without
    its ring, whichever, leaves the count one short of the targets (the row's limit is the number of targets)."""
    shift = 12000
    config = {**GUARD, "guard": [["hold capacitor", "out", "capm"], ["second capacitor", "in", "capm"]]}
    second = [(ld, dt, x0 + shift, y0, x1 + shift, y1) for ld, dt, x0, y0, x1, y1 in HOLD]
    boxes, texts = HOLD + second + VSS_PIN, [OUT_TEXT, (71, 5, 5000 + shift, 5000, "in"), (68, 5, 1150, 4150, "vss")]
    for k, on in enumerate(ringed):
        if on:
            boxes += ring(1000 + k * shift, 1000, 9000 + k * shift, 9000)
    boxes.append((68, 20, 1000, 4000, 9000 + shift, 4300))  # one vss metal-1 strap through both rings' left sides
    res = run_checks(tmp_path, "two_" + "".join("1" if on else "0" for on in ringed), boxes, texts, config)
    assert res.guard_rings == sum(ringed), (ringed, res.notes)


GATE = [(69, 20, 0, 0, 20000, 300)]  # a 20 um gate wire on metal 2 (6 um2)
GATE_TEXT = (69, 5, 100, 150, "gate")
VSS_PORT = [(68, 20, 30000, 0, 31000, 1000), (68, 16, 30400, 400, 30600, 600)]
VSS_PORT_TEXT = (68, 5, 30500, 500, "vss")
VIA = lambda ld, x, y: (ld, 44, x - 100, y - 100, x + 100, y + 100)  # noqa: E731


def _plate(layer, x0, x1, y0=-300, y1=600):
    """A vss plate on `layer` from x0 to x1, joined to the vss port's metal 1 through vias at x = 30500."""
    stack = [(68, 20, 30000, -300, 31000, 1000)]
    for ld in range(69, layer + 1):
        stack += [VIA(ld - 1, 30500, 500), (ld, 20, 30000, -300, 31000, 1000)]
    return [(layer, 20, x0, y0, x1, y1), (layer, 20, x1 - 10, y0, 31000, y0 + 300)] + stack


@pytest.mark.layout
@pytest.mark.parametrize("case, above, below", [
    ("covered", 100.0, 100.0),  # vss metal 3 over the whole wire, nothing under it
    ("half", 50.0, 100.0),  # vss metal 3 over half of it
    ("other_net", 0.0, 100.0),  # a plate over it that is not joined to the vss port
    ("label_only_plate", 0.0, 100.0),  # a plate carrying a vss text, not joined in metal
    ("crossing_under", 100.0, 95.0),  # an `in` wire 1 um wide crossing under it in metal 1
    ("vss_between", 100.0, 100.0),  # the same crossing, with a vss metal-2 plate between (gate on metal 3)
])
def test_shield_checker_above_and_below(tmp_path, case, above, below):
    gate, text = GATE, GATE_TEXT
    boxes, texts = list(VSS_PORT), [VSS_PORT_TEXT]
    if case == "covered":
        boxes += _plate(70, -300, 20300)
    elif case == "half":
        boxes += _plate(70, -300, 10000)
    elif case in ("other_net", "label_only_plate"):
        boxes.append((70, 20, -300, -300, 20300, 600))
        texts.append((70, 5, 5000, 500, "bt" if case == "other_net" else "vss"))
    elif case == "crossing_under":
        boxes += _plate(70, -300, 20300) + [(68, 20, 9500, -2000, 10500, 2000)]
        texts.append((68, 5, 10000, -1500, "in"))
    else:  # gate on metal 3 between a vss metal-4 plate and a vss metal-2 plate; `in` under both
        gate, text = [(70, 20, 0, 0, 20000, 300)], (70, 5, 100, 150, "gate")
        boxes += _plate(71, -300, 20300) + [(69, 20, -300, -300, 20300, 600)] + \
            [(68, 20, 9500, -2000, 10500, 2000)]
        boxes.append((69, 20, 20290, -300, 30500, 0))  # the metal-2 plate joined to the port's stack
        texts.append((68, 5, 10000, -1500, "in"))
    res = run_checks(tmp_path, case, boxes + gate, texts + [text])
    assert res.shield_above_pct == pytest.approx(above, abs=0.01)
    assert res.shield_below_pct == pytest.approx(below, abs=0.01)


@pytest.mark.layout
def test_shield_checker_counts_li_and_poly_gate_wiring(tmp_path):
    """A gate routed in li and poly is gate wiring: with no vss metal above, it reads unshielded."""
    boxes = list(VSS_PORT) + [(66, 20, 0, 0, 10000, 300), (67, 20, 9000, 0, 20000, 300),
                              VIA(66, 9500, 150)]  # poly joined to li by a licon
    res = run_checks(tmp_path, "li_poly", boxes, [VSS_PORT_TEXT, (67, 5, 19000, 150, "gate")])
    assert set(res.gate_by_layer) == {"poly", "li"}
    assert res.gate_by_layer["poly"]["um2"] == pytest.approx(3.0) and res.gate_by_layer["li"]["um2"] == pytest.approx(3.3)
    assert res.shield_above_pct == 0.0
    covered = run_checks(tmp_path, "li_poly_covered", boxes + _plate(68, -300, 20300)[:1] +
                         [(68, 20, 20000, -300, 31000, 0)], [VSS_PORT_TEXT, (67, 5, 19000, 150, "gate")])
    assert covered.shield_above_pct == pytest.approx(100.0)


# ---------------------------------------------------------------- the whole flow

@pytest.mark.layout
def test_reference_passes_every_row_at_the_short_form():
    short = SHORT
    rep = layout_case("reference", short)
    assert_reference(rep, "lab7")  # the single-ended pedestal after layout is listed in spec/unmet.yaml
    assert row(rep, "drc_magic_errors").value == 0 and row(rep, "drc_klayout_errors").value == 0
    assert row(rep, "lvs_match").value == 1
    assert row(rep, "area_um2").value <= 2500
    for c in short:
        for fig in POST_ROWS:
            assert row(rep, fig, c).value is not None
    out = OUT / "reference"
    assert (out / "layout.png").stat().st_size > 10_000 and Path(rep.plots[0]) == out / "layout.png"
    assert "| sfdr_db | tt |" in (out / "report.md").read_text()
    # the inner nodes lab 4 reads survive the R+C extraction, pb (the isolated well) among them
    assert {"gate", "bt", "bb", "x", "n1", "pb"} <= pex.node_names((out / "pex" / "sampler_rc.spice").read_text())
    # LVS compared pb as a net of its own: the switch's bulk is neither vss nor in
    assert re.search(r"^X\S* \S+ gate \S+ pb sky130_fd_pr__nfet_g5v0d10v5 .*w=3 ",
                     (out / "lvs" / "layout.spice").read_text(), re.M)


# Each planted fault fails its named rows; beyond them it fails no row the reference passes (a failed LVS
# leaves the post-layout rows unmeasured: None, failing, since an extraction of a layout that is not the
# schematic is not trusted). A well tied to in spoils every row the held charge feeds: its junctions conduct in
# hold whenever in is above the held value.
FAULTS = {
    "wrong_open_gate": {"lvs_match"} | POST_ROWS,
    "wrong_poly_spacing": {"drc_magic_errors", "drc_klayout_errors"},
    "wrong_switch_width": {"lvs_match"} | POST_ROWS,
    "wrong_short": {"lvs_match"} | POST_ROWS,
    "wrong_no_guard_ring": {"guard_ring_count"},
    "wrong_no_shield": {"shield_above_pct"},
    "wrong_ring_label_tie": {"guard_ring_count", "lvs_label_conflicts"},
    "wrong_out_beside_in": {"post_hold_feedthrough_mv"},
    "wrong_dnwell_on_vss": {"lvs_match"} | POST_ROWS,
    "wrong_bulk_tied_to_in": {"post_well_forward_bias_v", "post_hold_feedthrough_mv", "post_sfdr_db",
                              "post_ron_variation_pct", "post_settling_error_mv", "post_pedestal_nonlinearity_mv"},
}


PLANTED_ROWS = {name: [p["row"] for p in yaml.safe_load((CASES / "planted.yaml").read_text())
                       if p["lab"] == "lab7" and p["case"] == name] for name in FAULTS}


@pytest.mark.layout
@pytest.mark.parametrize("name", sorted(FAULTS))
def test_planted_fault_fails_its_row(name):
    checks_only = name in CHECKS_ONLY
    rep = layout_case(name, simulate=not checks_only)
    ref = layout_case("reference", SHORT)
    graded = (lambda figs: figs - POST_ROWS) if checks_only else (lambda figs: figs)
    assert FAULTS[name] <= failed(rep)
    assert graded(failed(rep)) - failed(ref) <= FAULTS[name]
    for figure in PLANTED_ROWS[name]:  # what the CI summary calls caught: measured and failing
        assert_caught(rep, figure)
    if checks_only:
        assert all(row(rep, fig, "tt").value is None for fig in POST_ROWS)
    if "lvs_match" in FAULTS[name]:
        for fig in POST_ROWS:
            r = row(rep, fig, "tt")
            assert r.value is None and "LVS failed" in r.note
    if name == "wrong_switch_width":
        assert "property errors" in row(rep, "lvs_match").note and "w 8 vs 6" in row(rep, "lvs_match").note
    if name == "wrong_dnwell_on_vss":  # netgen matches (no device sits on the deep n-well): the drawn well's net
        assert "dnwell on vss" in row(rep, "lvs_match").note
    if name == "wrong_ring_label_tie":  # extraction merges the label-tied ring into vss: LVS cannot see it
        assert row(rep, "lvs_match").passed


def test_merged_extraction_does_not_depend_on_magics_element_order():
    """Magic lists parasitics in hash order, which changes between runs: the merged netlist must not."""
    ports = " ".join(BLOCK.PORTS)
    rc = (f".subckt sampler {ports}\nX0 out gate.t1 in vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5\n"
          "R0 gate.t1 gate 12.5\nR1 out.t0 out 3.1\n.ends\n")
    caps = ["C0 gate vss 1.5f", "C1 out in 0.2f", "C2 bt bb 22.4f", "C3 in gate 0.9f"]
    c_a = f".subckt sampler {ports}\n" + "\n".join(caps) + "\n.ends\n"
    c_b = f".subckt sampler {ports}\n" + "\n".join(reversed(caps)) + "\n.ends\n"
    rc_b = rc.replace("R0 gate.t1 gate 12.5\nR1 out.t0 out 3.1", "R7 out out.t0 3.1\nR3 gate gate.t1 12.5")
    merge = lambda a, b: pex.merge(a, b, "sampler", BLOCK.PORTS)
    assert merge(rc, c_a) == merge(rc_b, c_b)
    assert "C0 bb bt 22.4f" in merge(rc, c_a)


def test_planted_list_names_rows_each_fault_fails():
    """tests/cases/planted.yaml (what the CI summary prints) agrees with FAULTS (what the tests assert)."""
    import yaml
    listed = [(p["case"], p["row"]) for p in yaml.safe_load((CASES / "planted.yaml").read_text()) if p["lab"] == "lab7"]
    assert {case for case, _ in listed} == set(FAULTS)
    for case, figure in listed:
        assert figure in FAULTS[case], (case, figure)


def test_primitives_serve_a_thin_oxide_block():
    """A 1.8 V block draws its 01v8 devices and taps with the same primitives, in the thin-oxide types."""
    text = (".subckt s a b g vss\nXM1 a g b vss sky130_fd_pr__nfet_01v8 W=2 L=0.15\n"
            "XM2 a g b vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5\n.ends s\n")
    thin, thick = draw.devices_from_schematic(text, "s", {}, 4.0)
    assert not thin.thick and thick.thick
    cell = geometry.Cell("t")
    draw.fet(cell, thin, 0, 0)
    draw.tap_strip(cell, "p", 0, -1000, 2000, -710, thick=False)
    assert cell.on("ndiff") and cell.on("ndiffc") and cell.on("psubdiff") and not cell.on("mvndiff")
    assert "paint ndiff" in magic_writer.tcl_script(cell, Path("t.mag"), Path("t.gds"))


def test_a_tool_failure_leaves_an_error_report_not_the_previous_one(tmp_path, monkeypatch, capsys):
    """Issue 12's conventions in the layout flow: a fresh folder replaces the previous run's files only when
    complete; a tool that fails leaves an ERROR report in place of the previous one, and the command exits 2."""
    out = tmp_path / "out"
    (out).mkdir()
    (out / "report.json").write_text(json.dumps({"lab": "lab7", "status": "PASS", "pass": True, "rows": [1]}))
    (out / "notes.txt").write_text("mine")  # not lodge's: stays

    def broken(*args, **kwargs):
        raise LodgeError("magic/build.log: Magic layout build exited with status 1")
    monkeypatch.setattr(flow, "build_layout", broken)
    monkeypatch.setattr(flow, "tool", lambda name: name)  # no tool is needed before the build fails
    monkeypatch.setattr(flow, "library", lambda: None)
    assert cli.main(["layout", "lab7", str(CASES / "lab7" / "reference.yaml"), "--out", str(out), "--quiet"]) == 2
    data = json.loads((out / "report.json").read_text())
    assert data["status"] == "ERROR" and "Magic layout build" in data["error"]
    assert (out / "notes.txt").read_text() == "mine"
    assert not list(tmp_path.glob(".out.lodge-tmp-*"))  # the fresh folder is gone


def test_garbled_check_results_and_lvs_reports_are_errors(tmp_path, monkeypatch):
    """The other layout gates' inputs garbled: KLayout's rule-check results without a field, emptied or not
    JSON, and a netgen report without its final result, are errors (the row an ERROR), never a pass or a zero."""
    whole = {"guard_rings": 3, "guarded": ["a"], "shield_above_pct": 95.0, "shield_below_pct": 99.0,
             "gate_wiring_um2": 10.0, "gate_by_layer": {}, "label_conflicts": [], "area_um2": 900.0,
             "bbox_um": [0, 0, 30, 30], "notes": []}
    for name, text in (("whole", json.dumps(whole)),
                       ("no_rings", json.dumps({k: v for k, v in whole.items() if k != "guard_rings"})),
                       ("no_area", json.dumps({k: v for k, v in whole.items() if k != "area_um2"})),
                       ("cut", json.dumps(whole)[:40]), ("empty", "")):
        monkeypatch.setattr(checks.tools, "klayout",
                            lambda script, wdir, stem, what, args, _t=text: Path(args["out_json"]).write_text(_t))
        if name == "whole":
            assert checks.run_checks(tmp_path / "x.gds", tmp_path / name, PORTS, GUARD).guard_rings == 3
        else:
            with pytest.raises(LodgeError):
                checks.run_checks(tmp_path / "x.gds", tmp_path / name, PORTS, GUARD)
    report = "Circuit 1 contains 3 devices.\nCircuits match uniquely.\n"
    with pytest.raises(LodgeError, match="no final result"):
        lvs.parse_report(report, Path("lvs.out"))
    assert lvs.parse_report(report + "Final result: Circuits match uniquely.\n", Path("lvs.out")).passed
