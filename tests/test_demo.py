"""`lodge demo` (the README's main job): which command grades each lab, and how a reference's result reads."""
from types import SimpleNamespace

from lodge import labs
from lodge.demo import _runs, verdict


def _row(figure, corner, passed, value=1.0):
    return SimpleNamespace(figure=figure, corner=corner, passed=passed, value=value)


def test_every_lab_is_graded_by_its_own_command():
    assert _runs(labs.get("lab1")) == ["grade"]
    assert _runs(labs.get("lab4")) == ["grade"]
    assert _runs(labs.get("lab7")) == ["layout"]
    assert _runs(labs.get("lab8")) == ["grade", "layout"]  # benches of its own and a block to draw
    assert _runs(labs.get("lab9_layout")) == ["layout"]


def test_only_figures_listed_in_unmet_may_fail_a_passing_demo():
    ok = SimpleNamespace(rows=[_row("sfdr_db", "tt", True)], error=None)
    assert verdict("lab4", ok) == "PASS"
    bad = SimpleNamespace(rows=[_row("sfdr_db", "tt", False)], error=None)
    assert verdict("lab4", bad) == "FAIL"
    # lab 9's oxide rows at VDD = 1.95 V are listed in spec/unmet.yaml
    listed = SimpleNamespace(rows=[_row("gate_stress_vgb_v", "sf_1.95V_-40C", False), _row("sfdr_db", "tt", True)],
                             error=None)
    assert verdict("lab9", listed) == "PASS but unmet"
    listed_and_not = SimpleNamespace(rows=listed.rows + [_row("sfdr_db", "fs", False)], error=None)
    assert verdict("lab9", listed_and_not) == "FAIL"
    assert verdict("lab4", SimpleNamespace(rows=[], error="ngspice timed out")) == "ERROR"
    assert verdict("lab4", SimpleNamespace(rows=[], error=None)) == "ERROR"  # nothing graded is no pass
    # a listed row that was not measured is no known unmet figure: a tool failure
    unmeasured = SimpleNamespace(rows=[_row("gate_stress_vgb_v", "sf_1.95V_-40C", False, None)], error=None)
    assert verdict("lab9", unmeasured) == "ERROR"
    # a listed row that passes: the list is stale
    assert verdict("lab9", SimpleNamespace(rows=[_row("gate_stress_vgb_v", "sf_1.95V_-40C", True)], error=None)) == "FAIL"


def test_a_lab_that_does_not_load_fails_the_demo(monkeypatch, tmp_path):
    from lodge import demo
    from lodge.errors import LodgeError

    def broken(lab_id):
        raise LodgeError(f"{lab_id}: this lab is not built yet")
    monkeypatch.setattr(demo.labs, "get", broken)
    assert demo.run_demo(None, True, tmp_path) is False
    assert "does not load" in (tmp_path / "summary.md").read_text()
