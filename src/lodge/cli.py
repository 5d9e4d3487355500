"""`lodge`: grade a lab, lay out the sampler, grade a class.

Exit status: 0 every row passes, 1 a row fails, 2 bad input or a tool failure (one line naming file and key).
A tool failure (ngspice timed out, killed, did not converge; a measurement that could not read its
waveforms) is never a verdict on the design: the report says ERROR and the exit status is 2.
"""
import argparse
import os
import sys
import tempfile
import time
import traceback
from pathlib import Path

from .errors import LodgeError
from .paths import REPO
from .report import row_verdict

CRASH_DIR = REPO / "build" / "crashes"


def _print_summary(report, out_dir: Path):
    width = max([len(r.figure) for r in report.rows] + [6])
    cw = max([len(r.corner) for r in report.rows] + [2])
    from . import labs
    hide = report.feedback == "student" and getattr(labs.get(report.lab), "hides_values", False)
    for r in report.rows:
        value = "—" if r.value is None or hide else f"{r.value:.4g}"
        print(f"{row_verdict(report, r):<5} {r.figure:<{width}}  {r.corner:<{cw}}  {value:>10} {r.unit:<5} "
              f"{r.op} {r.limit:.4g}" + (f"  ({r.note})" if r.note and not r.passed else ""))
    if report.error:
        print(f"{report.lab}: ERROR (not a grade: {report.error})  report: {out_dir / 'report.md'}")
    else:
        print(f"{report.lab}: {report.status}  report: {out_dir / 'report.md'}  ({report.wall_s:.1f} s)")


def _exit_code(report) -> int:
    return 2 if report.error else (0 if report.passed else 1)


def _cmd_grade(args) -> int:
    from .grade import default_out, grade, parse_corners, stderr_progress
    if args.timeout is not None and not args.timeout > 0:
        raise LodgeError(f"--timeout: {args.timeout} is not a positive number of seconds")
    out = Path(args.out) if args.out else default_out(args.lab, args.params)
    report = grade(args.lab, Path(args.params), parse_corners(args.corners), args.short, out,
                   timeout_s=args.timeout, progress=None if args.quiet else stderr_progress, feedback=args.feedback)
    _print_summary(report, out)
    return _exit_code(report)


def _cmd_layout(args) -> int:
    from .grade import default_out, parse_corners, stderr_progress
    from .layout.flow import layout
    out = Path(args.out) if args.out else default_out(args.lab, args.params)
    report = layout(args.lab, Path(args.params), parse_corners(args.corners), args.short, out,
                    progress=None if args.quiet else stderr_progress)
    if args.feedback != report.feedback:  # the layout flow writes the default level; rewrite its own report
        from .report import write_report
        report.feedback = args.feedback
        write_report(report, out)
    _print_summary(report, out)
    return _exit_code(report)


def _cmd_grade_class(args) -> int:
    from .classgrade import grade_class
    from .grade import parse_corners
    result = grade_class(args.lab, Path(args.dir), parse_corners(args.corners), args.short, jobs=args.jobs,
                         out_dir=Path(args.out) if args.out else None, feedback=args.feedback,
                         roster=Path(args.roster) if args.roster else None)
    return result.exit_code


def _cmd_demo(args) -> int:
    from .demo import run_demo
    from .grade import parse_corners
    return 0 if run_demo(parse_corners(args.corners), args.short, Path(args.out) if args.out else None,
                         pvt=args.pvt) else 1


def _cmd_bench(args) -> int:
    from .bench import run_bench
    run_bench(short=args.short)
    return 0


def _cmd_datasheet(args) -> int:
    from .datasheet import write_datasheet
    write_datasheet(args.block)
    return 0


def _cmd_handouts(args) -> int:
    from .handouts import update_handouts
    stale = update_handouts(check=args.check)
    for path in stale:
        print(f"{'stale' if args.check else 'regenerated'}: {path}")
    return 1 if args.check and stale else 0


def _cmd_student_pack(args) -> int:
    from .handouts import build_student_pack
    out = build_student_pack(Path(args.out) if args.out else None)
    print(f"student hand-out folder: {out}")
    return 0


