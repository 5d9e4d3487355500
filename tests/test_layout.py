"""Lab 7: the layout writer (without tools), the checkers on planted geometry, and the whole flow on the
reference and the six planted faults (Magic, netgen, KLayout, ngspice: marked `layout`)."""
import re
import subprocess
from pathlib import Path

import pytest

from lodge import cli, netlist
from lodge.errors import LodgeError
from lodge.labs import lab4, lab7
from lodge.layout import checks, drc, flow, geometry, lvs, magic_writer, pex, sampler
from lodge.params import load_params, validate
from lodge.paths import CASES, REPO

OUT = REPO / "build" / "test" / "lab7"
LAB7 = lab7.LAB
POST_ROWS = {r["figure"] for r in LAB7.row_data() if r["figure"].startswith(flow.POST)}
_cache = {}


def params(name: str = "reference", **over) -> dict:
    p = load_params(LAB7.param_schema(), CASES / "lab7" / f"{name}.yaml")
    return {**p, **over, "_source": f"{name}.yaml"}


def layout_case(name: str, corners=("tt",)):
    key = (name, tuple(corners))
    if key not in _cache:
        _cache[key] = flow.layout("lab7", CASES / "lab7" / f"{name}.yaml", list(corners), True, OUT / name)
    return _cache[key]


def failed(report) -> set:
    return {r.figure for r in report.rows if not r.passed}


def row(report, figure, corner="-"):
    return next(r for r in report.rows if r.figure == figure and r.corner == corner)


# ---------------------------------------------------------------- the writer, no tool runs

def test_reference_geometry_has_every_pin_and_node_label():
    cell = sampler.build(params()).cell
    ports = sorted((lab.port, lab.text) for lab in cell.labels if lab.port is not None)
    assert [t for _, t in ports] == list(sampler.PORTS) and [i for i, _ in ports] == [1, 2, 3, 4, 5, 6]
    inner = {lab.text for lab in cell.labels if lab.port is None}
    assert inner == set(sampler.INNER)
    assert all(r.x0 % 5 == 0 and r.y1 % 5 == 0 for r in cell.rects)


def test_reference_devices_match_the_schematic_sizes():
    p = params()
    _, sch = netlist.subckt_devices(lab4.sampler_text(LAB7.lab4_params(p)), "sampler")
    drawn = {d.name: d for d in sampler.devices(p)}
    for dev in sch:
        name = dev.name[1:]
        if dev.model.endswith("cap_mim_m3_1"):
            continue
        assert drawn[name].w_um == pytest.approx(float(dev.params["W"]))
        assert drawn[name].l_um == pytest.approx(float(dev.params["L"]))
        assert (drawn[name].d, drawn[name].g, drawn[name].s) == dev.pins[:3]


def test_tcl_script_paints_every_rectangle_and_saves_under_its_folder(tmp_path):
    built = sampler.build(params())
    tcl = magic_writer.tcl_script(built.cell, tmp_path / "sampler.mag", tmp_path / "sampler.gds")
    assert tcl.count("; paint ") == len(built.cell.rects)
    made = dict(re.findall(r"label (\w+) c metal2\nport make (\d+)", tcl))
    assert made == {name: str(i + 1) for i, name in enumerate(sampler.PORTS)}
    assert f"cd {{{tmp_path.resolve()}}}" in tcl and "\nsave sampler\n" in tcl and "gds write sampler.gds" in tcl
    # nwell and diffusion before poly (poly across a diffusion makes the transistor)
    assert tcl.index("paint mvndiff") < tcl.index("paint poly")
    with pytest.raises(ValueError):
        magic_writer.tcl_script(geometry.Cell("x", [geometry.Rect("glass", 0, 0, 5, 5)]),
                                tmp_path / "x.mag", tmp_path / "x.gds")


def test_rectangles_off_the_grid_are_refused():
    with pytest.raises(ValueError):
        geometry.Rect("metal1", 0, 0, 7, 10)


def _m2_on_track(cell, net):
    lab = next(lab for lab in cell.labels if lab.text == net)
    return [r for r in cell.on("metal2") if r.y0 < lab.y < r.y1]


def test_faults_change_only_what_they_name():
    ref = sampler.build(params()).cell
    opened = sampler.build(params(fault_open_gate=1)).cell
    assert len(_m2_on_track(ref, "gate")) == 1 and len(_m2_on_track(opened, "gate")) == 2
    assert len(sampler.build(params(fault_no_shield=1)).cell.on("metal3")) < len(ref.on("metal3"))
    assert len(sampler.build(params(fault_no_guard_ring=1)).cell.on("mvpsubdiff")) == len(ref.on("mvpsubdiff")) - 4
    shorted = sampler.build(params(fault_short=1)).cell
    assert len(shorted.on("via1")) == len(ref.on("via1")) + 2
    poly = sampler.build(params(fault_poly_gap_um=0.1)).cell
    assert len(poly.on("poly")) == len(ref.on("poly")) + 1
    narrow = {d.name: d for d in sampler.devices(params(fault_switch_w_um=8))}
    assert narrow["MSW"].w_um == 8 and params(fault_switch_w_um=8)["w_switch_um"] == 10


