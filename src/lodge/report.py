"""Grade reports: report.json (for checks and class summaries) and report.md (for the student).

Both are deterministic for a given parameter file; the only line that changes from run to run is the
report.md line that starts with "Wall time".
"""
import json
from pathlib import Path


def fmt(value, unit: str = "") -> str:
    if value is None:
        return "—"
    if isinstance(value, float) and value != 0 and (abs(value) >= 1e5 or abs(value) < 1e-3):
        text = f"{value:.4g}"
    else:
        text = f"{value:.4g}" if isinstance(value, float) else str(value)
    return f"{text} {unit}".strip()


def report_json(report) -> dict:
    return {"lab": report.lab, "params": report.params, "pass": report.passed,
            "corners": report.corners, "short": report.short,
            "rows": [r.as_json() for r in report.rows]}


def report_md(report) -> str:
    verdict = "PASS" if report.passed else "FAIL"
    failed = [r for r in report.rows if not r.passed]
    lines = [f"# {report.lab}: {report.title}", "",
             f"Parameters: `{report.params}`  ",
             f"Corners: {', '.join(report.corners)}{' (short form)' if report.short else ''}  ",
             f"Result: **{verdict}** ({len(report.rows) - len(failed)} of {len(report.rows)} rows pass)", "",
             "| figure | corner | measured | limit | brief | result | note |",
             "|---|---|---|---|---|---|---|"]
    for r in report.rows:
        lines.append(f"| {r.figure} | {r.corner} | {fmt(r.value, r.unit)} | {r.op} {fmt(r.limit, r.unit)} | "
                     f"{r.brief or '—'} | {'PASS' if r.passed else 'FAIL'} | {r.note or ''} |")
    if failed:
        lines += ["", "Failed rows: " + ", ".join(sorted({f'{r.figure} ({r.corner})' for r in failed}))]
    if report.notes_md:
        lines += ["", report.notes_md.rstrip()]
    if report.plots:
        lines += ["", "## Plots", ""] + [f"![{Path(p).stem}]({Path(p).name})" for p in report.plots]
    sims = ", ".join(f"{c} {s:.1f} s" for c, s in report.sim_s.items())
    lines += ["", f"Wall time: {report.wall_s:.1f} s" + (f" (ngspice: {sims})" if sims else ""), ""]
    return "\n".join(lines)


def write_report(report, out_dir: Path):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "report.json").write_text(json.dumps(report_json(report), indent=2) + "\n")
    (out_dir / "report.md").write_text(report_md(report))
