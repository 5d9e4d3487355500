"""The oxide-stress and junction rows read every FET of the subcircuit as the deck simulated it, at the FET's own
terminal nodes: after layout the extracted terminals (net.tN), not the nets' label points. A junction whose two
sides are one net in the schematic (MBI's well and its source, both pb) is read across the well's extracted
resistance. Synthetic waves, no simulator: each case plants one terminal just past 0.3 V or just inside it."""
import numpy as np
import pytest

from lodge import netlist
from lodge.labs import BENCH_DECK, lab4, lab8, lab9
from lodge.params import load_params

from conftest import case_path

# Part of lab 7's extraction as Magic writes it (lodge.layout.pex): MSW in two fingers, MBI with its body pb.t4
# apart from its source pb.t5 on the well's metal, MBH and a pfet of the booster.
EXTRACTED = """.subckt sampler in out clk clkb vdd vss
X18 out.t1 gate.t4 in.t1 pb.t7 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
X9 in.t0 gate.t3 out.t0 pb.t8 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
X17 in.t3 gate.t6 pb.t5 pb.t4 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
X6 pb.t0 clkb.t3 vss.t5 vss.t4 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X2 bt.t5 gate.t7 vdd.t0 bt.t4 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
R0 pb.t4 pb 1468.25
R1 pb.t5 pb 2.1
XDPW pb vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
.ends sampler
"""
SCHEMATIC = """.subckt sampler in out clk clkb vdd vss
XMSW out gate in pb sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5
XMBI pb gate in pb sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2
XMBH pb clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5
XMCP bt gate vdd bt sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
.ends sampler
"""
T = np.linspace(0.0, 1e-6, 201)  # lab 4 grades junctions after its first period (100 ns)


def test_net_of_strips_only_the_extracted_suffix():
    assert [netlist.net_of(n) for n in ("pb.t4", "pb.n3", "pb", "vss.t17", "x1.pb.t12", "gate_p.t0", "a.b")] == \
        ["pb", "pb", "pb", "vss", "x1.pb", "gate_p", "a.b"]


def test_extracted_fets_are_named_after_their_schematic_device():
    _, ext = netlist.subckt_devices(EXTRACTED, "sampler")
    _, sch = netlist.subckt_devices(SCHEMATIC, "sampler")
    names = netlist.schematic_names(ext, sch)
    assert names == {"X18": "XMSW", "X9": "XMSW", "X17": "XMBI", "X6": "XMBH", "X2": "XMCP"}  # source/drain swap
    assert netlist.schematic_names(sch, sch) == {d.name: d.name for d in sch}
    assert netlist.device_label("X17", "XMBI") == "XMBI (X17)" and netlist.device_label("XMBI", "XMBI") == "XMBI"
    # a FET on nets no schematic FET has keeps its own name
    stray = [netlist.Device("X40", "sky130_fd_pr__nfet_g5v0d10v5", ("a.t0", "b.t0", "c.t0", "pb.t9"), {})]
    assert netlist.schematic_names(stray, sch) == {"X40": "X40"}


def test_probe_nodes_hold_every_extracted_terminal():
    nodes = netlist.probe_nodes(EXTRACTED, "sampler")
    assert nodes[:6] == ["in", "out", "clk", "clkb", "vdd", "vss"]
    assert {"x1.pb.t4", "x1.pb.t5", "x1.pb", "x1.gate.t6", "x1.vss.t5"} <= set(nodes)
    params = load_params(lab4.LAB.param_schema(), case_path("lab4", "reference"))
    saved = lab4.LAB.saved_nodes(params, EXTRACTED)
    assert saved[:len(lab4.LAB.saved_nodes(params))] == lab4.LAB.saved_nodes(params)  # the label points first
    assert {"x1.pb.t4", "x1.pb.t5", "x1.gate"} <= set(saved) and len(saved) == len(set(saved))
    ctx = lab4.LAB.extraction_context(params, EXTRACTED)
    assert ctx["sampler_netlist"] == EXTRACTED and "v(x1.pb.t4)" in ctx["saved"].split()


def _records(body_v: float, label_v: float = 0.0) -> dict:
    """Every node the extraction's devices touch at 0 V but: in at 1.5 V (no other junction forward), clk low,
    vdd 3.3 V, and from 200 ns MBI's body pb.t4 at body_v over its source pb.t5 at 0 V, the well's label point pb
    at label_v."""
    zero = np.zeros_like(T)
    late = T >= 200e-9
    w = {"time": T, "v(in)": zero + 1.5, "v(out)": zero + 1.5, "v(clk)": zero, "v(clkb)": zero + 3.3,
         "v(vdd)": zero + 3.3, "v(vss)": zero}
    for n in netlist.probe_nodes(EXTRACTED, "sampler")[6:]:
        w[f"v({n})"] = zero.copy()
    for n in ("x1.in.t0", "x1.in.t1", "x1.in.t3", "x1.out.t0", "x1.out.t1"):
        w[f"v({n})"] = zero + 1.5
    for n in ("x1.bt.t4", "x1.bt.t5", "x1.vdd.t0"):
        w[f"v({n})"] = zero + 3.3
    w["v(x1.pb.t4)"] = np.where(late, body_v, 0.0)
    w["v(x1.pb)"] = np.where(late, label_v, 0.0)
    return w