@pytest.mark.parametrize("aspect", [0.25, 0.5, 1, 2, 4])
def test_mim_sides_keep_the_capacitance(aspect):
    w, l_ = sampler.mim_sides_um(0.5, aspect)
    assert 2.0 * (w + 0.15) * (l_ + 0.15) == pytest.approx(500.0, rel=0.003)
    assert (l_ + 0.15) / (w + 0.15) == pytest.approx(aspect, rel=0.01)


def test_lvs_schematic_is_lab4_text_unless_an_aspect_changes_a_mim():
    p = params()
    assert lvs.schematic(p, {}) == lab4.sampler_text(LAB7.lab4_params(p)).rstrip("\n") + "\n"
    text = lvs.schematic({**p, "ch_aspect": 2.0}, {})
    w, l_ = sampler.mim_sides_um(p["c_hold_pf"], 2.0)
    assert f"XCH out vss sky130_fd_pr__cap_mim_m3_1 W={w} L={l_}" in text
    assert "XMSW out gate in vss sky130_fd_pr__nfet_g5v0d10v5 W=10.0 L=0.5 " in text


def test_impossible_sizes_are_clean_errors():
    with pytest.raises(LodgeError, match="finger width"):
        sampler.build(params(w_switch_um=1.0, switch_fingers=5))
    with pytest.raises(LodgeError, match="c_hold_pf"):
        sampler.build(params(c_hold_pf=0.005))


def test_schema_refuses_strings_and_unknown_keys(tmp_path):
    schema = LAB7.param_schema()
    good = {k: v for k, v in params().items() if not k.startswith("_")}
    with pytest.raises(LodgeError, match="fault_short"):
        validate(schema, {**good, "fault_short": "yes"}, tmp_path / "x.yaml")
    with pytest.raises(LodgeError, match="unknown"):
        validate(schema, {**good, "shield_layer": 3}, tmp_path / "x.yaml")
    bad = tmp_path / "bad.yaml"
    bad.write_text("w_switch_um: ten\n")
    assert cli.main(["layout", "lab7", str(bad), "--out", str(tmp_path / "o")]) == 2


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


def test_pex_merge_takes_resistors_from_one_run_and_capacitors_from_the_other():
    rc = (".subckt sampler in out clk clkb vdd vss\nX0 out.t0 gate.t1 in.t0 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5\n"
          "R0 out out.t0 3.1\nR1 in in.t0 2.0\nR2 gate gate.t1 400\nC0 gate.t1 vss 20f\n.ends\n")
    c = ".subckt sampler in out clk clkb vdd vss\nX0 out gate in vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5\n" \
        "C0 gate vss 4.6f\nC1 in out 1.7f\n.ends\n"
    text = pex.merge(rc, c)
    assert "C0 gate vss 4.6f" in text and "C1 in out 1.7f" in text and "20f" not in text
    # resistors renumbered in canonical order (sorted by nodes), so Magic's hash order cannot change them
    assert "R0 gate gate.t1 400\nR1 in in.t0 2.0\nR2 out out.t0 3.1" in text and text.count("\nX0 ") == 1
    shuffled = rc.replace("R0 out out.t0 3.1\nR1 in in.t0 2.0\n", "R7 in in.t0 2.0\nR3 out out.t0 3.1\n")
    assert pex.merge(shuffled, c) == text
    assert {"gate", "gate.t1", "in", "out"} <= pex.node_names(text)
    with pytest.raises(LodgeError, match="ports"):
        pex.merge(rc.replace("clkb vdd", "vdd clkb"), c)


def test_lyrdb_parsing(tmp_path):
    f = tmp_path / "r.lyrdb"
    f.write_text("<report-database><items><item><category>'poly.2'</category></item>"
                 "<item><category>'poly.2'</category></item><item><category>'m1.1'</category></item></items>"
                 "</report-database>")
    r = drc.parse_lyrdb(f)
    assert r.count == 3 and r.by_rule == {"poly.2": 2, "m1.1": 1}
    f.write_text("<report-database><items/></report-database>")
    assert drc.parse_lyrdb(f).count == 0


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


def ring(x0, y0, x1, y1, w=300, gap=False):
    """A p-tap ring (tap 65/44 under psdm 94/20) with a metal-1 band over contacts all round."""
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


HOLD = [(89, 44, 3000, 3000, 7000, 7000), (70, 44, 4000, 4000, 4200, 4200), (71, 20, 3100, 3100, 6900, 6900),
        (70, 20, 2800, 2800, 7200, 7200)]


