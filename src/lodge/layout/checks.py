"""The rule-based checks extraction cannot see (guard ring, gate shield) and the drawn area, measured on
the GDS by kl_checks.py inside KLayout (what each figure means is written there)."""
import json
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import LodgeError
from . import tools

SCRIPT = Path(__file__).with_name("kl_checks.py")


@dataclass
class Checks:
    guard_rings: int
    shield_pct: float | None
    area_um2: float
    gate_wiring_um2: float
    gate_shielded_um2: float
    bbox_um: list
    notes: list = field(default_factory=list)


def run_checks(gds: Path, work: Path) -> Checks:
    work.mkdir(parents=True, exist_ok=True)
    out = work / "checks.json"
    if out.exists():
        out.unlink()
    tools.klayout(SCRIPT, work, "checks", "KLayout guard-ring and shield checks",
                  {"gds": gds.resolve(), "out_json": out.resolve()})
    tools.require(out, work / "checks.log", "KLayout checks")
    try:
        d = json.loads(out.read_text())
        return Checks(guard_rings=int(d["guard_rings"]), shield_pct=d["shield_pct"], area_um2=float(d["area_um2"]),
                      gate_wiring_um2=d["gate_wiring_um2"], gate_shielded_um2=d["gate_shielded_um2"],
                      bbox_um=d["bbox_um"], notes=list(d["notes"]))
    except (ValueError, KeyError, TypeError) as exc:
        raise LodgeError(f"{out}: unreadable check results ({exc})") from None