@pytest.mark.parametrize("body_v, fails", [(0.3003, True), (0.2997, False)])
def test_lab4_reads_the_isolated_well_at_the_extracted_terminals(tmp_path, body_v, fails):
    """Lab 7's case: MBI's body 0.3003 V over its own source must fail (0.2997 V pass), while the well's label
    point and every schematic net read 0 V: read at the label points (the schematic's pb, pb), the junction
    would be 0 V by construction."""
    params = load_params(lab4.LAB.param_schema(), case_path("lab4", "reference"))
    (tmp_path / BENCH_DECK).write_text(EXTRACTED)
    res = lab4.CornerResult()
    w = _records(body_v)
    lab4.LAB._stress_and_bias(res, tmp_path, params, {"static": w, "fft": w, "feedthrough": w})
    assert res.figures["well_forward_bias_v"] == pytest.approx(body_v, abs=1e-9)
    assert res.extras["well_forward_bias_v"]["junction"] == "XMBI (X17) bulk pb.t4 -> source pb.t5"
    assert (res.figures["well_forward_bias_v"] > 0.3) is fails
    assert set(res.data["stress"]) >= {"XMSW", "XMBI", "XMBH", "XMCP"}  # fingers reported as their device


def test_lab4_still_reads_the_well_to_deep_nwell_junction_at_its_diode(tmp_path):
    """The deep n-well's diode sits on the well's label point: a label point 0.31 V over vdd is that junction."""
    params = load_params(lab4.LAB.param_schema(), case_path("lab4", "reference"))
    (tmp_path / BENCH_DECK).write_text(EXTRACTED)
    res = lab4.CornerResult()
    w = _records(0.0, label_v=3.61)
    lab4.LAB._stress_and_bias(res, tmp_path, params, {"static": w})
    assert res.figures["well_forward_bias_v"] == pytest.approx(0.31)
    assert res.extras["well_forward_bias_v"]["junction"] == "well pb -> deep n-well (vdd)"


def test_lab9_reads_drain_stress_and_pfet_junctions_at_the_extracted_terminals():
    """A pfet's drain terminal 0.11 V over its well terminal, and an nfet's 1.96 V drain-source, read at the
    terminals while the label points stay inside."""
    _, ext = netlist.subckt_devices(EXTRACTED, "sampler")
    _, sch = netlist.subckt_devices(SCHEMATIC, "sampler")
    w = _records(0.0)
    w["v(x1.bt.t5)"] = w["v(x1.bt.t4)"] + 0.11  # MCP's drain over its n-well
    w["v(x1.out.t1)"] = w["v(x1.in.t1)"] + 1.96  # one finger of MSW across its channel
    got = lab9.drain_stress_and_pfet_forward([w], ext, ["in", "out", "clk", "clkb", "vdd", "vss"], stressed=1,
                                             names=netlist.schematic_names(ext, sch))
    assert got["pfet_forward_bias_v"] == (pytest.approx(0.11), "XMCP (X2)")
    assert got["drain_stress_vds_v"] == (pytest.approx(1.96), "XMSW (X18)")


def test_lab8_reads_the_isolated_wells_at_the_extracted_terminals(tmp_path):
    """Lab 8's well row reads its extraction's terminals too (one side's switch well, as Magic names it)."""
    text = EXTRACTED.replace(".subckt sampler in out clk clkb vdd vss",
                             ".subckt bpsampler inp inm outp outm clk clkb clke clkh vcmb vcmt vdd vss").replace(
        ".ends sampler", ".ends bpsampler").replace("pb", "pb_p").replace("gate", "gate_p").replace(
        " in.", " inp_x.").replace(" out.", " top_p.")
    (tmp_path / BENCH_DECK).write_text(text)
    params = load_params(lab8.LAB.param_schema(), case_path("lab8", "reference"))
    zero = np.zeros_like(T)
    w = {"time": T, **{f"v({n})": zero.copy() for n in netlist.probe_nodes(text, "bpsampler", skip=("vss",))}}
    w["v(x1.pb_p.t4)"] = np.where(T >= 200e-9, 0.3003, 0.0)
    res = lab8.CornerResult()
    lab8.LAB._stress(res, tmp_path, params, (w, w, w))
    assert res.figures["well_forward_bias_v"] == pytest.approx(0.3003)
    assert "X17" in res.extras["well_forward_bias_v"]["device"]
