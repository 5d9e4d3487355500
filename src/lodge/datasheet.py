"""`lodge datasheet --block NAME`: regenerate blocks/NAME/datasheet.md from one full-form run of the block's
reference, pre-layout (the schematic, the circuit lab's benches) and post-layout (the R+C extraction, the same
benches) side by side at every condition, so that every figure in it was measured by the command named at its
top. The layout picture is written beside it (named datasheet-*, so the student pack leaves it out).

Every run goes through lodge.simcache: after `make demo` (the same full-form runs) a datasheet simulates
nothing. One module for the three blocks: the shared tables (worst case with margin, every condition, the
layout's rows, devices, schematic) and, per block, what only it has to say (WRITERS)."""
import datetime
import shutil
from pathlib import Path

from . import blocks, netlist, unmet
from .grade import grade, stderr_progress
from .labs import lab4, lab8, lab9
from .layout.flow import POST, layout
from .paths import BLOCKS, CASES, REPO

PICTURE_MAX_BYTES = 200 * 1024  # a small view is committed; a larger one stays in build/


def margin(row) -> float | None:
    """How far inside its limit a row is (negative: outside); None when it was not measured."""
    if row is None or row.value is None:
        return None
    return row.limit - row.value if row.op == "<=" else row.value - row.limit


def worst(rows: list):
    """The row of least margin (an unmeasured row first); None for no rows."""
    return min(rows, key=lambda r: float("-inf") if margin(r) is None else margin(r)) if rows else None


def fmt(v, digits: int = 4) -> str:
    return "—" if v is None else f"{v:.{digits}g}"


def _rows(report, prefix: str = "") -> dict:
    """{(circuit figure, condition): row} of a report's condition rows, a post-layout prefix taken off."""
    return {(r.figure[len(prefix):], r.corner): r for r in report.rows
            if r.corner != "-" and r.figure.startswith(prefix)}


def summary_lines(figures: list, pre: dict, post: dict) -> list[str]:
    """Per figure: limit, the brief's figure, the worst pre- and post-layout condition with its margin, and how
    many conditions fail each way."""
    lines = ["| figure | limit | brief | pre-layout worst (condition) | margin | post-layout worst (condition) | "
             "margin | fails pre / post |", "|---|---|---|---|---|---|---|---|"]
    for fig in figures:
        a = [r for (f, _), r in pre.items() if f == fig]
        b = [r for (f, _), r in post.items() if f == fig]
        spec = worst(a) or worst(b)
        if spec is None:
            continue
        cells = []
        for rows in (a, b):
            w = worst(rows)
            cells += [f"{fmt(w.value)} ({w.corner})", f"{fmt(margin(w), 3)} {w.unit}"] if w else ["—", "—"]
        lines.append(f"| {fig} | {spec.op} {spec.limit:g} {spec.unit} | {spec.brief or '—'} | " + " | ".join(cells) +
                     f" | {sum(not r.passed for r in a)} / {sum(not r.passed for r in b)} of {len(a) or len(b)} |")
    return lines


def condition_lines(figures: list, conditions: list, pre: dict, post: dict, extra: dict | None = None) -> list[str]:
    """One line per condition, 'pre / post' per figure (x: outside the limit). extra: {heading: {condition:
    (pre text, post text)}} for figures shown, not graded."""
    extra = extra or {}
    mark = lambda r: "" if r is None or r.passed else " x"  # noqa: E731
    lines = ["| condition | " + " | ".join(figures + list(extra)) + " |", "|---|" + "---|" * (len(figures) + len(extra))]
    for c in conditions:
        cells = [f"{fmt((pre.get((f, c)) or _NONE).value)}{mark(pre.get((f, c)))} / "
                 f"{fmt((post.get((f, c)) or _NONE).value)}{mark(post.get((f, c)))}" for f in figures]
        cells += [" / ".join(values.get(c, ("—", "—"))) for values in extra.values()]
        lines.append(f"| {c} | " + " | ".join(cells) + " |")
    return lines + ["", "x: outside the limit."]


