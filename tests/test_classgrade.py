"""Class grading: every student graded, one bad file or crash stops no one, reruns skip what is up to date."""
import csv
import json
import shutil

from conftest import case_path
from lodge import classgrade
from lodge.labs import lab1


def make_class(tmp_path):
    folder = tmp_path / "class"
    folder.mkdir()
    shutil.copy(case_path("lab1", "reference"), folder / "alice.yaml")
    shutil.copy(case_path("lab1", "wrong_lecture_figure"), folder / "bob.yaml")
    (folder / "carol.yaml").write_text("c_min_b8_vfs1: '10\\n.control\\nshell ls\\n.endc'\n")
    shutil.copy(case_path("lab1", "reference"), folder / "dave.yaml")
    (folder / "notes.txt").write_text("not a parameter file")
    return folder


def test_class_grading_survives_bad_files_and_crashes(tmp_path, monkeypatch):
    folder = make_class(tmp_path)
    real = lab1.LAB.measure

    def measure(run_dir, params, corner, short):
        if params["c_min_b8_vfs1"] == 0.003257 and run_dir.name == "dave":
            raise RuntimeError("simulated grader bug")
        return real(run_dir, params, corner, short)

    monkeypatch.setattr(lab1.LAB, "measure", measure)  # inherited by the forked workers
    out = tmp_path / "out"
    ok = classgrade.grade_class("lab1", folder, ["tt"], True, jobs=2, out_dir=out)
    assert not ok
    rows = {r["student"]: r for r in csv.DictReader(open(out / "class-summary.csv"))}
    assert set(rows) == {"alice", "bob", "carol", "dave"}
    assert rows["alice"]["status"] == "PASS"
    assert rows["bob"]["status"] == "FAIL" and rows["bob"]["c_min_b12_vfs0.5@- pass"] == "FAIL"
    assert rows["carol"]["status"] == "INVALID" and "c_min_b8_vfs1" in rows["carol"]["reason"]
    assert rows["dave"]["status"] == "ERROR" and "simulated grader bug" in rows["dave"]["reason"]
    md = (out / "class-summary.md").read_text()
    assert "| alice | PASS | 15/15 |" in md and "c_min_b12_vfs0.5 (-)" in md
    assert (out / "alice" / "report.md").exists() and (out / "dave" / "crash.txt").exists()


def test_rerun_skips_up_to_date_students(tmp_path, capsys):
    folder = make_class(tmp_path)
    (folder / "dave.yaml").unlink()
    out = tmp_path / "out"
    classgrade.grade_class("lab1", folder, ["tt"], True, jobs=1, out_dir=out)
    stamp = (out / "alice" / "report.json").stat().st_mtime_ns
    capsys.readouterr()
    classgrade.grade_class("lab1", folder, ["tt"], True, jobs=1, out_dir=out)
    assert "3 up to date, grading 0" in capsys.readouterr().err
    assert (out / "alice" / "report.json").stat().st_mtime_ns == stamp
    text = (folder / "alice.yaml").read_text().replace("c_min_b12_vfs0.5: 3.336", "c_min_b12_vfs0.5: 2.4")
    (folder / "alice.yaml").write_text(text)
    classgrade.grade_class("lab1", folder, ["tt"], True, jobs=1, out_dir=out)
    assert "2 up to date, grading 1" in capsys.readouterr().err
    assert json.loads((out / "alice" / "summary.json").read_text())["status"] == "FAIL"
