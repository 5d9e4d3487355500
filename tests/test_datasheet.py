"""The datasheet's tables (lodge.datasheet) on rows with known margins: worst case, margins, failures."""
from lodge import datasheet
from lodge.spec import Row


def row(fig, cond, value, op="<=", limit=1.0):
    passed = value is not None and (value <= limit if op == "<=" else value >= limit)
    return Row(fig, cond, value, limit, op, "mV", "brief", passed)


def test_margin_and_worst():
    assert datasheet.margin(row("a", "tt", 0.25)) == 0.75
    assert datasheet.margin(row("s", "tt", 70.0, ">=", 66.0)) == 4.0
    assert datasheet.margin(row("a", "tt", None)) is None
    rows = [row("a", "tt", 0.2), row("a", "ss", 1.4), row("a", "ff", 0.9)]
    assert datasheet.worst(rows).corner == "ss"
    assert datasheet.worst(rows + [row("a", "sf", None)]).corner == "sf"  # unmeasured is worst of all
    assert datasheet.worst([]) is None


def test_worst_in_both_orders_and_both_sides():
    for order in (1, -1):
        upper = [row("a", "tt", 0.2), row("a", "ss", 1.4), row("a", "ff", 0.9), row("a", "sf", -2.0)][::order]
        assert datasheet.worst(upper).corner == "ss"  # the largest value against an upper limit
        lower = [row("s", "tt", 70.0, ">=", 66.0), row("s", "ss", 65.5, ">=", 66.0), row("s", "ff", 80.0, ">=", 66.0)][::order]
        assert datasheet.worst(lower).corner == "ss"  # the least value against a lower limit


def test_summary_counts_failures_pre_and_post():
    pre = {("a", c): row("a", c, v) for c, v in (("tt", 0.2), ("ss", 0.5))}
    post = {("a", c): row("a", c, v) for c, v in (("tt", 0.7), ("ss", 1.2))}
    line = datasheet.summary_lines(["a"], pre, post)[-1]
    assert "0.5 (ss)" in line and "1.2 (ss)" in line and "-0.2 mV" in line and line.endswith("0 / 1 of 2 |")


def test_condition_table_marks_what_fails_and_shows_extras():
    pre = {("a", "tt"): row("a", "tt", 0.2)}
    post = {("a", "tt"): row("a", "tt", 1.5)}
    lines = datasheet.condition_lines(["a"], ["tt", "ss"], pre, post, {"shown": {"tt": ("0.4", "0.5")}})
    assert lines[0] == "| condition | a | shown |"
    assert lines[2] == "| tt | 0.2 / 1.5 x | 0.4 / 0.5 |"
    assert lines[3] == "| ss | — / — | — / — |"
