"""`lodge layout LAB PARAMS`: draw, build, check, extract and re-simulate a block.

A layout lab names its block (lab.block_name: blocks/<block>/layout.py draws it) and the circuit lab whose
benches re-run on the extraction (lab.circuit_lab); lab 7 is block bootstrap33 with lab 4's benches. A lab
may be its own circuit lab (lab 8): its layout parameters and rows then come from layout_param_schema()
and layout_row_data(), so that `lodge grade` keeps the circuit's.

    params --block.build--> Cell --magic_writer--> build.tcl --Magic--> <subckt>.mag, <subckt>.gds
    then, side by side (separate processes): Magic DRC, KLayout DRC, KLayout rule checks and area,
    KLayout picture, the circuit lab's benches on the schematic (pre-layout), and LVS -> extraction ->
    the same benches on the extracted netlist (post-layout).

Every generated file lands in out_dir (under build/). The post-layout rows are measured only when LVS
passes: an extraction of a layout that is not the schematic is not the circuit the figures belong to, so
those rows are then None (they fail) with the LVS verdict as their note.
"""
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import blocks, labs
from ..errors import LodgeError
from .. import outdir
from ..grade import Report, check_feedback, default_out, run_conditions, simulate_corner
from ..params import load_params
from ..models import library
from ..paths import tool
from ..report import fmt, write_report
from ..spec import NO_CORNER, evaluate, row_specs, spec_checksum
from . import checks, drc, lvs, magic_writer, pex, picture, tools

POST = "post_"  # a post-layout row is the circuit lab's figure of the same name after this prefix
# Pre- and post-layout runs overlap (pre starts at once, post after LVS and extraction): each ngspice run takes
# one of the tool slots Magic, netgen and KLayout take too (lodge.layout.tools.SLOTS), so at most that many
# tool processes run at one time, whatever the number of corners or of flows (the machine is shared).


def _simulate(*args, **kwargs):
    with tools.SLOTS:
        return simulate_corner(*args, **kwargs)


def _log(progress, msg):
    if progress:
        progress(f"[layout] {msg}")


def layout_lab(lab_id: str):
    """The lab, if it is a layout lab (it names a block), else a one-line error. A circuit lab that names its
    layout lab (lab 9: layout_lab = "lab9_layout") stands for it: `lodge layout lab9` lays out lab 9's block."""
    lab = labs.get(lab_id)
    if getattr(lab, "layout_lab", None):
        lab = labs.get(lab.layout_lab)
    if not getattr(lab, "circuit_lab", None):
        raise LodgeError(f"{lab_id}: not a layout lab (no block to draw)")
    return lab


def build_layout(block, p: dict, work: Path, progress=None) -> tuple:
    """Draw the cell and have Magic build it; returns (built, .mag, .gds)."""
    built = block.build(p)
    work.mkdir(parents=True, exist_ok=True)
    mag, gds = work / f"{block.SUBCKT}.mag", work / f"{block.SUBCKT}.gds"
    for old in work.glob("*.mag"):  # generated subcells are named by parameter hash: start clean
        old.unlink()
    _log(progress, f"Magic: building {len(built.cell.rects)} rectangles")
    tools.magic(magic_writer.tcl_script(built.cell, mag, gds), work, "build", "Magic layout build")
    tools.require(mag, work / "build.log", "Magic layout build")
    tools.require(gds, work / "build.log", "Magic layout build")
    return built, mag, gds


def _post_layout(block, built, circuit, circuit_params, mag, schematic_text, corners, short, out_dir, progress,
                 wells: dict, simulate: bool = True):
    """LVS, then (only on a pass) extraction and the circuit lab's benches on it. Returns (lvs, results,
    note, secs)."""
    result = lvs.run_lvs(mag, schematic_text, block.SUBCKT, out_dir / "lvs", block.DNWELL_NET, block.CHECKS["ground"])
    _log(progress, f"LVS: {result.reason}")
    if not result.passed:
        return result, {}, f"not simulated: LVS failed ({result.reason}), so the extraction is not trusted", {}
    if not simulate:
        return result, {}, "not simulated: a checks-only run (layout, DRC, LVS, rule checks)", {}
    netlist = pex.extract(mag, out_dir / "pex", block.SUBCKT, block.PORTS)
    if hasattr(block, "simulated_extraction"):  # what the block's benches need of it (bottomplate33: why there)
        netlist = block.simulated_extraction(netlist)
        (out_dir / "pex" / f"{block.SUBCKT}_simulated.spice").write_text(netlist)
    missing = [n for n in built.inner if n not in pex.node_names(netlist)]
    if missing:
        return result, {}, f"not simulated: node(s) {', '.join(missing)} lost in extraction", {}
    _log(progress, "extraction: R and C done, simulating the extracted netlist")
    results, secs = {}, {}
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futs = {c: pool.submit(_simulate, circuit, circuit_params, c, short, out_dir / "post",
                               circuit.timeout_s, progress, extra_context={**circuit.extraction_context(circuit_params, netlist), **wells})
                for c in corners}
        for c, f in futs.items():
            results[c], secs[c] = f.result()
    return result, results, None, secs


