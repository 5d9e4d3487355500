"""spec/unmet.yaml: the one list of figures not yet met and of what the specification asks that is not built yet
(figure, block, the specification's figure, limit, measured value, the work that should meet it). CI prints it;
`make release` refuses to tag while it holds an entry."""
import sys

import yaml

from .errors import LodgeError
from .paths import REPO

UNMET = REPO / "spec" / "unmet.yaml"
FIELDS = ("figure", "block", "specification", "limit", "measured", "issue")


def load_unmet() -> list[dict]:
    """The entries, each checked for its fields; a malformed file is an error, never an empty list."""
    data = yaml.safe_load(UNMET.read_text()) if UNMET.exists() else None
    if data is None:
        return []
    if not isinstance(data, list):
        raise LodgeError(f"{UNMET}: expected a list of entries")
    for i, entry in enumerate(data, 1):
        if not isinstance(entry, dict):
            raise LodgeError(f"{UNMET}: entry {i} is not a mapping")
        missing = [f for f in FIELDS if not str(entry.get(f, "")).strip()]
        if missing:
            raise LodgeError(f"{UNMET}: entry {i} ({entry.get('figure', '?')}): missing {', '.join(missing)}")
        limit = entry["limit"]
        if not (isinstance(limit, dict) and limit.get("op") in ("<=", ">=")
                and isinstance(limit.get("value"), (int, float)) and limit.get("unit")):
            raise LodgeError(f"{UNMET}: entry {i} ({entry['figure']}): limit needs op (<= or >=), value, unit")
    return data


def listed(lab_id: str, figure: str, condition: str) -> dict | None:
    """The entry whose optional `graded:` part names this row of a reference's report, if any:
    graded: {labs: [...], figures: [...], vdd: [...] or conditions: [names]} (neither: every condition).
    A reference row that fails where its figure is listed is a known unmet figure, not a broken build; a
    listed one that passes is a figure met (tests/test_lab9.py asserts each listed row still fails, so the
    list cannot go stale)."""
    for e in load_unmet():
        g = e.get("graded")
        if not g or lab_id not in g.get("labs", []) or figure not in g.get("figures", []):
            continue
        if "conditions" in g and condition not in g["conditions"]:
            continue
        if "vdd" in g:
            from .labs import get
            if condition == "-" or not any(abs(get(lab_id).conditions.get(condition).vdd - v) < 1e-9
                                           for v in g["vdd"]):
                continue
        return e
    return None


def row_state(lab_id: str, figure: str, condition: str, value, passed: bool) -> str:
    """A reference row's state: PASS; UNMET (measured, failing, listed here); ERROR (not measured: a tool
    failure is never a verdict on the design, listed or not); STALE (listed but passing: the figure is met
    and its entry must go); FAIL (failing, not listed)."""
    entry = listed(lab_id, figure, condition)
    if value is None:
        return "ERROR"
    if passed:
        return "STALE" if entry else "PASS"
    return "UNMET" if entry else "FAIL"


def print_unmet(stream=sys.stdout) -> int:
    entries = load_unmet()
    print(f"== Figures not yet met (spec/unmet.yaml): {len(entries)} ==", file=stream)
    for e in entries:
        lim = e["limit"]
        measured = " ".join(str(e["measured"]).split())
        kind = "not built yet" if e.get("built") is False else "graded, UNMET"
        print(f"- {e['figure']} [{e['block']}] ({kind}): specification {e['specification']}; limit {lim['op']} "
              f"{lim['value']:g} {lim['unit']}", file=stream)
        print(f"    measured: {measured}", file=stream)
        print(f"    to be met by: {e['issue']}", file=stream)
    return len(entries)


def check_release(stream=sys.stderr) -> int:
    """0 when nothing is unmet; else 1 with the list (make release stops before tagging)."""
    entries = load_unmet()
    if entries:
        print_unmet(stream)
        print(f"release refused: spec/unmet.yaml holds {len(entries)} figure(s) not yet met", file=stream)
        return 1
    return 0
