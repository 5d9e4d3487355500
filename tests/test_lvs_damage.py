"""LVS alone catches a schematic damaged just past the kit setup's tolerance, for each of the three blocks: the
reference layout against a copy of its LVS schematic with one device's W 1.2 % wide, one device's L 1.25 % long
(both must fail lvs_match), W 0.8 % wide (inside the setup's 1 %: it must pass), and two ports swapped in the
subcircuit line (it must fail: the benches instantiate the block by position). Each damage is a patch this test
applies to a copy of the schematic text, never a parameter of the product."""
import re
from pathlib import Path

import pytest

from lodge import blocks
from lodge.errors import LodgeError
from lodge.layout import flow, lvs
from lodge.params import load_params
from lodge.paths import CASES, REPO

LAYOUT_LABS = ("lab7", "lab8", "lab9_layout")  # blocks bootstrap33, bottomplate33, thinox18


@pytest.fixture(scope="module", params=LAYOUT_LABS)
def laid_out(request, tmp_path_factory):
    lab = flow.layout_lab(request.param)
    block = blocks.layout_module(lab.block_name)
    case = CASES / request.param / "reference.yaml"
    p = load_params(getattr(lab, "layout_param_schema", lab.param_schema)(), case)
    work = tmp_path_factory.mktemp(request.param)
    _, mag, _ = flow.build_layout(block, {**p, "_source": str(case)}, work / "layout")
    return block, mag, block.schematic(p), work


def _first_fet(text: str, top: str) -> str:
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", top]:
            inside = True
        elif inside and words and "fet" in line and line.startswith("X"):
            return words[0]
    raise AssertionError(f"no FET in subckt {top}")


def scaled(text: str, device: str, key: str, factor: float) -> str:
    """Deliberate test damage: the schematic copy with `key` (W or L) of `device` multiplied by `factor`."""
    def one(m):
        return f"{m.group(1)}{float(m.group(2)) * factor:.4g}"
    out, hits = [], 0
    for line in text.splitlines():
        if line.split()[:1] == [device]:
            line, n = re.subn(rf"(\b{key}=)([0-9.eE+-]+)", one, line)
            hits += n
        out.append(line)
    assert hits == 1, f"{device} {key}: {hits} matches"
    return "\n".join(out) + "\n"


def swapped_ports(text: str, top: str, a: int = 0, b: int = 1) -> str:
    """Deliberate test damage: the schematic copy with ports a and b of `.subckt top` exchanged."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", top]:
            ports = words[2:]
            ports[a], ports[b] = ports[b], ports[a]
            line = " ".join([".subckt", top] + ports)
        out.append(line)
    return "\n".join(out) + "\n"


@pytest.mark.layout
def test_lvs_fails_each_damage_just_past_the_tolerance_and_passes_just_inside(laid_out):
    block, mag, schematic, work = laid_out
    top = block.SUBCKT
    dev = _first_fet(schematic, top)
    intact = lvs.run_lvs(mag, schematic, top, work / "intact", block.DNWELL_NET, block.CHECKS["ground"])
    assert intact.passed, intact.reason  # the reference itself matches, its wells on their nets
    cases = {"w_past": (scaled(schematic, dev, "W", 1.012), False, "property errors"),
             "l_past": (scaled(schematic, dev, "L", 1.0125), False, "property errors"),
             "w_inside": (scaled(schematic, dev, "W", 1.008), True, "circuits match uniquely"),
             "ports_swapped": (swapped_ports(schematic, top), False, "port order differs"),
             "clocks_swapped": (swapped_ports(schematic, top, *[block.PORTS.index(n) for n in ("clk", "clkb")]),
                                False, "port order differs")}
    for name, (text, passes, why) in cases.items():
        r = lvs.run_lvs(mag, text, top, work / name)
        assert r.passed == passes and why in r.reason, (name, r.reason)


def test_port_order_difference_reads_the_subcircuit_lines():
    sch = ".subckt sampler in out clk clkb vdd vss\nX1 a b c d m\n.ends\n"
    assert lvs.port_order_difference(sch, sch, "sampler") is None
    lay = "* extracted\n.subckt sampler in out\n+ clk clkb vdd vss\n.ends\n"
    assert lvs.port_order_difference(lay, sch, "sampler") is None  # continuation lines joined
    assert "port order differs" in lvs.port_order_difference(lay, swapped_ports(sch, "sampler"), "sampler")
    assert "no subcircuit" in lvs.port_order_difference(lay, sch, "other")


def _no_node_records(ext: str) -> str:
    return "\n".join(line for line in ext.splitlines() if line.split()[:1] not in (["node"], ["substrate"])) + "\n"


def _records_cut_after_the_first_class(ext: str) -> str:
    return "\n".join(" ".join(line.split()[:9]) if line.split()[:1] in (["node"], ["substrate"]) else line
                     for line in ext.splitlines()) + "\n"


@pytest.mark.layout
@pytest.mark.parametrize("garble", [_no_node_records, _records_cut_after_the_first_class])
def test_lvs_with_a_garbled_ext_is_an_error_not_a_pass(laid_out, garble, monkeypatch):
    """The well check's input garbled after Magic wrote it (each node record removed, or cut after its first
    resistance class): run_lvs, as the flow calls it, raises (an ERROR of the row), never a pass."""
    block, mag, schematic, work = laid_out
    real_extract = lvs.extract

    def extract_then_garble(mag_, work_):
        out = real_extract(mag_, work_)
        ext = work_ / f"{mag_.stem}.ext"
        ext.write_text(garble(ext.read_text()))
        return out

    monkeypatch.setattr(lvs, "extract", extract_then_garble)
    with pytest.raises(LodgeError, match="unreadable Magic .ext"):
        lvs.run_lvs(mag, schematic, block.SUBCKT, work / f"garbled_{garble.__name__}", block.DNWELL_NET,
                    block.CHECKS["ground"])


@pytest.mark.layout
def test_the_garbled_klayout_report_is_an_error_through_the_drc_gate(laid_out, tmp_path, monkeypatch):
    """The specification's case (../shared/cases/c-garbled-drc-report) as the KLayout run's report: the gate
    raises (an ERROR of the row), never 0 errors. Then the same report cut short."""
    from lodge.layout import drc
    block, mag, schematic, work = laid_out
    case = REPO.parent / "shared" / "cases" / "c-garbled-drc-report" / "no_items.lyrdb"
    assert case.exists(), f"{case}: the specification's case is missing beside the repository"
    for text in (case.read_text(), case.read_text()[:len(case.read_text()) // 2]):
        monkeypatch.setattr(drc.tools, "klayout",
                            lambda deck, wdir, stem, what, args, _t=text: Path(args["report"]).write_text(_t))
        with pytest.raises(LodgeError, match="unreadable KLayout report"):
            drc.klayout_drc(mag.with_suffix(".gds"), block.SUBCKT, tmp_path)