class _None:
    value = None


_NONE = _None()


def layout_lines(report) -> list[str]:
    """The layout's own rows (DRC, LVS, checks, area) and the flow's notes on them."""
    rows = [r for r in report.rows if r.corner == "-"]
    notes = report.notes_md.split("## Pre- and post-layout")[0].replace("## Layout", "").strip()
    return [notes, "", "| row | value | limit | result | note |", "|---|---|---|---|---|"] + [
        f"| {r.figure} | {fmt(r.value)} {r.unit} | {r.op} {r.limit:g} | {'PASS' if r.passed else 'FAIL'} | "
        f"{r.note or ''} |" for r in rows]


def device_lines(text: str, subckt: str, keep=lambda name: True) -> list[str]:
    _, devices = netlist.subckt_devices(text, subckt)
    return ["| instance | device | terminals (d g s b) | W (um) | L (um) |", "|---|---|---|---|---|"] + [
        f"| {d.name} | {d.model.replace('sky130_fd_pr__', '')} | {' '.join(d.pins)} | {float(d.params['W']):g} | "
        f"{float(d.params['L']):g} |" for d in devices if netlist.is_fet(d) and keep(d.name)]


def picture_lines(report_dir: Path, block: str) -> list[str]:
    png, dest = Path(report_dir) / "layout.png", BLOCKS / block / "datasheet-layout.png"
    if png.is_file() and png.stat().st_size <= PICTURE_MAX_BYTES:
        shutil.copyfile(png, dest)
        return ["![layout of the reference](datasheet-layout.png)", ""]
    return [f"Layout picture: `{png.relative_to(REPO)}` (generated; larger than the committed view allows).", ""]


def unmet_lines(block: str) -> list[str]:
    listed = [e["figure"] for e in unmet.load_unmet() if block in e["block"]]
    return ["", "Figures of this block not yet met, with their measured values: `spec/unmet.yaml` (" +
            "; ".join(listed) + ")."] if listed else []


def _run(circuit_lab: str, circuit_params: Path, layout_lab: str, layout_params: Path, out_dir: Path):
    """The full form before layout (`lodge grade`) and after it (`lodge layout`)."""
    pre = grade(circuit_lab, circuit_params, None, False, out_dir / "grade", progress=stderr_progress,
                feedback="instructor")
    post = layout(layout_lab, layout_params, None, False, out_dir / "layout", progress=stderr_progress,
                  feedback="instructor")
    return pre, post


def _head(block: str, what: str, pre, post) -> list[str]:
    return [f"# Datasheet: {blocks.get(block).title} (block {block}; {what})", "",
            f"Generated {datetime.date.today().isoformat()} by `lodge datasheet --block {block}`: the full form of "
            f"the reference at all {len(pre.corners)} conditions, `lodge grade {pre.lab}` (pre-layout: the schematic) "
            f"and `lodge layout {post.lab}` (post-layout: the extracted R+C netlist through the same benches). "
            f"Pre-layout: **{pre.status}**; layout and post-layout: **{post.status}**.", ""]


def _tail(text: str, subckt: str, out_dir: Path, keep=lambda name: True) -> list[str]:
    return ["", "## Devices", ""] + device_lines(text, subckt, keep) + [
        "", "## Schematic (SPICE subcircuit; LVS compares the layout with this text)", "", "```spice", text.strip(),
        "```", "", f"Reports of the two runs: `{(out_dir / 'grade').relative_to(REPO)}/report.md`, "
        f"`{(out_dir / 'layout').relative_to(REPO)}/report.md`.", ""]


