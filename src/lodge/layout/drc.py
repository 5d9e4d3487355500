"""DRC on the kit's two full decks: Magic's drc(full) style on the .mag, KLayout's sky130A_mr.drc on the GDS
(front end, back end and off-grid; density and fill are not checked: this cell is not a finished tile).

Each returns the error count and the count per rule, for the report. Magic runs its DRC in a process of
its own: DRC and extraction in one Magic process dropped the nfets from the netlist (pdk-facts)."""
import re
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import LodgeError
from ..paths import kit_file
from . import tools


@dataclass
class DrcResult:
    count: int
    by_rule: dict = field(default_factory=dict)

    def summary(self, top: int = 4) -> str:
        if not self.count:
            return ""
        items = sorted(self.by_rule.items(), key=lambda kv: -kv[1])[:top]
        return "; ".join(f"{rule}: {n}" for rule, n in items)


MAGIC_DRC = """load {cell}
drc on
drc style drc(full)
select top cell
drc check
drc catchup
set f [open drc.txt w]
puts $f "total [drc list count total]"
foreach {{why boxes}} [drc listall why] {{ puts $f "[llength $boxes]\\t$why" }}
close $f
quit -noprompt
"""


def magic_drc(mag: Path, work: Path) -> DrcResult:
    work.mkdir(parents=True, exist_ok=True)
    (work / mag.name).write_bytes(mag.read_bytes())  # a copy: Magic writes nothing next to the layout
    tools.magic(MAGIC_DRC.format(cell=mag.stem), work, "drc_magic", "Magic DRC")
    out = tools.require(work / "drc.txt", work / "drc_magic.log", "Magic DRC")
    lines = out.read_text().splitlines()
    if not lines or not re.fullmatch(r"total \d+", lines[0].strip()):
        raise LodgeError(f"{out}: no total count from Magic DRC")
    by_rule = {}
    for line in lines[1:]:
        n, _, why = line.partition("\t")
        if not n.strip().isdigit() or not why.strip():
            raise LodgeError(f"{out}: unparsed line from Magic DRC: {line!r}")
        by_rule[why.strip()] = by_rule.get(why.strip(), 0) + int(n)
    # `drc list count total` counts error areas; the per-rule lists count boxes (one area may hold
    # several). The row takes the larger, so that neither can hide an error the other sees.
    total = max(int(lines[0].split()[1]), sum(by_rule.values()))
    return DrcResult(total, by_rule)


def klayout_deck() -> Path:
    return kit_file("klayout/drc/sky130A_mr.drc", "KLayout DRC deck")


def klayout_drc(gds: Path, top: str, work: Path, threads: int = 2) -> DrcResult:
    report = work / "drc_klayout.lyrdb"
    if report.exists():
        report.unlink()
    tools.klayout(klayout_deck(), work, "drc_klayout", "KLayout DRC",
                  {"input": gds.resolve(), "top_cell": top, "report": report.resolve(), "feol": "true",
                   "beol": "true", "offgrid": "true", "thr": threads})
    tools.require(report, work / "drc_klayout.log", "KLayout DRC")
    return parse_lyrdb(report)


def parse_lyrdb(report: Path) -> DrcResult:
    """The items of a KLayout report database, counted per category. A report that is not one whole database
    (unparsable, cut short, emptied), or lacks the categories or items section, or holds an item without a
    category, is unreadable: an error, never a count of 0 (an empty <items/> is a clean run)."""
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as exc:
        raise LodgeError(f"{report}: unreadable KLayout report ({exc})") from None
    if root.tag != "report-database":
        raise LodgeError(f"{report}: unreadable KLayout report (root <{root.tag}>, not <report-database>)")
    missing = [s for s in ("categories", "items") if root.find(s) is None]
    if missing:
        raise LodgeError(f"{report}: unreadable KLayout report (no <{'> or <'.join(missing)}> section)")
    cats = Counter()
    for item in root.find("items"):
        category = (item.findtext("category") or "").strip().strip("'")
        if item.tag != "item" or not category:
            raise LodgeError(f"{report}: unreadable KLayout report (an <{item.tag}> without a category in <items>)")
        cats[category] += 1
    return DrcResult(sum(cats.values()), dict(cats))
