"""LVS: Magic extracts the layout, netgen compares it with the block's schematic subcircuit (pins and device
sizes) under the kit's setup file.

netgen exits 0 whatever it finds, so the verdict comes from its report: a pass needs "Circuits match
uniquely", no property errors, no failed pin matching, and no black box other than the kit's own device
classes (with SPICE input, netgen holds every kit device as an empty placeholder cell and compares its
properties; an own cell left as a black box would hide its contents). Besides the report, the extracted
subcircuit's ports must come in the schematic's order: netgen matches top-level pins by name, while every bench
instantiates the block by position (`X1 in out clk clkb vdd vss sampler`), so a subcircuit line with two ports
swapped is another block to every circuit that uses it. And every well must sit on the net it is given (Magic's
.ext records each node's well areas; netgen sees no device on a deep n-well, so a deep n-well strapped to vss
would match): the benches' junctions are then the ones drawn."""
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


def run_lvs(mag: Path, schematic_text: str, top: str, work: Path, dnwell_net: str | None = None,
            ground: str = "vss") -> LvsResult:
    """netgen's verdict, the port order, and (dnwell_net given: the net the benches' junctions put the deep
    n-well on) every well's net as drawn (well_tie_errors)."""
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
    extra = [port_order_difference(layout.read_text(), schematic_text, top)]
    if dnwell_net is not None:
        ext = tools.require(work / f"{mag.stem}.ext", work / "extract_lvs.log", "Magic extraction (LVS)")
        extra += well_tie_errors(well_nets(ext.read_text(), well_classes()), schematic_text, top, dnwell_net, ground)
    extra = [e for e in extra if e]
    if extra:
        reasons = ([] if result.passed else [result.reason]) + extra
        return LvsResult(passed=False, reason="; ".join(reasons), report=report)
    return result


def resist_classes() -> list[str]:
    """The resistance classes of Magic's .ext node records, in order, read from the kit's Magic technology:
    the extract section's first style, its first variant block (the default one; each variant block lists the
    same classes again with other values)."""
    text = kit_file("magic/sky130A.tech", "Magic technology file").read_text()
    section = text[text.index("\nextract\n"):]
    classes = re.findall(r"^\s*resist\s+(\S+)/\S+\s+[\d.]+", section.split("\n style ", 2)[1], re.M)
    if not classes:
        raise LodgeError("the Magic technology's extract section names no resistance class")
    return classes[:classes.index(classes[0], 1)] if classes.count(classes[0]) > 1 else classes


def well_classes() -> dict:
    """{well kind: index of its resistance class in Magic's .ext node records} (resist_classes): pwell (with
    isosub), dnwell, nwell."""
    classes = resist_classes()
    found = {}
    for k, types in enumerate(classes):
        names = set(types.strip("()").split(","))
        for kind in ("pwell", "dnwell", "nwell"):
            if kind in names:
                found.setdefault(kind, k)
    if set(found) != {"pwell", "dnwell", "nwell"}:
        missing = sorted({"pwell", "dnwell", "nwell"} - set(found))
        raise LodgeError(f"the Magic technology names no resistance class for {missing}")
    return found


def well_nets(ext_text: str, classes: dict) -> dict:
    """{well kind: nets whose extracted node holds that well's area} from a Magic .ext file (node and substrate
    records: name, R, C, x, y, type, then an area and a perimeter per resistance class of resist_classes()).
    A file without node records, or a record of another length or with a
    value that is not a number, is unreadable: an error, never "no well found"."""
    n_classes = len(resist_classes())
    out = {kind: set() for kind in classes}
    records = 0
    for line in ext_text.splitlines():
        words = line.split()
        if not words or words[0] not in ("node", "substrate"):
            continue
        records += 1
        if len(words) != 7 + 2 * n_classes:
            raise LodgeError(f"unreadable Magic .ext: a {words[0]} record of {len(words)} fields, not "
                             f"{7 + 2 * n_classes} (name, R, C, x, y, type and {n_classes} resistance classes' "
                             f"area and perimeter): {line[:80]}")
        net, areas = words[1].strip('"'), words[7::2]
        try:
            values = [float(a) for a in areas]
        except ValueError:
            raise LodgeError(f"unreadable Magic .ext: a {words[0]} record with an area that is no number: "
                             f"{line[:80]}") from None
        for kind, k in classes.items():
            if values[k] > 0:
                out[kind].add(net)
    if not records:
        raise LodgeError("unreadable Magic .ext: no node or substrate record")
    return out


def well_tie_errors(nets: dict, schematic_text: str, top: str, dnwell_net: str, ground: str) -> list[str]:
    """Each well joined in metal to the net the schematic gives it: the deep n-well to dnwell_net (the net of
    the benches' junctions; the schematic has no device on it), an n-well to a pfet's bulk or the deep n-well's
    net (its ring), a p-well to an nfet's bulk or the ground (the substrate). A well on another net is another
    circuit than the one simulated: a deep n-well on vss leaves the isolated p-well forward-biased into it."""
    from ..netlist import is_fet, subckt_devices
    _, devices = subckt_devices(schematic_text, top)
    bulks = {kind: {d.pins[3] for d in devices if is_fet(d) and kind in d.model} for kind in ("nfet", "pfet")}
    allowed = {"dnwell": {dnwell_net}, "nwell": bulks["pfet"] | {dnwell_net}, "pwell": bulks["nfet"] | {ground}}
    # What the block draws, so what the extraction must hold: the deep n-well on its net, an n-well under
    # every pfet's bulk, an isolated p-well for every nfet bulk other than the ground. Not found is not a pass.
    required = {"dnwell": {dnwell_net}, "nwell": bulks["pfet"], "pwell": bulks["nfet"] - {ground}}
    errors = []
    for kind in ("dnwell", "nwell", "pwell"):
        wrong = sorted(nets.get(kind, set()) - allowed[kind])
        if wrong:
            errors.append(f"{kind} on {', '.join(wrong)} (the schematic and its junctions put it on "
                          f"{' or '.join(sorted(allowed[kind]))})")
        missing = sorted(required[kind] - nets.get(kind, set()))
        if missing:
            errors.append(f"no {kind} found on {', '.join(missing)} (the block draws one there)")
    return errors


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
