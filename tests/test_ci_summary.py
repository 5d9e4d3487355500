"""The CI summary's verdicts on written reports: it passes only on the honest case, never on what is missing,
unmeasured (ERROR), caught by a tool failure, eased, or failing without being listed in spec/unmet.yaml."""
import copy
import io
import json

import pytest
import yaml

from lodge import ci_summary, spec, unmet

LISTED = {"figure": "pedestal_mv", "block": "b", "specification": "<= 1 LSB", "limit": {"op": "<=", "value": 1.953, "unit": "mV"},
          "measured": "30 mV", "issue": "issue-x", "graded": {"labs": ["labA"], "figures": ["pedestal_mv"]}}


def row(figure, value, limit=1.0, op="<=", corner="tt", quoted="<= 1"):
    passed = value is not None and (value <= limit if op == "<=" else value >= limit)
    return {"figure": figure, "corner": corner, "value": value, "limit": limit, "op": op, "unit": "mV",
            "brief": quoted, "pass": passed}  # the report's key for the quoted figure


def write(root, lab, case, rows, status=None, error=None, corners=None):
    folder = root / lab / case
    folder.mkdir(parents=True, exist_ok=True)
    passed = bool(rows) and all(r["pass"] for r in rows) and not error
    run = corners or sorted({r["corner"] for r in rows}, key=CONDITIONS.index)
    data = {"lab": lab, "status": status or ("ERROR" if error else ("PASS" if passed else "FAIL")), "pass": passed,
            "corners": run, "rows": rows}
    if error:
        data["error"] = error
    (folder / "report.json").write_text(json.dumps(data))
    (folder / "report.md").write_text("Wall time: 1.0 s\n")


CONDITIONS = ["tt", "ss", "ff"]  # the fake labs' short form: every reference is graded at all three
SPECS = {"labA": [spec.RowSpec("sfdr_db", ">=", 66.0, "dB", ("tt",), "x"),
                  spec.RowSpec("pedestal_mv", "<=", 1.953, "mV", ("tt",), "x")],
         "labB": [spec.RowSpec("settling_error_mv", "<=", 0.977, "mV", ("tt",), "x")]}


def at_every_condition(*rows_at_tt, override=None):
    """The rows at each of CONDITIONS, the same value at each unless override[(figure, condition)] says."""
    override = override or {}
    return [row(r["figure"], override.get((r["figure"], c), r["value"]), r["limit"], r["op"], corner=c)
            for r in rows_at_tt for c in CONDITIONS]


@pytest.fixture
def world(tmp_path, monkeypatch):
    """Two labs' references at three conditions (labA: one row UNMET and listed), one planted fault caught, one
    unmet entry."""
    out, cases = tmp_path / "test", tmp_path / "cases"
    cases.mkdir()
    (cases / "planted.yaml").write_text(yaml.safe_dump([{"lab": "labA", "case": "wrong_x", "row": "sfdr_db"}]))
    unmet_file = tmp_path / "unmet.yaml"
    unmet_file.write_text(yaml.safe_dump([LISTED]))
    monkeypatch.setattr(ci_summary, "TEST_OUT", out)
    monkeypatch.setattr(ci_summary, "CASES", cases)
    monkeypatch.setattr(ci_summary, "REFERENCES", [("labA", "reference"), ("labB", "reference")])
    monkeypatch.setattr(unmet, "UNMET", unmet_file)
    monkeypatch.setattr(ci_summary, "expected", lambda lab, case: (CONDITIONS, SPECS[lab]))
    write(out, "labA", "reference", at_every_condition(row("sfdr_db", 70.0, 66.0, ">="), row("pedestal_mv", 30.0, 1.953)))
    write(out, "labB", "reference", at_every_condition(row("settling_error_mv", 0.1, 0.977)))
    write(out, "labA", "wrong_x", [row("sfdr_db", 40.0, 66.0, ">="), row("pedestal_mv", 30.0, 1.953)])
    return out


def verdict() -> tuple[bool, str]:
    stream = io.StringIO()
    ok = ci_summary.summarize(stream)
    return ok, stream.getvalue()


def test_the_honest_case_passes(world):
    ok, text = verdict()
    assert ok, text
    assert "UNMET" in text and "caught" in text


def test_a_planted_row_that_was_not_measured_is_not_caught(world):
    write(world, "labA", "wrong_x", [row("sfdr_db", None, 66.0, ">=")])
    ok, text = verdict()
    assert not ok and "ERROR (row not measured)" in text