def _cmd_unmet(args) -> int:
    from .unmet import check_release, print_unmet
    if args.release:
        return check_release()
    print_unmet(sys.stdout)
    return 0


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="lodge", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="command", required=True)

    def common(p):
        p.add_argument("--corners", help="comma-separated conditions: a corner (tt ss ff sf fs) or corner_VDDV_TEMPC, "
                                         "e.g. ss_3.0V_125C (default: the lab's full set, or its short set with --short)")
        p.add_argument("--short", action="store_true", help="the short form CI runs (fewer points, fixed seeds)")
        p.add_argument("--out", help="output folder (default build/LAB/PARAMS-stem)")
        p.add_argument("--quiet", action="store_true", help="no progress lines on stderr")

    def feedback(p):
        p.add_argument("--feedback", choices=["student", "instructor"], default="student",
                       help="student (default): figure, measured value, limit, verdict; instructor: also expected "
                            "values, details and the lab's notes")

    g = sub.add_parser("grade", help="grade one parameter file")
    g.add_argument("lab", help="a circuit lab: lab1 ... lab6, lab8, lab9 (lab 7 and the layouts: lodge layout)")
    g.add_argument("params", help="student parameter file (YAML)")
    g.add_argument("--timeout", type=float, help="seconds allowed per ngspice process")
    common(g)
    feedback(g)
    g.set_defaults(func=_cmd_grade)

    lay = sub.add_parser("layout", help="build, check and extract a layout lab's block (lab 7)")
    lay.add_argument("lab", help="a layout lab (one that names a block: lab7)")
    lay.add_argument("params")
    common(lay)
    feedback(lay)
    lay.set_defaults(func=_cmd_layout)

    d = sub.add_parser("demo", help="grade every lab's reference solution (process corners at nominal supply "
                                    "and temperature; --pvt: every PVT point of the block labs)")
    common(d)
    d.add_argument("--pvt", action="store_true", help="the block labs' 45 PVT points each (about 45 min on 8 cores)")
    d.set_defaults(func=_cmd_demo)

    b = sub.add_parser("bench", help="time grouped against naive ngspice runs, and class throughput")
    b.add_argument("--short", action="store_true")
    b.set_defaults(func=_cmd_bench)

    ds = sub.add_parser("datasheet", help="regenerate blocks/BLOCK/datasheet.md: the full form of its reference, "
                                          "pre- and post-layout side by side")
    ds.add_argument("--block", choices=("bootstrap33", "bottomplate33", "thinox18"), default="bootstrap33")
    ds.set_defaults(func=_cmd_datasheet)

    c = sub.add_parser("grade-class", help="grade every parameter file in a folder")
    c.add_argument("lab")
    c.add_argument("dir")
    c.add_argument("--jobs", type=int, default=2, help="students graded at once")
    c.add_argument("--roster", help="file listing the expected students, one name per line (# comments); "
                                    "missing submissions are listed")
    common(c)
    feedback(c)
    c.set_defaults(func=_cmd_grade_class)

    h = sub.add_parser("handouts", help="regenerate the parameter and limits tables of every lab's handout.md "
                                        "from its spec")
    h.add_argument("--check", action="store_true", help="change nothing; exit 1 if a table is stale")
    h.set_defaults(func=_cmd_handouts)

    sp = sub.add_parser("student-pack", help="build the student hand-out folder (no tests/cases, datasheets, "
                                             "hand analysis or solutions)")
    sp.add_argument("--out", help="folder (default build/student-pack)")
    sp.set_defaults(func=_cmd_student_pack)

    u = sub.add_parser("unmet", help="print spec/unmet.yaml, the figures not yet met")
    u.add_argument("--release", action="store_true", help="exit 1 while the list holds a row (make release)")
    u.set_defaults(func=_cmd_unmet)
    return parser


def _write_crash(text: str) -> Path | None:
    """A traceback under the repository's build/crashes/, one file per crash (never overwritten)."""
    try:
        CRASH_DIR.mkdir(parents=True, exist_ok=True)
        fd, name = tempfile.mkstemp(prefix=f"crash-{time.strftime('%Y%m%dT%H%M%S')}-{os.getpid()}-",
                                    suffix=".txt", dir=CRASH_DIR)
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        return Path(name)
    except OSError:
        return None


def main(argv=None) -> int:
    parser = build_parser()
    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except LodgeError as exc:
        print(f"lodge: error: {exc}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("lodge: interrupted", file=sys.stderr)
        return 2
    except Exception as exc:  # a grader must never leave a student with a traceback
        crash = _write_crash(f"lodge {' '.join(sys.argv[1:] if argv is None else argv)}\n" + traceback.format_exc())
        where = f"traceback in {crash}" if crash else "no traceback written (build/ not writable)"
        print(f"lodge: error: internal failure ({type(exc).__name__}: {exc}); {where}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
