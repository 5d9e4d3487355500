"""One-screen CI summary from the reports the test suite wrote under build/test/.

For every lab: the reference's rows of the brief's table (figure, corner, measured, limit, brief figure,
PASS/FAIL) and its wall time; for every planted fault in tests/cases/planted.yaml: the row that must catch
it, its value and whether it was caught. Exit 1 if a reference row fails or a planted fault is missed.
"""
import json
import re
import sys
from pathlib import Path

import yaml

from .paths import CASES, REPO
from .spec import load_reference

TEST_OUT = REPO / "build" / "test"


def _report(lab: str, case: str):
    path = TEST_OUT / lab / case / "report.json"
    if not path.exists():
        return None, None
    md = (path.parent / "report.md").read_text()
    wall = re.search(r"^Wall time: ([0-9.]+) s", md, re.M)
    return json.loads(path.read_text()), float(wall.group(1)) if wall else None


def _cell(v) -> str:
    return "—" if v is None else f"{v:.4g}"


def _margin(r) -> float:
    if r["value"] is None:
        return float("-inf")
    return r["limit"] - r["value"] if r["op"] == "<=" else r["value"] - r["limit"]


def summarize(stream=sys.stdout) -> bool:
    ok = True
    print("== Frozen specification (spec/reference.yaml) ==", file=stream)
    for key, row in load_reference()["rows"].items():
        print(f"{key:<14} brief {row['brief'][:44]:<44} frozen {row['op']} {row['limit']:g} {row['unit']}"
              + (" (revised)" if row["limit"] != row["brief_limit"] else ""), file=stream)
    print("\n== References (short form), worst corner per figure ==", file=stream)
    print(f"{'lab':<5} {'figure':<28} {'corner':<6} {'measured':>10} {'limit':>12}  {'brief':<24} result", file=stream)
    for lab_dir in sorted(p for p in TEST_OUT.glob("lab*") if p.is_dir()):
        report, wall = _report(lab_dir.name, "reference")
        if report is None:
            continue
        worst = {}
        for r in report["rows"]:  # one line per figure: its corner with the least margin
            family = r["figure"].split("_b")[0] if r["corner"] == "-" else r["figure"]  # lab 1: one line a table
            if family not in worst or _margin(r) < _margin(worst[family]):
                worst[family] = r
        for r in worst.values():
            verdict = "PASS" if r["pass"] else "FAIL"
            ok &= r["pass"]
            corner = r["corner"]
            print(f"{lab_dir.name:<5} {r['figure'][:28]:<28} {corner:<6} {_cell(r['value']):>10} "
                  f"{r['op'] + ' ' + _cell(r['limit']):>12}  {(r['brief'] or '—')[:24]:<24} {verdict}", file=stream)
        print(f"{lab_dir.name:<5} {'(wall time)':<28} {'':<6} {_cell(wall):>10} s", file=stream)
    print("\n== Planted faults ==", file=stream)
    for p in yaml.safe_load((CASES / "planted.yaml").read_text()):
        report, wall = _report(p["lab"], p["case"])
        if report is None:
            print(f"{p['lab']:<5} {p['case']:<26} {p['row']:<28} not run", file=stream)
            ok = False
            continue
        rows = [r for r in report["rows"] if r["figure"] == p["row"]]
        caught = bool(rows) and not any(r["pass"] for r in rows)
        ok &= caught
        r = rows[0] if rows else {"value": None, "op": "", "limit": None}
        print(f"{p['lab']:<5} {p['case']:<26} {p['row']:<28} {_cell(r['value']):>10} {r['op']} {_cell(r['limit']):<8} "
              f"{'caught' if caught else 'MISSED'} ({_cell(wall)} s)", file=stream)
    return ok


def main() -> int:
    return 0 if summarize() else 1


if __name__ == "__main__":
    sys.exit(main())
