"""Handouts: the parameter and limits tables are generated from the spec (a stale one fails here), every
lab's handout carries them, labs 2-4 have the command and an example file, and the student hand-out folder
holds no solution."""
import re

import pytest
import yaml

from lodge import handouts, labs
from lodge.errors import LodgeError
from lodge.params import validate


def built(lab_id):
    return labs.get(lab_id)  # a lab that does not load fails here, it is never skipped


@pytest.mark.parametrize("lab_id", labs.LAB_IDS)
def test_generated_tables_are_up_to_date(lab_id):
    lab = built(lab_id)
    text = (lab.path / "handout.md").read_text()
    assert "limits" in handouts.sections_in(text), f"{lab_id}: handout has no generated limits table"
    assert handouts.render_handout(lab, text) == text, f"{lab_id}: stale table: run `make handouts`"


@pytest.mark.parametrize("lab_id", labs.LAB_IDS)
def test_limits_table_lists_every_row_with_its_spec_limit(lab_id):
    from lodge.spec import row_specs
    lab = built(lab_id)
    table = handouts.limits_table(lab)
    for s in row_specs(lab.row_data()):
        assert f"| `{s.figure}` | {s.op} {s.limit:g} {s.unit} |" in table


def test_a_moved_limit_makes_the_handout_stale(monkeypatch):
    lab = labs.get("lab2")
    text = (lab.path / "handout.md").read_text()
    spec = lab.spec
    next(r for r in spec["rows"] if r["figure"] == "ron_max_ohm")["limit"] = 12000
    monkeypatch.setattr(type(lab), "spec", property(lambda self: spec))
    new = handouts.render_handout(lab, text)
    assert new != text and "<= 12000 ohm" in new


@pytest.mark.parametrize("lab_id", ["lab2", "lab3", "lab4", "lab5", "lab6"])
def test_simulated_handouts_give_ranges_and_the_command(lab_id):
    lab = built(lab_id)
    text = (lab.path / "handout.md").read_text()
    assert "params" in handouts.sections_in(text) or lab_id == "lab4"  # lab 4's own table is its engineer's
    if lab_id != "lab4":
        assert f"lodge grade {lab_id}" in text


@pytest.mark.parametrize("lab_id", ["lab2", "lab3"])
def test_example_parameter_file_is_valid(lab_id):
    lab = labs.get(lab_id)
    text = (lab.path / "handout.md").read_text()
    block = re.search(r"```yaml\n(.*?)```", text, re.S).group(1)
    validate(lab.param_schema(), yaml.safe_load(block), f"{lab_id} handout example")


def test_lab4_handout_does_not_point_to_the_reference_datasheet():
    text = (labs.get("lab4").path / "handout.md").read_text()
    assert "datasheet" not in text.lower()
    assert "tests/cases" not in text


def test_student_pack_holds_no_solution(tmp_path):
    out = handouts.build_student_pack(tmp_path / "pack")
    files = {p.relative_to(out).as_posix() for p in out.rglob("*") if p.is_file()}
    assert "labs/lab2_switch/handout.md" in files and "src/lodge/grade.py" in files
    assert "spec/reference.yaml" in files and "Makefile" in files
    assert not any(f.startswith(("tests/", "docs/")) for f in files)
    assert not any("datasheet" in f.split("/")[-1] for f in files)
    assert "spec/unmet.yaml" not in files
    assert handouts.forbidden_in_pack(out) == []
    # the check itself can fail: a planted solution is found
    (out / "tests" / "cases").mkdir(parents=True)
    (out / "tests" / "cases" / "reference.yaml").write_text("wn_um: 4\n")
    (out / "blocks" / "bootstrap33" / "datasheet.md").write_text("sizes")
    bad = handouts.forbidden_in_pack(out)
    assert any("tests/cases" in b for b in bad) and any("datasheet" in b for b in bad)


def test_student_pack_refuses_a_folder_it_did_not_write(tmp_path):
    (tmp_path / "mine").mkdir()
    (tmp_path / "mine" / "thesis.tex").write_text("keep me")
    with pytest.raises(LodgeError, match="not written by lodge student-pack"):
        handouts.build_student_pack(tmp_path / "mine")
    assert (tmp_path / "mine" / "thesis.tex").exists()


def test_conditions_are_named_unless_they_form_a_whole_grid():
    cond = labs.get("lab9").conditions
    full = cond.names(False)
    assert handouts._conditions_text(cond, full).startswith("45 conditions, tt, ss, ff, sf, fs x 1.62 V")
    picked = full[:9] + ["fs_1.95V_-40C"]  # ten points: more than 8, not a grid
    assert handouts._conditions_text(cond, picked) == ", ".join(picked)