def test_a_planted_report_with_a_tool_failure_is_not_caught(world):
    write(world, "labA", "wrong_x", [row("sfdr_db", 40.0, 66.0, ">=")], error="ngspice timed out at ss")
    ok, text = verdict()
    assert not ok and "ERROR (tool failure)" in text


def test_a_planted_row_that_passes_is_missed(world):
    rows = [row("sfdr_db", 40.0, 66.0, ">="), row("sfdr_db", 66.0, 66.0, ">=", corner="ss")]
    for order in (1, -1):  # the condition that passes (at the limit, just inside) first or last
        write(world, "labA", "wrong_x", rows[::order])
        ok, text = verdict()
        assert not ok and "MISSED" in text, order


def test_a_planted_report_not_written_or_without_its_row_is_not_caught(world):
    write(world, "labA", "wrong_x", [row("pedestal_mv", 30.0, 1.953)])
    assert not verdict()[0]
    (world / "labA" / "wrong_x" / "report.json").unlink()
    ok, text = verdict()
    assert not ok and "not run" in text


def test_a_missing_reference_fails(world):
    (world / "labB" / "reference" / "report.json").unlink()
    ok, text = verdict()
    assert not ok and "MISSING" in text


def test_an_error_reference_with_no_rows_fails_without_a_crash(world):
    write(world, "labB", "reference", [], error="ngspice was killed")
    ok, text = verdict()
    assert not ok and "ERROR: ngspice was killed" in text
    write(world, "labB", "reference", [])
    assert not verdict()[0]


def test_an_unmeasured_reference_row_fails_even_where_it_is_listed(world):
    write(world, "labA", "reference", at_every_condition(row("sfdr_db", 70.0, 66.0, ">="), row("pedestal_mv", 30.0, 1.953),
                                                         override={("pedestal_mv", "ff"): None}))
    ok, text = verdict()
    assert not ok and "ERROR" in text


def test_a_failing_reference_row_passes_ci_only_where_it_is_listed(world):
    for bad in CONDITIONS:  # one condition just past, the others just inside: first, middle or last
        write(world, "labB", "reference", at_every_condition(row("settling_error_mv", 0.976, 0.977),
                                                             override={("settling_error_mv", bad): 0.978}))
        ok, text = verdict()
        assert not ok and "FAIL" in text, bad
    write(world, "labB", "reference", at_every_condition(row("settling_error_mv", 0.977, 0.977)))
    assert verdict()[0]


def test_a_reference_row_past_a_lower_limit_at_one_condition_fails(world):
    for bad in CONDITIONS:
        write(world, "labA", "reference", at_every_condition(
            row("sfdr_db", 66.0, 66.0, ">="), row("pedestal_mv", 30.0, 1.953), override={("sfdr_db", bad): 65.99}))
        ok, text = verdict()
        assert not ok and "FAIL" in text, bad


def test_a_reference_that_lost_a_row_or_a_condition_fails(world):
    rows = at_every_condition(row("sfdr_db", 70.0, 66.0, ">="), row("pedestal_mv", 30.0, 1.953))
    write(world, "labA", "reference", [r for r in rows if r["figure"] != "sfdr_db"])  # every sfdr_db row lost
    ok, text = verdict()
    assert not ok and "INCOMPLETE" in text and "row sfdr_db at tt" in text
    write(world, "labA", "reference", [r for r in rows if (r["figure"], r["corner"]) != ("sfdr_db", "ss")])
    ok, text = verdict()
    assert not ok and "row sfdr_db at ss" in text
    write(world, "labA", "reference", [r for r in rows if r["corner"] != "ff"])  # a condition of the run lost
    ok, text = verdict()
    assert not ok and "condition ff" in text
    write(world, "labA", "reference", rows)
    assert verdict()[0]


def test_a_reference_graded_once_needs_no_condition():
    once = [spec.RowSpec("c_min_b8_vfs1", "<=", 1.0, "%", ("-",), "x")]
    report = {"corners": ["-"], "rows": [row("c_min_b8_vfs1", 0.1, corner="-")]}
    assert ci_summary.missing_rows(report, ["tt", "ss", "ff"], once) == []
    assert ci_summary.missing_rows({"corners": ["-"], "rows": []}, ["tt"], once) == ["row c_min_b8_vfs1 at -"]


@pytest.mark.parametrize("lab_id", sorted({lab for lab, _ in ci_summary.REFERENCES}))
def test_the_summary_expects_every_row_of_the_lab_at_its_short_form(lab_id):
    from lodge import labs
    lab = labs.get(lab_id)
    for case in [c for lab_, c in ci_summary.REFERENCES if lab_ == lab_id]:
        conditions, specs = ci_summary.expected(lab_id, case)
        assert conditions == lab.conditions.names(True)
        data = lab.layout_row_data() if case == "layout_reference" else lab.row_data()
        assert [s.figure for s in specs] == [r["figure"] for r in data] and specs