def bootstrap33(out_dir: Path) -> list[str]:
    pre, post = _run("lab4", CASES / "lab4" / "reference.yaml", "lab7", CASES / "lab7" / "reference.yaml", out_dir)
    a, b = _rows(pre), _rows(post, POST)
    figures = [r["figure"] for r in lab4.LAB.row_data()]
    circuit = pre.param_values
    wells = post.pre_post["wells"] or {}
    # The booster's n-well: shown against the p-well's 0.3 V, not a graded row (spec/unmet.yaml)
    nwell = {c: tuple(f"{res.data['nwell_forward_bias'][0]:.3f}" if "nwell_forward_bias" in res.data else "—"
                      for res in (post.pre_post["pre"].get(c), post.pre_post["post"].get(c)) if res is not None)
             for c in post.corners}
    nw = [float(v) for pair in nwell.values() for v in pair if v != "—"]
    return _head("bootstrap33", "labs 4 and 7 reference", pre, post) + [
        "## Conditions", "",
        "fs = 10 MS/s (50 ns track, 50 ns hold), input 0.5 to 2.5 V (2 Vpp about 1.5 V), coherent fin = "
        "4.921875 MHz (N = 128, M = 63), clock swing = VDD, clock edges "
        f"{circuit['clk_rise_ns']:g} ns rise / {circuit['clk_fall_ns']:g} ns fall, boost and hold capacitors "
        f"{circuit['c_boost_pf']:g} pF / {circuit['c_hold_pf']:g} pF cap_mim_m3_1; corners tt ss ff sf fs, VDD "
        "3.0 / 3.3 / 3.6 V, -40 / 27 / 125 C; Monte Carlo 30 seeds. The isolation's junctions (not extracted by "
        "Magic) are the kit's pw2dn / ps2dn cards at the drawn areas: "
        + ", ".join(f"{k} {v:g}" for k, v in wells.items()) + " (um2, um). Design: docs/hand-analysis.md section 10.",
        "", "## Worst case and margin, pre- and post-layout", ""] + summary_lines(figures, a, b) + [
        f"The booster's n-well (bt) forward bias, shown against the same 0.3 V, is "
        f"**{'met' if nw and max(nw) <= 0.3 else 'not met'}**: {min(nw):.3f} to {max(nw):.3f} V (MCP's vdd source at "
        "the start of hold; docs/hand-analysis.md section 10.6)." if nw else ""] + unmet_lines("bootstrap33") + [
        "", "## Layout", ""] + layout_lines(post) + [""] + picture_lines(out_dir / "layout", "bootstrap33") + [
        "## Every condition (pre-layout / post-layout)", ""] + condition_lines(
            figures, post.corners, a, b, {"bt n-well fwd (V, shown)": nwell}) + _tail(
                lab4.LAB.sampler_text(circuit), "sampler", out_dir)


def bottomplate33(out_dir: Path) -> list[str]:
    params = CASES / "lab8" / "reference.yaml"
    pre, post = _run("lab8", params, "lab8", params, out_dir)
    a, b = _rows(pre), _rows(post, POST)
    figures = list(dict.fromkeys(f for f, _ in a))
    text = lab8.schematic_text(lab8.LAB.circuit_params(dict(pre.param_values)))
    extras = ["| figure | pre-layout (tt) | post-layout (tt) |", "|---|---|---|"]
    for (f, c), r in a.items():
        if c == "tt" and r.extra:
            q = b.get((f, c))
            extras.append(f"| {f} | " + ", ".join(f"{k} {v}" for k, v in r.extra.items()) + " | " +
                          (", ".join(f"{k} {v}" for k, v in q.extra.items()) if q else "—") + " |")
    return _head("bottomplate33", "lab 8 reference", pre, post) + [
        "## Conditions", "",
        "fs = 10 MS/s (clk high 10 -> 60 ns of each 100 ns period; clke falls `advance_ns` earlier; clkh high "
        "`nonoverlap_ns` clear of clk), each input 1.0 to 2.0 V about 1.5 V in antiphase (2 Vpp differential), "
        "vcmb = vcmt = 1.5 V, coherent fin = 4.921875 MHz (N = 128, M = 63); every process corner at 3.0, 3.3, "
        "3.6 V and -40, 27, 125 C; mismatch from each corner's `_mm` section, 30 seeds. Design: "
        "docs/hand-analysis.md section 12.", "",
        "## Worst case and margin, pre- and post-layout", ""] + summary_lines(figures, a, b) + unmet_lines(
            "bottomplate33") + ["", "## Layout", ""] + layout_lines(post) + [""] + picture_lines(
            out_dir / "layout", "bottomplate33") + [
        "## Every condition (pre-layout / post-layout)", ""] + condition_lines(figures, pre.corners, a, b) + [
        "", "## What the rows carry beside their value (tt)", ""] + extras + _tail(
            text, lab8.BLOCK_SUBCKT, out_dir, keep=lambda name: name.endswith("_p")) + [
        "Devices: side p; side m (_m) mirrors it."]