@pytest.mark.layout
@pytest.mark.parametrize("case, rings", [("closed", 1), ("gap", 0), ("floating", 0), ("outside", 0)])
def test_guard_ring_checker(tmp_path, case, rings):
    texts = [(71, 5, 5000, 5000, "out")]
    if case == "floating":  # a closed ring, but its metal carries no vss label
        boxes = ring(1000, 1000, 9000, 9000) + HOLD + [(68, 20, 20000, 0, 21000, 1000)]
        texts.append((68, 5, 20500, 500, "vss"))
    elif case == "outside":  # a closed vss ring beside the capacitor, not around it
        boxes = ring(10000, 1000, 18000, 9000) + HOLD
        texts.append((68, 5, 10150, 5000, "vss"))
    else:
        boxes = ring(1000, 1000, 9000, 9000, gap=case == "gap") + HOLD
        texts.append((68, 5, 1150, 5000, "vss"))
    gds = make_gds(tmp_path / f"{case}.gds", boxes, texts)
    assert checks.run_checks(gds, tmp_path / case).guard_rings == rings


@pytest.mark.layout
@pytest.mark.parametrize("case, pct", [("covered", 100.0), ("half", 50.0), ("other_net", 0.0), ("below", 0.0)])
def test_shield_checker(tmp_path, case, pct):
    gate = (69, 20, 0, 0, 20000, 300)  # a 20 um gate wire on metal 2
    texts = [(69, 5, 100, 150, "gate")]
    plate = {"covered": (70, 20, -300, -300, 20300, 600), "half": (70, 20, -300, -300, 10000, 600),
             "other_net": (70, 20, -300, -300, 20300, 600), "below": (68, 20, -300, -300, 20300, 600)}[case]
    layer = plate[0]
    texts.append((layer, 5, 5000, 500, "bt" if case == "other_net" else "vss"))
    res = checks.run_checks(make_gds(tmp_path / f"{case}.gds", [gate, plate], texts), tmp_path / case)
    assert res.shield_pct == pytest.approx(pct, abs=0.01)


# ---------------------------------------------------------------- the whole flow

@pytest.mark.layout
def test_reference_passes_every_row_at_three_corners():
    rep = layout_case("reference", ("tt", "ss", "ff"))
    assert rep.passed, [(r.figure, r.corner, r.value, r.note) for r in rep.rows if not r.passed]
    assert row(rep, "drc_magic_errors").value == 0 and row(rep, "drc_klayout_errors").value == 0
    assert row(rep, "lvs_match").value == 1
    assert row(rep, "area_um2").value <= 2500
    for c in ("tt", "ss", "ff"):
        for fig in POST_ROWS:
            assert row(rep, fig, c).value is not None and row(rep, fig, c).passed
    out = OUT / "reference"
    assert (out / "layout.png").stat().st_size > 10_000 and Path(rep.plots[0]) == out / "layout.png"
    assert "| sfdr_db | tt |" in (out / "report.md").read_text()
    # the inner nodes lab 4 reads survive the R+C extraction
    assert set(sampler.INNER) <= pex.node_names((out / "pex" / "sampler_rc.spice").read_text())


# Each planted fault fails its named row and nothing else, except that a failed LVS leaves the post-layout
# rows unmeasured (None, failing): an extraction of a layout that is not the schematic is not trusted.
FAULTS = {
    "wrong_open_gate": {"lvs_match"} | POST_ROWS,
    "wrong_poly_spacing": {"drc_magic_errors", "drc_klayout_errors"},
    "wrong_switch_width": {"lvs_match"} | POST_ROWS,
    "wrong_short": {"lvs_match"} | POST_ROWS,
    "wrong_no_guard_ring": {"guard_ring_count"},
    "wrong_no_shield": {"shield_pct"},
}


@pytest.mark.layout
@pytest.mark.parametrize("name", sorted(FAULTS))
def test_planted_fault_fails_its_row(name):
    rep = layout_case(name)
    assert failed(rep) == FAULTS[name]
    if "lvs_match" in FAULTS[name]:
        for fig in POST_ROWS:
            r = row(rep, fig, "tt")
            assert r.value is None and "LVS failed" in r.note
    if name == "wrong_switch_width":
        assert "property errors" in row(rep, "lvs_match").note and "w 8 vs 10" in row(rep, "lvs_match").note


def test_merged_extraction_does_not_depend_on_magics_element_order():
    """Magic lists parasitics in hash order, which changes between runs: the merged netlist must not."""
    ports = " ".join(pex.PORTS)
    rc = (f".subckt sampler {ports}\nX0 out gate.t1 in vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5\n"
          "R0 gate.t1 gate 12.5\nR1 out.t0 out 3.1\n.ends\n")
    caps = ["C0 gate vss 1.5f", "C1 out in 0.2f", "C2 bt bb 22.4f", "C3 in gate 0.9f"]
    c_a = f".subckt sampler {ports}\n" + "\n".join(caps) + "\n.ends\n"
    c_b = f".subckt sampler {ports}\n" + "\n".join(reversed(caps)) + "\n.ends\n"
    rc_b = rc.replace("R0 gate.t1 gate 12.5\nR1 out.t0 out 3.1", "R7 out out.t0 3.1\nR3 gate gate.t1 12.5")
    assert pex.merge(rc, c_a) == pex.merge(rc_b, c_b)
    assert "C0 bb bt 22.4f" in pex.merge(rc, c_a)
