"""spec/unmet.yaml: one list of the figures not yet met; its format, the entries the project knows of, CI
prints it last, and a release is refused while it holds a row."""
import io
import subprocess

import pytest
import yaml

from lodge import ci_summary, labs, spec, unmet
from lodge.errors import LodgeError
from lodge.paths import REPO


def test_format_of_every_entry():
    entries = unmet.load_unmet()
    for e in entries:
        for f in unmet.FIELDS:
            assert str(e[f]).strip(), f"{e.get('figure')}: no {f}"
        assert e["limit"]["op"] in ("<=", ">=") and isinstance(e["limit"]["value"], (int, float))
        assert any(ch.isdigit() for ch in str(e["measured"])), f"{e['figure']}: no measured value"
        # graded rows (CI reports them UNMET and fails on any other failing row), or something not yet built
        assert ("graded" in e) != (e.get("built") is False), f"{e['figure']}: graded rows or built: false"
        if "graded" in e:
            for lab_id in e["graded"]["labs"]:
                lab = labs.get(lab_id)
                data = lab.row_data() + (lab.layout_row_data() if hasattr(lab, "layout_row_data") else [])
                assert set(e["graded"]["figures"]) & {r["figure"] for r in data}, (e["figure"], lab_id)


def test_the_known_unmet_figures_are_listed():
    """The figures the references are measured not to meet, each graded at the specification's limit."""
    graded = {(lab, fig) for e in unmet.load_unmet() for lab in e.get("graded", {}).get("labs", [])
              for fig in e["graded"]["figures"]}
    # the top-plate switches' single-ended pedestal, before and after layout, at 1 LSB of each block
    for lab in ("lab4", "lab9"):
        assert (lab, "pedestal_mv") in graded
    for lab in ("lab7", "lab9_layout"):
        assert (lab, "post_pedestal_mv") in graded
    assert ("lab8", "area_um2") in graded  # the whole bottom-plate block against 2500 um2
    # the bottom-plate sampler meets the specification's pedestal differentially, at its own limit
    row = spec.row_spec(labs.get("lab8"), "pedestal_diff_mv")
    brief = spec.load_reference()["rows"]["pedestal"]["brief_limit"]
    assert (row.op, row.limit, row.unit) == ("<=", brief, "mV")
    # the switched-bulk reference meets Ron flatness at 10 % at every PVT point before and after layout; the
    # 1.8 V block meets it before layout and not after (its 50 uA probe, hot 1.62 V corners), nor SFDR there
    assert {(lab, fig) for lab, fig in graded if fig.endswith("ron_variation_pct")} == {("lab9_layout", "post_ron_variation_pct")}
    assert ("lab9_layout", "post_sfdr_db") in graded
    nwell = next(e for e in unmet.load_unmet() if e["figure"].startswith("nwell_forward_bias_v"))
    assert nwell["limit"]["value"] == 0.3 and "0.561" in nwell["measured"]
    # what is not built yet: the gate shield check of the layouts of labs 8 and 9
    assert any(e.get("built") is False and "shield" in e["figure"] for e in unmet.load_unmet())


def test_a_malformed_list_is_an_error_not_an_empty_one(tmp_path, monkeypatch):
    bad = tmp_path / "unmet.yaml"
    monkeypatch.setattr(unmet, "UNMET", bad)
    bad.write_text(yaml.safe_dump([{"figure": "x", "block": "b", "specification": "", "limit": 1, "measured": "2",
                                    "issue": "issue-1"}]))
    with pytest.raises(LodgeError, match="missing specification"):
        unmet.load_unmet()
    bad.write_text(yaml.safe_dump({"figure": "x"}))
    with pytest.raises(LodgeError, match="a list"):
        unmet.load_unmet()


def test_release_is_refused_while_a_row_is_listed(tmp_path, monkeypatch):
    stream = io.StringIO()
    assert unmet.check_release(stream) == (1 if unmet.load_unmet() else 0)
    empty = tmp_path / "unmet.yaml"
    empty.write_text("# nothing unmet\n[]\n")
    monkeypatch.setattr(unmet, "UNMET", empty)
    assert unmet.check_release(io.StringIO()) == 0
    one = tmp_path / "one.yaml"  # just past: a single entry refuses the release
    one.write_text(yaml.safe_dump([{"figure": "area_um2", "block": "b", "specification": "<= 2500 um2",
                                    "limit": {"op": "<=", "value": 2500, "unit": "um2"},
                                    "measured": "2500.5 um2", "issue": "x", "built": False}]))
    monkeypatch.setattr(unmet, "UNMET", one)
    assert unmet.check_release(io.StringIO()) == 1


def test_make_release_stops_before_tagging():
    """The list is checked before the tag, and `lodge unmet --release` refuses while the list holds a row (one
    listed row refuses, an empty list allows: test_release_is_refused_while_a_row_is_listed)."""
    run = subprocess.run(["make", "-n", "release", "TAG=v0-test"], cwd=REPO, capture_output=True, text=True)
    lines = run.stdout.splitlines()
    check = next(i for i, l in enumerate(lines) if "unmet --release" in l)
    tag = next(i for i, l in enumerate(lines) if "git tag" in l)
    assert check < tag
    real = subprocess.run([str(REPO / ".venv" / "bin" / "lodge"), "unmet", "--release"], capture_output=True, text=True)
    if unmet.load_unmet():
        assert real.returncode == 1 and "release refused" in real.stderr
    else:
        assert real.returncode == 0


def test_ci_summary_prints_the_list_last(monkeypatch, tmp_path):
    monkeypatch.setattr(ci_summary, "TEST_OUT", tmp_path)  # no reports: only the spec, faults and the list
    stream = io.StringIO()
    ci_summary.summarize(stream)
    text = stream.getvalue()
    tail = text[text.rindex("== "):]
    assert tail.startswith("== Figures not yet met (spec/unmet.yaml)")
    for e in unmet.load_unmet():
        assert e["figure"] in tail
