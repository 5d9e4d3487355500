"""`lodge demo`: grade every lab's reference solution (tests/cases/<lab>/reference.yaml), full form, at every
process corner at the lab's nominal supply and temperature (the brief's tt, ss, ff; sf and fs where a lab
grades them); --pvt adds every supply and temperature of the block labs (45 points each: the sign-off, as
`make signoff` writes into the datasheets), --short is CI's set. `lodge grade` for a lab with benches, `lodge
layout` for a lab with a block to draw (lab 8 is both).

A reference row that fails where spec/unmet.yaml lists its figure is printed as UNMET, as CI prints it: a
figure known not to be met, with its measured value in that list. Any other failing row fails the demo."""
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import labs
from .errors import LodgeError
from .grade import grade, stderr_progress
from .paths import CASES, REPO
from .unmet import row_state


def verdict(lab_id: str, report) -> str:
    """ERROR (a tool failure or nothing graded), PASS, PASS but unmet (every failing row measured and listed
    in spec/unmet.yaml, none listed that passes) or FAIL; as CI's summary judges a reference."""
    if getattr(report, "error", None) or not report.rows:
        return "ERROR"
    states = {row_state(lab_id, r.figure, r.corner, r.value, r.passed) for r in report.rows}
    if states == {"PASS"}:
        return "PASS"
    if states <= {"PASS", "UNMET"}:
        return "PASS but unmet"
    return "ERROR" if "ERROR" in states else "FAIL"


def _runs(lab) -> list[str]:
    """'grade', 'layout' or both, for this lab."""
    draws = bool(getattr(lab, "circuit_lab", None))
    return (["grade"] if lab.simulated or not draws else []) + (["layout"] if draws else [])


def demo_conditions(lab, corners, short: bool, pvt: bool):
    """What the demo grades of one lab: the conditions asked for, CI's short set, every PVT point, or (by
    default) the process corners at nominal supply and temperature."""
    if corners is not None or short or pvt:
        return corners
    return lab.conditions.nominal_names()


def _grade_one(lab_id: str, command: str, corners, short: bool, pvt: bool, out_root: Path):
    """One lab, one command: (summary line, whether it counts as passing)."""
    lab = labs.get(lab_id)
    params = CASES / lab_id / "reference.yaml"
    name = lab_id if command == "grade" or lab.simulated is False else f"{lab_id}-layout"
    start = time.monotonic()
    conditions = demo_conditions(lab, corners, short, pvt)
    if command == "layout":
        from .layout.flow import layout
        # several flows run at once: their own lines say which lab they belong to
        progress = lambda line: stderr_progress(line.replace("[layout]", f"[{lab_id} layout]", 1))  # noqa: E731
        report = layout(lab_id, params, conditions, short, out_root / name, progress=progress)
    else:
        report = grade(lab_id, params, conditions, short, out_root / name, progress=stderr_progress)
    passed = sum(r.passed for r in report.rows)
    result = verdict(lab_id, report)
    print(f"[demo] {lab_id} ({command}): {result} ({passed}/{len(report.rows)} rows, "
          f"{time.monotonic() - start:.0f} s)", flush=True)
    line = (f"| {lab_id} | lodge {command} | {result} | {passed}/{len(report.rows)} | {report.wall_s:.0f} s | "
            f"[report]({name}/report.md) |")
    return line, result in ("PASS", "PASS but unmet")


def run_demo(corners, short: bool, out_root: Path | None = None, pvt: bool = False) -> bool:
    """Every lab's benches first, side by side, then every layout flow side by side: a layout flow's pre-layout
    runs are its circuit lab's, so they come from the measurement cache (lodge.simcache) instead of being
    simulated twice at once. ngspice processes stay one per core however many labs run (lodge.ngspice)."""
    out_root = out_root or REPO / "build" / "demo"
    jobs = []
    for lab_id in labs.LAB_IDS:
        try:
            jobs += [(lab_id, command) for command in _runs(labs.get(lab_id))]
        except LodgeError as exc:  # a lab that does not load fails the demo, it is never left out
            print(f"[demo] {lab_id}: FAIL, the lab does not load ({exc})", flush=True)
            jobs.append((lab_id, "load"))
    done = {(lab_id, "load"): (f"| {lab_id} | - | FAIL: does not load | - | - | - |", False)
            for lab_id, command in jobs if command == "load"}
    for stage in ("grade", "layout"):
        todo = [j for j in jobs if j[1] == stage]
        with ThreadPoolExecutor(max_workers=max(1, len(todo))) as pool:
            futures = {j: pool.submit(_grade_one, *j, corners, short, pvt, out_root) for j in todo}
            done.update({j: f.result() for j, f in futures.items()})
    lines = ["# Reference solutions, every lab", "", "| lab | command | result | rows passed | wall time | report |",
             "|---|---|---|---|---|---|"] + [done[j][0] for j in jobs]
    lines += ["", "UNMET: a failing row whose figure spec/unmet.yaml lists, with its measured value and the issue "
              "that should meet it."]
    out_root.mkdir(parents=True, exist_ok=True)
    (out_root / "summary.md").write_text("\n".join(lines) + "\n")
    print(f"[demo] summary: {out_root / 'summary.md'}")
    return all(ok for _, ok in done.values())
