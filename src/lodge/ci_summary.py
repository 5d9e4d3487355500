"""One-screen CI summary from the reports the test suite wrote under build/test/.

Verdicts, each on what was measured, never on what is missing:
- the frozen table: every row's limit equals the specification's figure (an eased row fails);
- every lab's reference report must be there (a missing one fails), graded at every condition of the lab's short
  form (what CI runs) with every row of its lab at each of them (a lost condition or row fails). A reference row
  passes, or fails with a
  measured value where spec/unmet.yaml lists it (UNMET); an unmeasured row (no value: a tool failure, ERROR)
  is never a pass and never UNMET; a failing row not listed fails; a listed row that passes fails too (the
  list has gone stale: the figure is met and leaves it);
- every planted fault in tests/cases/planted.yaml must have its report, with no tool error, and its named row
  measured and failing at every condition graded (caught); an unmeasured row is not caught.
Exit 1 unless every verdict holds. The list of figures not yet met is printed last.
"""
import json
import re
import sys
from pathlib import Path

import yaml

from . import labs
from .labs import LAB_IDS
from .paths import CASES, REPO
from .spec import NO_CORNER, load_reference, row_specs
from .unmet import print_unmet, row_state

TEST_OUT = REPO / "build" / "test"
# Every lab's reference report the test suite writes (folder under TEST_OUT), and lab 8's layout reference
# (`lodge layout lab8`), which the suite writes beside its circuit reference.
REFERENCES = [(lab, "reference") for lab in LAB_IDS] + [("lab8", "layout_reference")]


def expected(lab_id: str, case: str) -> tuple[list[str], list]:
    """(the conditions a reference must be graded at, its row specs): the lab's short form, and the rows of the
    lab (a layout reference of a lab that is its own circuit lab, lab 8: its layout rows)."""
    lab = labs.get(lab_id)
    data = lab.layout_row_data() if case.startswith("layout_") else lab.row_data()
    return lab.conditions.names(True), row_specs(data)


def missing_rows(report: dict, conditions: list[str], specs: list) -> list[str]:
    """What a reference report lacks: conditions of the run it should cover, and (figure, condition) rows of
    the lab's spec at the conditions it names (a row graded once, NO_CORNER, once). Empty when complete."""
    run = list(report.get("corners") or [])
    per_condition = any(NO_CORNER not in spec.corners for spec in specs)  # lab 1's rows are graded once
    lost = [f"condition {c}" for c in conditions if per_condition and c not in run]
    have = {(r["figure"], r["corner"]) for r in report.get("rows", [])}
    for spec in specs:
        for c in ([NO_CORNER] if NO_CORNER in spec.corners else run):
            if (spec.figure, c) not in have:
                lost.append(f"row {spec.figure} at {c}")
    return lost


def _report(lab: str, case: str):
    """(report.json as a dict, wall time in s) or (None, None) when the suite wrote no report there."""
    path = TEST_OUT / lab / case / "report.json"
    if not path.exists():
        return None, None
    md = path.parent / "report.md"
    wall = re.search(r"^Wall time: ([0-9.]+) s", md.read_text(), re.M) if md.exists() else None
    return json.loads(path.read_text()), float(wall.group(1)) if wall else None


def _cell(v) -> str:
    return "—" if v is None else f"{v:.4g}"


def _margin(r) -> float:
    if r["value"] is None:
        return float("-inf")
    return r["limit"] - r["value"] if r["op"] == "<=" else r["value"] - r["limit"]


def least_relative_margin(rows: list) -> dict:
    """The row nearest its limit (or furthest past it) relative to the limit: margin / |limit| (rows with a
    zero limit only when every row has one); an unmeasured row first."""
    return min([r for r in rows if r["limit"]] or rows, key=lambda r: _margin(r) / (abs(r["limit"]) or 1.0))


def worst_condition_per_figure(rows_states: list) -> list:
    """[(row, state)] one per figure, in the order figures first appear: the condition of least margin (an
    unmeasured row first; of equal margins, the first)."""
    worst = {}
    for r, state in rows_states:
        if r["figure"] not in worst or _margin(r) < _margin(worst[r["figure"]][0]):
            worst[r["figure"]] = (r, state)
    return list(worst.values())


