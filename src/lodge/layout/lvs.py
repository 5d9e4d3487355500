"""LVS: Magic extracts the layout, netgen compares it with the block's schematic subcircuit (pins and device
sizes) under the kit's setup file.

netgen exits 0 whatever it finds, so the verdict comes from its report: a pass needs "Circuits match
uniquely", no property errors, no failed pin matching, and no black box other than the kit's own device
classes (with SPICE input, netgen holds every kit device as an empty placeholder cell and compares its
properties; an own cell left as a black box would hide its contents). Besides the report, the extracted
subcircuit's ports must come in the schematic's order: netgen matches top-level pins by name, while every bench
instantiates the block by position (`X1 in out clk clkb vdd vss sampler`), so a subcircuit line with two ports
swapped is another block to every circuit that uses it."""
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import LodgeError
from ..paths import kit_file, tool
from . import tools

KIT_DEVICE_PREFIX = "sky130_fd_pr__"

EXTRACT_LVS = """load {cell}
select top cell
extract all
ext2spice lvs
ext2spice -o {out}
quit -noprompt
"""


@dataclass
class LvsResult:
    passed: bool
    reason: str
    report: Path


def extract(mag: Path, work: Path) -> Path:
    work.mkdir(parents=True, exist_ok=True)
    (work / mag.name).write_bytes(mag.read_bytes())
    tools.magic(EXTRACT_LVS.format(cell=mag.stem, out="layout.spice"), work, "extract_lvs", "Magic extraction (LVS)")
    return tools.require(work / "layout.spice", work / "extract_lvs.log", "Magic extraction (LVS)")


def setup_file() -> Path:
    return kit_file("netgen/sky130A_setup.tcl", "netgen setup file")


def run_lvs(mag: Path, schematic_text: str, top: str, work: Path) -> LvsResult:
    layout = extract(mag, work)
    sch = work / "schematic.spice"
    sch.write_text(schematic_text)
    report = work / "lvs.out"
    if report.exists():
        report.unlink()
    tools.run([tool("netgen"), "-batch", "lvs", f"{layout.name} {top}", f"{sch.name} {top}", str(setup_file()),
               report.name], work, "netgen.log", what="netgen")
    tools.require(report, work / "netgen.log", "netgen")
    result = parse_report(report.read_text(), report)
    order = port_order_difference(layout.read_text(), schematic_text, top)
    if order:
        reasons = ([] if result.passed else [result.reason]) + [order]
        return LvsResult(passed=False, reason="; ".join(reasons), report=report)
    return result


def subckt_ports(text: str, top: str) -> list[str] | None:
    """The ports of `.subckt top` in a SPICE text, in order (continuation lines joined); None if absent."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == top:
            return [w for w in words[2:] if "=" not in w]
    return None


def port_order_difference(layout_text: str, schematic_text: str, top: str) -> str | None:
    """None when the extracted subcircuit's ports are the schematic's, in the schematic's order; else why not."""
    lay, sch = subckt_ports(layout_text, top), subckt_ports(schematic_text, top)
    if lay is None or sch is None:
        return f"no subcircuit {top} in the {'layout' if lay is None else 'schematic'} netlist"
    if lay != sch:
        return f"port order differs (layout {' '.join(lay)}; schematic {' '.join(sch)})"
    return None


def parse_report(text: str, report: Path) -> LvsResult:
    final = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    if not final:
        raise LodgeError(f"{report}: netgen wrote no final result")
    boxes = set(re.findall(r"cell (\S+) and Circuit 2 cell \S+ are black boxes", text))
    boxes |= set(re.findall(r"cell (\S+) is a black box", text))
    own_boxes = sorted(b for b in boxes if not b.startswith(KIT_DEVICE_PREFIX))
    reasons = []
    if "Circuits match uniquely" not in final[-1]:
        reasons.append(f"netlists do not match ({final[-1].strip().rstrip('.')})")
    if "Property errors were found" in text or "match uniquely with property errors" in text:
        props = re.findall(r"^\s*(\w+) circuit1: (\S+)\s+circuit2: (\S+)", text, re.M)
        detail = ", ".join(f"{k} {a} vs {b}" for k, a, b in props[:3])
        reasons.append("property errors" + (f" ({detail}, layout vs schematic)" if detail else ""))
    if re.search(r"failed pin matching|pin lists are not equivalent|Pin mismatch", text, re.I):
        reasons.append("pins do not match")
    if own_boxes:
        reasons.append(f"black boxes: {', '.join(own_boxes)}")
    return LvsResult(passed=not reasons, reason="; ".join(reasons) or "circuits match uniquely", report=report)