def thinox18(out_dir: Path) -> list[str]:
    pre, post = _run("lab9", CASES / "lab9" / "reference.yaml", "lab9_layout",
                     CASES / "lab9_layout" / "reference.yaml", out_dir)
    a, b = _rows(pre), _rows(post, POST)
    figures = [r["figure"] for r in lab9.LAB.row_data()]
    cond = lab9.LAB.conditions
    supplies = sorted({cond.get(c).vdd for c in pre.corners})
    # the oxide and junction rows by supply: the 1.95 V points fail by the rating's own figure (hand analysis 13.1)
    by_supply = ["| figure | " + " | ".join(f"{v:g} V" for v in supplies) + " |", "|---|" + "---|" * len(supplies)]
    for fig in ("gate_stress_vgs_v", "gate_stress_vgd_v", "gate_stress_vgb_v", "drain_stress_vds_v",
                "well_forward_bias_v", "pfet_forward_bias_v"):
        cells = []
        for v in supplies:
            at = {c for c in pre.corners if abs(cond.get(c).vdd - v) < 1e-9}
            wa = worst([r for (f, c), r in a.items() if f == fig and c in at])
            wb = worst([r for (f, c), r in b.items() if f == fig and c in at])
            cells.append(" / ".join(f"{fmt(w.value)} ({w.corner})" if w else "—" for w in (wa, wb)))
        by_supply.append(f"| {fig} | " + " | ".join(cells) + " |")
    return _head("thinox18", "labs 9 and 9_layout reference", pre, post) + [
        "## Conditions", "",
        "10 bits, 1 V span 0.4-1.4 V (1 Vpp sine about 0.9 V), fs 10 MS/s, fin 4.921875 MHz (N = 128); supply "
        "1.62 / 1.80 / 1.95 V, -40 / 27 / 125 C, tt ss ff sf fs. The wells' junctions are the kit's diodes "
        "at the drawn areas before and after layout, as for block bootstrap33 (after layout Magic's well "
        "capacitances stay beside them: that capacitance counted twice). Ron probe 50 uA. Design: docs/hand-analysis.md section 13.", "",
        "## Worst case and margin, pre- and post-layout", ""] + summary_lines(figures, a, b) + [
        "", "By supply (the worst of its conditions, pre-layout / post-layout):", ""] + by_supply + unmet_lines(
            "thinox18") + ["", "## Layout", ""] + layout_lines(post) + [""] + picture_lines(
            out_dir / "layout", "thinox18") + [
        "## Every condition (pre-layout / post-layout)", ""] + condition_lines(figures, pre.corners, a, b) + _tail(
            lab9.LAB.sampler_text(pre.param_values), "sampler", out_dir)


WRITERS = {"bootstrap33": bootstrap33, "bottomplate33": bottomplate33, "thinox18": thinox18}


def write_datasheet(block: str, out_dir: Path | None = None) -> Path:
    out_dir = Path(out_dir or REPO / "build" / "datasheet" / block)
    path = BLOCKS / block / "datasheet.md"
    path.write_text("\n".join(WRITERS[block](out_dir)))
    print(f"[datasheet] written {path}")
    return path
