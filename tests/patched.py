"""Planted faults in the product's own code: each is a patch, tests/cases/<lab>/<case>.patch, that a test applies to
a copy of the project, never a switch in the product. Each patch says in its first lines that it is a deliberate
test bug. The copy (the folders the grader reads: src, blocks, labs, spec) lies outside the repository, gets the
patch by `git apply`, and is run in a Python process of its own (its src first on the path), so that the product
that every other test grades stays untouched. Its report is written where the CI summary reads planted faults
(build/test/<lab>/<case>), and read back here as a report (figure, condition, value, pass, note)."""
import dataclasses
import importlib.util
import json
import os
import shutil
import subprocess
import sys
import tempfile
import threading
from pathlib import Path
from types import SimpleNamespace

from lodge.paths import CASES, REPO
from lodge.spec import Row

COPIED = ("src", "blocks", "labs", "spec")
_copies: dict = {}
_lock = threading.Lock()
RUNNER = """
import json, sys
from pathlib import Path
a = json.loads(sys.argv[1])
if a["kind"] == "layout":
    from lodge.layout import flow
    flow.layout(a["lab"], Path(a["params"]), a["corners"], True, Path(a["out"]), feedback="instructor",
                simulate=a["simulate"])
else:
    from lodge.grade import grade
    grade(a["lab"], Path(a["params"]), a["corners"], True, Path(a["out"]), feedback="instructor")
"""


def patch_path(lab: str, case: str) -> Path:
    return CASES / lab / f"{case}.patch"


def planted_patches() -> list[tuple[str, str]]:
    return sorted((p.parent.name, p.stem) for p in CASES.glob("*/*.patch"))


def copy_with(lab: str, case: str) -> Path:
    """A copy of the project's sources with the case's patch applied (once per session per case)."""
    with _lock:
        if (lab, case) in _copies:
            return _copies[(lab, case)]
        root = Path(tempfile.mkdtemp(prefix=f"lodge-{lab}-{case}-"))
        for folder in COPIED:
            shutil.copytree(REPO / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        run = subprocess.run(["git", "apply", "--whitespace=nowarn", str(patch_path(lab, case))], cwd=root,
                             capture_output=True, text=True)
        if run.returncode != 0:
            raise AssertionError(f"{patch_path(lab, case)} does not apply to the product: {run.stderr.strip()}")
        _copies[(lab, case)] = root
        return root


def run(lab: str, case: str, kind: str, corners, simulate: bool = True):
    """Grade the lab's reference on the patched copy (kind: 'layout' for `lodge layout`, 'grade' for `lodge
    grade`) into build/test/<lab>/<case>, and return that report."""
    root = copy_with(lab, case)
    out = REPO / "build" / "test" / lab / case
    args = {"kind": kind, "lab": lab, "params": str(CASES / lab / "reference.yaml"), "corners": list(corners),
            "out": str(out), "simulate": simulate}
    env = {**os.environ, "PYTHONPATH": str(root / "src")}
    proc = subprocess.run([sys.executable, "-c", RUNNER, json.dumps(args)], cwd=root, env=env,
                          capture_output=True, text=True)
    if not (out / "report.json").exists():
        raise AssertionError(f"{lab}/{case}: no report (exit {proc.returncode}): {proc.stderr[-2000:]}")
    return load_report(out)


def load_report(folder: Path):
    """report.json as the tests read a Report: rows (lodge.spec.Row), error, status, passed."""
    data = json.loads((folder / "report.json").read_text())
    names = [f.name for f in dataclasses.fields(Row) if f.name != "extra"]  # report.json writes `passed` as "pass"
    keys = ["pass" if n == "passed" else n for n in names]
    rows = [Row(*[r.get(k) for k in keys], {k: v for k, v in r.items() if k not in keys}) for r in data["rows"]]
    return SimpleNamespace(rows=rows, error=data.get("error"), status=data["status"], passed=data["pass"],
                           corners=data.get("corners"))


def layout_module(lab: str, case: str, block: str):
    """The patched copy's layout writer of `block`, loaded by path (for geometry checks in this process)."""
    path = copy_with(lab, case) / "blocks" / block / "layout.py"
    spec = importlib.util.spec_from_file_location(f"patched_{lab}_{case}_{block}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def evaluate(lab: str, case: str, code: str) -> dict:
    """Run `code` (which sets `result`, a JSON-able value) in the patched copy's own process."""
    root = copy_with(lab, case)
    env = {**os.environ, "PYTHONPATH": str(root / "src")}
    script = code + "\nimport json, sys\nsys.stdout.write(json.dumps(result))\n"
    proc = subprocess.run([sys.executable, "-c", script], cwd=root, env=env, capture_output=True, text=True)
    if proc.returncode != 0:
        raise AssertionError(proc.stderr[-2000:])
    return json.loads(proc.stdout)