def layout(lab_id: str, params_path: Path, corners, short: bool, out_dir: Path | None, progress=None,
           feedback: str = "student", simulate: bool = True) -> Report:
    """The whole flow into a fresh folder that replaces the previous run's files only when complete
    (lodge.outdir). A tool that fails (Magic, netgen, KLayout: LodgeError) leaves an ERROR report in place of
    the previous one and raises (exit 2); a simulation that fails makes the report ERROR, never a grade.
    simulate=False is a checks-only run (layout, DRC, LVS, rule checks, area): no bench runs, and every
    simulated row is unmeasured, so it fails -- the grader's own tests use it for planted layout faults whose
    rows are the checks (CI budget), never a grade of a student's layout."""
    start = time.monotonic()
    lab = layout_lab(lab_id)
    feedback = check_feedback(feedback)
    block = blocks.layout_module(lab.block_name)
    circuit = labs.get(lab.circuit_lab)
    params_path = Path(params_path)
    p = load_params(getattr(lab, "layout_param_schema", lab.param_schema)(), params_path)
    specs = row_specs(getattr(lab, "layout_row_data", lab.row_data)())
    corners = run_conditions(lab, corners, short)
    out_dir = Path(out_dir) if out_dir else default_out(lab_id, params_path)
    for tool_name in ("magic", "netgen", "klayout", "ngspice"):
        tool(tool_name)
    library()
    try:
        with outdir.staged(out_dir) as work:
            report = _layout_into(lab, block, circuit, p, params_path, specs, corners, short, work, progress,
                                  simulate)
            report.feedback = feedback
            report.wall_s = time.monotonic() - start
            write_report(report, work)
    except Exception as exc:
        outdir.mark_stale(out_dir, lab.id, f"{type(exc).__name__}: {exc}")
        raise
    report.plots = [Path(out_dir).resolve() / Path(x).name for x in report.plots]
    return report


def _layout_into(lab, block, circuit, p, params_path, specs, corners, short, out_dir, progress,
                 simulate: bool) -> Report:
    circuit_params = lab.circuit_params(p)
    built, mag, gds = build_layout(block, {**p, "_source": str(params_path)}, out_dir / "layout", progress)
    schematic_text = block.schematic(p)
    png = out_dir / "layout.png"
    # The isolation's junctions as drawn, in both the pre- and the post-layout benches (Magic extracts none).
    wells = {"well_geo": built.wells} if getattr(built, "wells", None) else {}
    # Separate processes, run side by side; the pool only waits for them (the tools do the work).
    with ThreadPoolExecutor(max_workers=6) as pool:
        f_mdrc = pool.submit(drc.magic_drc, mag, out_dir / "drc_magic")
        f_kdrc = pool.submit(drc.klayout_drc, gds, block.SUBCKT, out_dir / "drc_klayout")
        f_chk = pool.submit(checks.run_checks, gds, out_dir / "checks", block.PORTS, block.CHECKS)
        f_png = pool.submit(picture.picture, gds, png, out_dir / "picture")
        f_post = pool.submit(_post_layout, block, built, circuit, circuit_params, mag, schematic_text, corners,
                             short, out_dir, progress, wells, simulate)
        # Pre-layout is another circuit (the schematic), so it is another ngspice process per corner: it runs
        # while LVS and extraction run, and gives the pre/post comparison its own measured column.
        f_pre = {c: pool.submit(_simulate, circuit, circuit_params, c, short, out_dir / "pre",
                                circuit.timeout_s, progress, extra_context=wells) for c in corners} if simulate else {}
        mdrc, kdrc, chk = f_mdrc.result(), f_kdrc.result(), f_chk.result()
        _log(progress, f"DRC: Magic {mdrc.count}, KLayout {kdrc.count}; guard rings {chk.guard_rings}, "
                       f"shield above {fmt(chk.shield_above_pct, '%')} below {fmt(chk.shield_below_pct, '%')}, "
                       f"area {chk.area_um2:.1f} um2")
        f_png.result()
        lvs_result, post, post_note, post_s = f_post.result()
        pre = {c: f.result()[0] for c, f in f_pre.items()}

    figures = {("drc_magic_errors", NO_CORNER): mdrc.count, ("drc_klayout_errors", NO_CORNER): kdrc.count,
               ("lvs_match", NO_CORNER): 1.0 if lvs_result.passed else 0.0,
               ("area_um2", NO_CORNER): chk.area_um2, ("guard_ring_count", NO_CORNER): chk.guard_rings,
               ("lvs_label_conflicts", NO_CORNER): len(chk.label_conflicts),
               ("shield_above_pct", NO_CORNER): chk.shield_above_pct,
               ("shield_below_pct", NO_CORNER): chk.shield_below_pct}
    ring_notes = "; ".join(n for n in chk.notes if "ring" in n or "port pin" in n) or None
    shield_notes = "; ".join(n for n in chk.notes if block.CHECKS["shield_net"] in n or "port pin" in n) or None
    notes = {("drc_magic_errors", NO_CORNER): mdrc.summary(), ("drc_klayout_errors", NO_CORNER): kdrc.summary(),
             ("lvs_match", NO_CORNER): None if lvs_result.passed else lvs_result.reason,
             ("guard_ring_count", NO_CORNER): ring_notes,
             ("lvs_label_conflicts", NO_CORNER): "; ".join(n for n in chk.notes if n.startswith("label ")) or None,
             ("shield_above_pct", NO_CORNER): shield_notes, ("shield_below_pct", NO_CORNER): shield_notes}
    notes = {k: v for k, v in notes.items() if v}
    extras = {}
    for c in corners:
        if post_note:
            notes[c] = post_note
            continue
        res = post[c]
        for fig, value in res.figures.items():
            figures[(POST + fig, c)] = value
        for fig, extra in res.extras.items():
            extras[(POST + fig, c)] = extra
        if c in res.notes:
            notes[c] = res.notes[c]
    rows = evaluate(specs, figures, corners, notes, extras)
    errors = [f"{kind} {c}: {r.tool_error}" for kind, results in (("pre-layout", pre), ("post-layout", post))
              for c, r in results.items() if r.tool_error]
    report = Report(lab=lab.id, title=lab.title, params=str(params_path), corners=corners, short=short, rows=rows,
                    notes_md=notes_md(lab, p, built, mdrc, kdrc, lvs_result, chk, pre, post, post_note, corners),
                    plots=[png], sim_s=post_s, error="; ".join(errors) or None,
                    spec_sha256=spec_checksum(lab.id), param_values={k: v for k, v in p.items()
                                                                     if not k.startswith("_")})
    # Per-condition measurements before and after layout, for the block's datasheet (lodge.datasheet).
    report.pre_post = {"pre": pre, "post": post, "wells": getattr(built, "wells", None)}
    return report