def test_a_listed_row_that_passes_fails_ci_until_the_list_loses_it(world):
    write(world, "labA", "reference", at_every_condition(row("sfdr_db", 70.0, 66.0, ">="), row("pedestal_mv", 30.0, 1.953),
                                                         override={("pedestal_mv", "ss"): 1.9}))
    ok, text = verdict()
    assert not ok and "STALE" in text


def test_an_eased_frozen_row_fails(world, monkeypatch):
    ref = spec.load_reference()
    eased = copy.deepcopy(ref)
    eased["rows"]["ron_variation"]["limit"] = 20.0
    monkeypatch.setattr(ci_summary, "load_reference", lambda: eased)
    ok, text = verdict()
    assert not ok and "EASED" in text
    monkeypatch.setattr(ci_summary, "load_reference", lambda: ref)
    assert verdict()[0]


def test_every_lab_has_a_reference_report_the_summary_expects():
    from lodge.labs import LAB_IDS
    assert {lab for lab, _ in ci_summary.REFERENCES} == set(LAB_IDS)
    assert ("lab8", "layout_reference") in ci_summary.REFERENCES


def _orders(rows):
    """The rows in every order (each pick must not depend on which comes first)."""
    import itertools
    return [list(p) for p in itertools.permutations(rows)]


def test_the_least_relative_margin_is_the_least_in_every_order():
    """The reference line's "least relative margin": unequal margins against upper and lower limits, relative
    to each limit (a small absolute margin on a large limit is not the least), in every order."""
    far_upper = row("pedestal_mv", 0.5, 1.0)  # 50 % inside
    near_lower = row("sfdr_db", 70.0, 66.0, ">=")  # 6 % inside: the least
    small_abs = row("settling_error_mv", 0.7, 1.0)  # 30 % inside
    for rows in _orders([far_upper, near_lower, small_abs]):
        assert ci_summary.least_relative_margin(rows) is near_lower
    past = row("gain_pct", 1.2, 1.0)  # 20 % past its limit: less than any row inside
    for rows in _orders([far_upper, past, near_lower]):
        assert ci_summary.least_relative_margin(rows) is past
    unmeasured = row("noise_ff", None, 26.0, ">=")
    for rows in _orders([past, unmeasured]):
        assert ci_summary.least_relative_margin(rows) is unmeasured
    zero = row("drc_errors", 0.0, 0.0)  # a zero limit is left to the rows that have one
    for rows in _orders([zero, far_upper]):
        assert ci_summary.least_relative_margin(rows) is far_upper


def test_the_worst_condition_of_each_figure_is_its_least_margin_in_every_order():
    """The summary's "(worst condition)" rows: per figure, the condition of least margin, against an upper and a
    lower limit, whatever order the conditions come in."""
    upper = [row("pedestal_mv", v, 1.953, corner=c) for v, c in ((0.4, "tt"), (1.5, "ss"), (0.9, "ff"))]
    lower = [row("sfdr_db", v, 66.0, ">=", corner=c) for v, c in ((74.0, "tt"), (80.0, "ss"), (68.5, "ff"))]
    for ups in _orders(upper):
        for lows in (lower, lower[::-1]):
            picked = {r["figure"]: r["corner"] for r, _ in
                      ci_summary.worst_condition_per_figure([(r, "PASS") for r in ups + lows])}
            assert picked == {"pedestal_mv": "ss", "sfdr_db": "ff"}
    lost = row("pedestal_mv", None, 1.953, corner="sf")
    for rows in _orders(upper[:2] + [lost]):
        (r, _), = ci_summary.worst_condition_per_figure([(r, "ERROR" if r is lost else "PASS") for r in rows])
        assert r is lost


def test_the_summary_prints_each_figure_at_its_worst_condition(world):
    """Through the printed summary: labA's sfdr at 70 / 67 / 75 dB prints ss (67 dB), its least relative margin
    line names the same row."""
    write(world, "labA", "reference", at_every_condition(row("sfdr_db", 70.0, 66.0, ">="), row("pedestal_mv", 30.0, 1.953),
                                                         override={("sfdr_db", "ss"): 67.0, ("sfdr_db", "ff"): 75.0}))
    ok, text = verdict()
    line = next(x for x in text.splitlines() if x.strip().startswith("sfdr_db"))
    assert line.split()[1] == "ss" and float(line.split()[2]) == 67.0, line
