"""The frozen specification: every row of the brief's table, reasons for every revision, checksum discipline,
and every lab's spec rows well formed."""
import hashlib
import shutil
import subprocess

import pytest

from lodge import labs
from lodge.errors import LodgeError
from lodge.paths import REFERENCE_CHECKSUM, REFERENCE_SPEC, REPO
from lodge.spec import load_reference, reference_checksum, recorded_checksum, row_specs

# The brief's reference table, row by row, with its number (brief-2026-12-16.md).
BRIEF_TABLE = {"hold_cap": 13.0, "settling": 0.977, "sfdr": 66.0, "pedestal": 1.953, "ron_variation": 10.0,
               "jitter_snr": 1.0, "area": 2500.0}
KEYWORDS = ("c_min", "jitter_bound", "bandwidth", "ron", "ron_variation", "settling", "sfdr", "snr", "pedestal", "gain",
            "feedthrough", "forward_bias", "gate_stress", "drain_stress", "hold_cap", "noise", "drc", "lvs", "area",
            "guard_ring", "shield")


def test_every_brief_row_is_frozen_with_its_figure():
    rows = load_reference()["rows"]
    assert set(BRIEF_TABLE) <= set(rows), f"missing rows: {set(BRIEF_TABLE) - set(rows)}"
    for key, number in BRIEF_TABLE.items():
        row = rows[key]
        for field in ("brief", "brief_limit", "op", "limit", "unit", "corners", "definition"):
            assert row.get(field) not in (None, ""), f"{key}: no {field}"
        assert row["brief_limit"] == pytest.approx(number)
        assert row["op"] in ("<=", ">=")
        assert set(row["corners"]) <= {"tt", "ss", "ff"}


def test_every_revision_has_a_written_reason():
    for key, row in load_reference()["rows"].items():
        if row["limit"] != pytest.approx(row["brief_limit"], rel=1e-3):
            assert len(str(row.get("reason", "")).split()) >= 20, f"{key}: limit revised without a reason"


def test_checksum_matches_frozen_file():
    assert recorded_checksum() == reference_checksum(), \
        "spec/reference.yaml changed: update spec/reference.sha256 in the same commit, with the reason"


def test_every_commit_of_the_frozen_file_carries_its_checksum():
    """Each commit that changed spec/reference.yaml after the freeze also holds the matching checksum. CI runs
    on a clone: without git or its history this fails, it is not skipped."""
    assert shutil.which("git") and (REPO / ".git").exists(), "not a git checkout: the frozen file's history is unread"
    def git(*args):
        return subprocess.run(["git", *args], cwd=REPO, capture_output=True, check=True).stdout
    spec, checksum = REFERENCE_SPEC.relative_to(REPO), REFERENCE_CHECKSUM.relative_to(REPO)
    for commit in git("log", "--format=%H", "--", str(spec)).decode().split():
        try:
            recorded = git("show", f"{commit}:{checksum}").decode().split()[0]
        except subprocess.CalledProcessError:
            continue  # a draft from before the freeze: no checksum yet
        actual = hashlib.sha256(git("show", f"{commit}:{spec}")).hexdigest()
        assert recorded == actual, f"commit {commit[:10]} changed the frozen spec without its checksum"


@pytest.mark.parametrize("lab_id", labs.LAB_IDS)
def test_lab_rows_are_well_formed(lab_id):
    lab = labs.get(lab_id)  # a lab that does not load fails here
    specs = row_specs(lab.row_data())
    assert specs, f"{lab_id} has no rows"
    names = [s.figure for s in specs]
    assert len(names) == len(set(names)), "duplicate row names"
    for s in specs:
        assert s.figure == s.figure.lower()
        assert any(k in s.figure for k in KEYWORDS), f"{s.figure}: no figure keyword in the row name"
        assert s.brief is not None or s.reason, f"{s.figure}: neither a brief figure nor a reason"


def test_row_without_reason_is_refused():
    with pytest.raises(LodgeError, match="needs a reason"):
        row_specs([{"figure": "ron_max_ohm", "op": "<=", "limit": 1.0, "unit": "ohm"}])
    with pytest.raises(LodgeError, match="without a reason"):
        row_specs([{"figure": "sfdr_db", "ref": "sfdr", "limit": 50}])
    with pytest.raises(LodgeError, match="not a row"):
        row_specs([{"figure": "sfdr_db", "ref": "no_such_row"}])