def _drawn_summary(p, built) -> str:
    """What the block says about its drawn devices (Built.summary), else lab 7's sampler line."""
    if hasattr(built, "summary"):
        return built.summary(p)
    w_cb, l_cb = built.mims["CB"]
    w_ch, l_ch = built.mims["CH"]
    fingers = p.get("switch_fingers", 1)  # a layout lab without the parameter draws the switch as one finger
    return (f"Boost capacitor CB {w_cb} x {l_cb} um, hold capacitor CH {w_ch} x {l_ch} um (cap_mim_m3_1); "
            f"main switch {fingers} finger(s) of {p['w_switch_um'] / fingers:.3g} um.")


def notes_md(lab, p, built, mdrc, kdrc, lvs_result, chk, pre, post, post_note, corners) -> str:
    x0, y0, x1, y1 = chk.bbox_um
    lines = ["## Layout", "",
             f"Drawn cell {x1 - x0:.2f} x {y1 - y0:.2f} um = {chk.area_um2:.1f} um2 (GDS bounding box). "
             + _drawn_summary(p, built),
             "",
             f"DRC: Magic drc(full) {mdrc.count} error(s){': ' + mdrc.summary() if mdrc.count else ''}; "
             f"KLayout sky130A_mr.drc (feol, beol, offgrid) {kdrc.count}"
             f"{': ' + kdrc.summary() if kdrc.count else ''}.",
             f"LVS (netgen, kit setup, against {lab.circuit_lab}'s {lab.block_name} subcircuit): {lvs_result.reason}.",
             f"Guard rings: {chk.guard_rings} target(s) inside a closed p-tap ring tied in metal to the vss port "
             f"({', '.join(chk.guarded) or 'none'}). Labels on more than one net: "
             f"{', '.join(chk.label_conflicts) or 'none'}.",
             f"Gate-net wiring {chk.gate_wiring_um2:.2f} um2; shielded above {fmt(chk.shield_above_pct, '%')}, "
             f"below {fmt(chk.shield_below_pct, '%')}. By layer (um2 wiring / above / below): " +
             ", ".join(f"{k} {v['um2']:.2f} / {v['above']:.2f} / {v['below']:.2f}"
                       for k, v in chk.gate_by_layer.items()) + ".",
             "", f"## Pre- and post-layout ({lab.circuit_lab}'s benches; post = extracted R+C netlist)", ""]
    if post_note:
        lines += [f"Post-layout: {post_note}.", ""]
    lines += ["| figure | corner | pre-layout | post-layout | post - pre |", "|---|---|---|---|---|"]
    for c in corners:
        figs = pre[c].figures if c in pre else {}
        for fig in figs:
            a = figs.get(fig)
            b = post[c].figures.get(fig) if c in post else None
            diff = fmt(b - a) if a is not None and b is not None else "—"
            lines.append(f"| {fig} | {c} | {fmt(a)} | {fmt(b)} | {diff} |")
    lines += ["", "Extraction: devices and resistors from Magic's extresist, capacitances from its plain "
              "extraction (lodge.layout.pex says why)."]
    return "\n".join(lines)