def planted_state(report: dict | None, row: str) -> tuple[str, dict | None]:
    """('caught' | why not, the first named row): caught only when the report exists without a tool error and
    the named row is measured and failing at every condition it was graded at."""
    if report is None:
        return "not run", None
    rows = [r for r in report.get("rows", []) if r["figure"] == row]
    first = rows[0] if rows else None
    if report.get("status") == "ERROR":
        return "ERROR (tool failure)", first
    if not rows:
        return f"no row {row}", None
    if any(r["value"] is None for r in rows):
        return "ERROR (row not measured)", first
    if any(r["pass"] for r in rows):
        return "MISSED", next(r for r in rows if r["pass"])
    return "caught", first


def _frozen(stream) -> bool:
    ok = True
    print("== Frozen specification (spec/reference.yaml): every limit the specification's figure ==", file=stream)
    for key, row in load_reference()["rows"].items():
        eased = row["limit"] != row["brief_limit"]
        ok &= not eased
        print(f"{key:<14} specification {row['brief'][:44]:<44} graded {row['op']} {row['limit']:g} {row['unit']}"
              + ("  EASED: FAIL" if eased else ""), file=stream)
    return ok


def _reference(lab: str, case: str, stream) -> bool:
    report, wall = _report(lab, case)
    name = f"{lab}/{case}"
    if report is None:
        print(f"{name:<22} MISSING: the suite wrote no reference report", file=stream)
        return False
    rows = report.get("rows", [])
    if report.get("status") == "ERROR" or not rows:
        print(f"{name:<22} ERROR: {report.get('error') or 'no row graded'}", file=stream)
        return False
    lost = missing_rows(report, *expected(lab, case))
    if lost:
        print(f"{name:<22} INCOMPLETE: {len(lost)} missing ({', '.join(lost[:6])}{', ...' if len(lost) > 6 else ''})",
              file=stream)
        return False
    states = [row_state(lab, r["figure"], r["corner"], r["value"], r["pass"]) for r in rows]
    bad = [s for s in states if s not in ("PASS", "UNMET")]
    counts = ", ".join(f"{states.count(s)} {s}" for s in ("PASS", "UNMET", "FAIL", "ERROR", "STALE") if s in states)
    least = least_relative_margin(rows)
    print(f"{name:<22} {'FAIL' if bad else 'PASS'} {len(rows)} rows ({counts}) in {_cell(wall)} s; least relative "
          f"margin {least['figure']} {least['corner']} {_cell(least['value'])} {least['op']} {_cell(least['limit'])} "
          f"{least['unit']}", file=stream)
    shown = [(r, state) for r, state in zip(rows, states)
             if r["brief"] or state != "PASS" or r["figure"].startswith(("drc", "lvs", "area"))]
    for r, state in worst_condition_per_figure(shown):
        print(f"      {r['figure'][:30]:<30} {r['corner']:<14} {_cell(r['value']):>10} {r['op']} "
              f"{_cell(r['limit']):<8} {r['unit']:<6} specification: {(r['brief'] or '-')[:30]:<30} {state}",
              file=stream)
    return not bad


def summarize(stream=sys.stdout) -> bool:
    ok = _frozen(stream)
    print("\n== References (short form): each report, then its rows that carry a figure of the specification "
          "(worst condition) ==", file=stream)
    for lab, case in REFERENCES:
        ok &= _reference(lab, case, stream)
    print("\n== Planted faults ==", file=stream)
    for p in yaml.safe_load((CASES / "planted.yaml").read_text()):
        report, wall = _report(p["lab"], p["case"])
        state, r = planted_state(report, p["row"])
        ok &= state == "caught"
        r = r or {"value": None, "op": "", "limit": None}
        print(f"{p['lab']:<11} {p['case']:<26} {p['row']:<28} {_cell(r['value']):>10} {r['op']} "
              f"{_cell(r['limit']):<8} {state} ({_cell(wall)} s)", file=stream)
    print("", file=stream)
    print_unmet(stream)  # last: what the specification asks that no design meets yet (spec/unmet.yaml)
    return ok


def main() -> int:
    return 0 if summarize() else 1


if __name__ == "__main__":
    sys.exit(main())
