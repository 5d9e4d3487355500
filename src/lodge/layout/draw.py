"""Drawing primitives for thick-oxide (5 V) analogue blocks in raw sky130 Magic layers, shared by every
block's floorplan (blocks/<name>/layout.py): FET rows with fingers, tap strips, closed guard rings,
deep-n-well isolation with its tap ring, MIM capacitors with their plate links, a channel of metal tracks
reached by metal-1 straps, shield plates and labels. No kit cell is copied; Magic's full DRC and KLayout's
deck judge the result (the layout tests run both).

Every function paints on a geometry.Cell in integer nanometres. The numbers below are the kit's rules
(periphery rules, thick-oxide variants) with small margins; the rule each one serves is named beside it.
"""
import math
from dataclasses import dataclass, field

from ..errors import LodgeError
from .geometry import GRID_NM, Cell, Rect, um

# ---- rules used to draw (nm) ----
SD = 290          # diffusion from a gate edge to the next gate or to the diffusion end (contact 170 + 2 x 60)
CT = 170          # contact (licon, mcon) side
CT_GATE = 60      # diffusion contact to gate edge (rule 0.055)
ENDCAP = 200      # poly past the diffusion at the bottom (rule 0.13)
HEAD_GAP = 250    # poly contact to the diffusion edge (rule 0.19)
HEAD_TOP = HEAD_GAP + CT + 80  # diffusion top to the top of a gate head's poly
STRAP = 230       # metal-1 strap over a contact column (contact 170 + 2 x 30 enclosure)
VIA1_PAD = (260, 320)  # metal-1 pad around a via1 (cut 150, enclosure 55 / 85)
VIA1 = 260        # Magic via1 area (150 cut + 55 border)
VIA2 = 280        # Magic via2 area (200 cut + 40 border)
VIA3 = 320        # Magic via3 area (200 cut + 60 border)
ISLAND = 400      # metal-2 island holding a via1 under a via2 (stacked), enclosure 0.085 / 0.1
TRACK_W = 300     # metal-2 track width
TRACK_PITCH = 600
DEV_GAP = 600     # diffusion to diffusion between neighbouring devices (rule 0.3 for thick oxide)
TAP_W = 290       # tap strip width (contact 170 + 2 x 60)
TAP_GAP = 400     # device diffusion to a p-tap (mvndiff to mvpsd 0.37)
TAP_END = 120     # tap past its contact at a run's end (licon.7: 0.12 in one direction)
NWELL_ENC = 360   # n-well around p diffusion and n tap (rule 0.33)
NWELL_SPACE = 1500  # n-well edge to the nearest n diffusion outside it (rule 0.34; HV spacing with margin)
PTAP_NWELL = 450  # p-tap to an n-well edge: mvpsd to nwell 0.13, and to MV diffusion in the well 0.76 (diff/tap.20)
NDIFF_NWELL = 500  # n diffusion inside an isolated p-well to the n-well ring (mvndiff to nwell 0.34)
DNW_IN = 1030     # n-well ring over the deep n-well's edge, inside (nwell.5a: 1.03)
DNW_OUT = 550     # n-well ring past the deep n-well's edge, outside (the kit's mvdeep_nwell_draw: 0.55)
MIM_M3_ENC = 200  # metal-3 bottom plate past the MIM top plate (gencell value; rule 0.14)
MIM_CC_ENC = 200  # MIM top plate past its via3 contact area (gencell value)
MIM_EXT = 1000    # bottom-plate extension beside the MIM holding the via2 that reaches it
M3_SPACE = 400    # metal-3 spacing kept between plates and pads (rule 0.3)
CAPM_SPACE = 1400  # MIM top plate to unrelated metal 3 (capm.11: 1.34)
SHIELD_MARGIN = 300  # a shield past the shielded metal on every side
MIM_FF_PER_UM2 = 2.0  # cap_mim_m3_1: C = 2.0 fF/um2 (W + 0.15)(L + 0.15), the kit model
MIM_MIN_SIDE_UM = 2.0  # the kit's cap_mim_m3_1 generator minimum (wmin, lmin); below it no via3 fits either
FINGER_MIN_NM = 420  # least finger width: a transistor's diffusion at least 0.42 um wide (difftap.2)


# Magic types by (kind, thick oxide): diffusion and its contact; taps likewise by (tap kind, thick oxide).
# Thick oxide (g5v0d10v5) is what bootstrap33 draws; a 1.8 V (01v8) block draws the thin types with the same
# primitives (its own spacings where the thin-oxide rules differ).
DIFF = {("n", True): ("mvndiff", "mvndiffc"), ("p", True): ("mvpdiff", "mvpdiffc"),
        ("n", False): ("ndiff", "ndiffc"), ("p", False): ("pdiff", "pdiffc")}
TAP = {("p", True): ("mvpsubdiff", "mvpsubdiffcont"), ("n", True): ("mvnsubdiff", "mvnsubdiffcont"),
       ("p", False): ("psubdiff", "psubdiffcont"), ("n", False): ("nsubdiff", "nsubdiffcont")}


@dataclass(frozen=True)
class Device:
    """One transistor as drawn: nets, total width, length, fingers. kind is "n" or "p"; thick: thick oxide."""
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w_um: float
    l_um: float
    nf: int
    thick: bool = True

    @property
    def w_finger_nm(self) -> int:
        return um(self.w_um / self.nf)

    def width_nm(self) -> int:
        """Diffusion length along the row."""
        return self.nf * um(self.l_um) + (self.nf + 1) * SD


def devices_from_schematic(subckt_text: str, subckt: str, fingers: dict, finger_max_um: float) -> list[Device]:
    """The transistors of a block's schematic subcircuit, so that sizes and nets cannot drift from what the
    benches simulate and LVS compares. fingers: name -> finger count where the parameter file sets it;
    any other device is cut into fingers no wider than finger_max_um."""
    from ..netlist import is_fet, subckt_devices
    _, sch = subckt_devices(subckt_text, subckt)
    out = []
    for dev in filter(is_fet, sch):
        d, g, s, b = dev.pins
        w, l_ = float(dev.params["W"]), float(dev.params["L"])
        name = dev.name[1:]
        nf = fingers.get(name) or max(1, math.ceil(w / finger_max_um - 1e-9))
        out.append(Device(name, "n" if "nfet" in dev.model else "p", d, g, s, b, w, l_, nf,
                          thick="01v8" not in dev.model))
    return out


def most_fingers(w_um: float, at_most: int) -> int:
    """The most fingers, up to at_most, that a device w_um wide can be cut into with each at least
    FINGER_MIN_NM wide as drawn (0: not even one)."""
    return max((n for n in range(1, at_most + 1) if um(w_um / n) >= FINGER_MIN_NM), default=0)


@dataclass
class FetDrawn:
    """Where a drawn FET's terminals are, for the floorplan to route them."""
    dev: Device
    x0: int
    x1: int
    y_bot: int  # diffusion bottom
    y_top: int  # diffusion top
    columns: list = field(default_factory=list)  # (x centre, net) of each source/drain contact column
    heads: list = field(default_factory=list)  # (x centre, poly x0, poly x1) of each gate head
    lines: list = field(default_factory=list)  # x centre of each line over a gate finger (finger_lines)


def fet(c: Cell, dev: Device, x0: int, y_top: int, source_first: bool = True, finger_lines: bool = False) -> FetDrawn:
    """A thick-oxide FET of nf fingers, diffusion top at y_top, gate heads (poly contact, li, mcon, a
    metal-1 pad) above it. source_first=False mirrors the terminals (drain column first). Contact columns
    carry li and metal 1 over the full diffusion height; routing them is the floorplan's job.
    finger_lines: a line of li (with mcon) and metal 1 runs over each gate finger, from the diffusion's top
    down past its bottom, between the contact columns: tied to a quiet net by the floorplan, it keeps the
    source and drain columns from facing each other (a switch's input-to-output coupling in hold)."""
    w, lg = dev.w_finger_nm, um(dev.l_um)
    if w < FINGER_MIN_NM:
        raise LodgeError(f"{dev.name}: finger width {w / 1000:g} um below {FINGER_MIN_NM / 1000:g} um (fewer fingers "
                         "or a wider device)")
    diff, cont = DIFF[(dev.kind, dev.thick)]
    yb = y_top - w
    x1 = x0 + dev.width_nm()
    c.add(diff, x0, yb, x1, y_top)
    drawn = FetDrawn(dev, x0, x1, yb, y_top)
    pc0 = y_top + HEAD_GAP
    for k in range(dev.nf):
        gx0 = x0 + SD + k * (lg + SD)
        gx = gx0 + lg // 2
        c.add("poly", gx0, yb - ENDCAP, gx0 + lg, pc0 + CT + 80)
        c.add("polycont", gx - CT // 2, pc0, gx + CT // 2, pc0 + CT)
        c.add("locali", gx - CT // 2, pc0 - 80, gx + CT // 2, pc0 + CT + 80)
        c.add("mcon", gx - CT // 2, pc0, gx + CT // 2, pc0 + CT)
        c.add("metal1", gx - STRAP // 2, pc0 - 60, gx + STRAP // 2, pc0 + CT + 60)
        if finger_lines:
            # li stops a li space (0.17) below the head's li pad, metal 1 a metal-1 space below its pad
            c.add("locali", gx - CT // 2, yb, gx + CT // 2, pc0 - 80 - 170)
            c.add("mcon", gx - CT // 2, yb + 80, gx + CT // 2, pc0 - 80 - 170 - 80)
            c.add("metal1", gx - STRAP // 2, yb - 60, gx + STRAP // 2, pc0 - 60 - 140)
            drawn.lines.append(gx)
        drawn.heads.append((gx, gx0, gx0 + lg))
    first, second = (dev.s, dev.d) if source_first else (dev.d, dev.s)
    for j in range(dev.nf + 1):
        cx0 = x0 + j * (lg + SD) + CT_GATE
        c.add(cont, cx0, yb + CT_GATE, cx0 + CT, y_top - CT_GATE)
        c.add("locali", cx0, yb + CT_GATE - 80, cx0 + CT, y_top - CT_GATE + 80)
        c.add("mcon", cx0, yb + CT_GATE, cx0 + CT, y_top - CT_GATE)
        c.add("metal1", cx0 + CT // 2 - STRAP // 2, yb, cx0 + CT // 2 + STRAP // 2, y_top)  # met1.5: 0.06 at the ends
        drawn.columns.append((cx0 + CT // 2, first if j % 2 == 0 else second))
    return drawn


def head_top(y_top: int) -> int:
    """Top of the gate heads of a row whose diffusion tops are at y_top."""
    return y_top + HEAD_TOP


def contact_run(c: Cell, cont: str, x0: int, y0: int, x1: int, y1: int, metal: bool = True):
    """Tap contacts in a run with local interconnect (and metal 1) over them; li and metal 1 run on past the
    contacts' ends along the run (li.5: 0.08, met1.5: 0.06 in one direction)."""
    c.add(cont, x0, y0, x1, y1)
    if metal:
        c.add("mcon", x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        c.add("locali", x0 - 80, y0, x1 + 80, y1)
        if metal:
            c.add("metal1", x0 - 60, y0 - 30, x1 + 60, y1 + 30)
    else:
        c.add("locali", x0, y0 - 80, x1, y1 + 80)
        if metal:
            c.add("metal1", x0 - 30, y0 - 60, x1 + 30, y1 + 60)


def tap_strip(c: Cell, kind: str, x0: int, y0: int, x1: int, y1: int, contacts: tuple | None = None,
              thick: bool = True) -> Rect:
    """A tap strip (p-tap in the substrate or an isolated p-well, n-tap in an n-well) of the given box, with
    contacts, li and metal 1 along its length (horizontal or vertical by its shape). contacts: (x0, x1) of
    the contact run of a horizontal strip whose ends overlap other taps (rings), li and metal 1 still
    running its whole length."""
    tap, cont = TAP[(kind, thick)]
    r = c.add(tap, x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        yc = (y0 + y1) // 2
        a, b = contacts or (x0 + TAP_END, x1 - TAP_END)
        contact_run(c, cont, a, yc - CT // 2, b, yc + CT // 2)
        if contacts:
            c.add("locali", x0, yc - CT // 2, x1, yc + CT // 2)
            c.add("metal1", x0, yc - CT // 2 - 30, x1, yc + CT // 2 + 30)
    else:
        xc = (x0 + x1) // 2
        contact_run(c, cont, xc - CT // 2, y0 + TAP_END, xc + CT // 2, y1 - TAP_END)
    return r


SIDES = ("bottom", "top", "left", "right")


def ring(c: Cell, kind: str, x0: int, y0: int, x1: int, y1: int, metal_sides=SIDES, thick: bool = True) -> list[Rect]:
    """A closed tap ring whose outside edge is (x0, y0, x1, y1), TAP_W wide: tap and li all round (a closed
    ring), contacts on every side, metal 1 only on metal_sides, so that metal-1 straps can cross the others.
    Returns the metal-1 bands (to tie the ring to its net)."""
    tap, cont = TAP[(kind, thick)]
    t = TAP_W
    boxes = {"bottom": (x0, y0, x1, y0 + t), "top": (x0, y1 - t, x1, y1),
             "left": (x0, y0, x0 + t, y1), "right": (x1 - t, y0, x1, y1)}
    for b in boxes.values():
        c.add(tap, *b)
    # Contacts: the side runs stop a contact space short of the top and bottom runs (no L-shaped contact);
    # li runs all round as closed bands, metal 1 on the sides asked for.
    e, v0, v1 = 60 + 80, y0 + 60 + CT + 200, y1 - 60 - CT - 200  # li.5: li 0.08 past a run end; mcon.2: 0.19
    runs = {"bottom": (x0 + e, y0 + 60, x1 - e, y0 + 60 + CT), "top": (x0 + e, y1 - 60 - CT, x1 - e, y1 - 60),
            "left": (x0 + 60, v0, x0 + 60 + CT, v1), "right": (x1 - 60 - CT, v0, x1 - 60, v1)}
    for side, run in runs.items():
        c.add(cont, *run)
        if side in metal_sides:
            c.add("mcon", *run)
    bands = []
    for inset, layer in ((60, "locali"), (30, "metal1")):
        w = TAP_W - 2 * inset
        a0, b0, a1, b1 = x0 + inset, y0 + inset, x1 - inset, y1 - inset
        band = {"bottom": (a0, b0, a1, b0 + w), "top": (a0, b1 - w, a1, b1), "left": (a0, b0, a0 + w, b1),
                "right": (a1 - w, b0, a1, b1)}
        for side, box in band.items():
            if layer == "locali" or side in metal_sides:
                r = c.add(layer, *box)
                if layer == "metal1":
                    bands.append(r)
    return bands


@dataclass(frozen=True)
class Isolation:
    """A deep-n-well isolated p-well: inner (where its devices may sit), the deep n-well, the n-well ring's
    outside edge, and its n-tap ring's metal-1 bands (to tie to the ring's net)."""
    inner: tuple
    dnwell: tuple
    outer: tuple
    bands: list


def deep_nwell(c: Cell, x0: int, y0: int, x1: int, y1: int, metal_sides=SIDES, thick: bool = True) -> Isolation:
    """Deep-n-well isolation of the p-well box (x0, y0, x1, y1), as the kit's sky130::mvdeep_nwell_draw
    draws it: the deep n-well DNW_IN past the box, an n-well ring from the box edge to DNW_OUT past the deep
    n-well's edge (nwell.5a), and an n-tap ring over the deep n-well's edge. The enclosed p-well extracts
    as its own net (contact it with a p-tap inside the box)."""
    dx0, dy0, dx1, dy1 = x0 - DNW_IN, y0 - DNW_IN, x1 + DNW_IN, y1 + DNW_IN
    if min(dx1 - dx0, dy1 - dy0) < 3000:
        raise LodgeError("deep n-well narrower than 3 um (dnwell.2)")
    c.add("dnwell", dx0, dy0, dx1, dy1)
    ox0, oy0, ox1, oy1 = dx0 - DNW_OUT, dy0 - DNW_OUT, dx1 + DNW_OUT, dy1 + DNW_OUT
    for box in ((ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, oy0, x0, oy1), (x1, oy0, ox1, oy1)):
        c.add("nwell", *box)
    h = TAP_W // 2
    bands = ring(c, "n", dx0 - h, dy0 - h, dx1 + h, dy1 + h, metal_sides, thick=thick)
    return Isolation((x0, y0, x1, y1), (dx0, dy0, dx1, dy1), (ox0, oy0, ox1, oy1), bands)


VIA4 = 1180       # Magic via4 area (800 cut + 190 border)
# pad of each metal around a via stack: metal 1 around via1; 0.25 um2 on metal 2 and 3 (met3.6: 0.24);
# metal 4 round a via4 (0.12 past it); metal 5 at its minimum width (met5.1: 1.6)
PADS = {"metal2": 500, "metal3": 500, "metal4": 1420, "metal5": 1600}


def via_stack(c: Cell, x: int, y: int, lower: str, upper: str):
    """Vias from metal `lower` up to metal `upper` (metal1..metal5) at (x, y), each metal with its pad."""
    levels = ("metal1", "metal2", "metal3", "metal4", "metal5")
    cuts = {"metal1": ("via1", VIA1), "metal2": ("via2", VIA2), "metal3": ("via3", VIA3), "metal4": ("via4", VIA4)}
    a, b = levels.index(lower), levels.index(upper)
    for k in range(a, b + 1):
        metal = levels[k]
        if metal == "metal1":
            c.add(metal, x - VIA1_PAD[0] // 2, y - VIA1_PAD[1] // 2, x + VIA1_PAD[0] // 2, y + VIA1_PAD[1] // 2)
        else:
            pad = max(PADS[metal], cuts[levels[k - 1]][1] + 240 if k > 0 else 0,
                      cuts[metal][1] + 240 if k < b else 0)
            c.add(metal, x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)
        if k < b:
            cut, size = cuts[metal]
            c.add(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


class Channel:
    """Horizontal tracks, one per net, TRACK_PITCH apart from y0 upwards, on `layer` (metal 2), reached by
    metal-1 straps with a via1 each. A net's track runs from its leftmost to its rightmost connection."""

    def __init__(self, c: Cell, y0: int, nets: list, layer: str = "metal2"):
        self.c, self.y0, self.nets, self.layer = c, y0, list(nets), layer
        self.xs = {n: [] for n in self.nets}

    def track_y(self, net: str) -> tuple[int, int]:
        y0 = self.y0 + self.nets.index(net) * TRACK_PITCH
        return y0, y0 + TRACK_W

    def track_c(self, net: str) -> int:
        y0, y1 = self.track_y(net)
        return (y0 + y1) // 2

    @property
    def top(self) -> int:
        return self.y0 + (len(self.nets) - 1) * TRACK_PITCH + TRACK_W

    def reach(self, net: str, x: int):
        """The net's track must reach x."""
        self.xs[net].append(x)

    def strap(self, net: str, x: int, y_from: int, width: int = STRAP):
        """Metal-1 strap from y_from up to the net's track, with its via1."""
        yc = self.track_c(net)
        self.c.add("metal1", x - width // 2, y_from, x + width // 2, yc + VIA1_PAD[1] // 2)
        self.c.add("metal1", x - VIA1_PAD[0] // 2, yc - VIA1_PAD[1] // 2, x + VIA1_PAD[0] // 2, yc + VIA1_PAD[1] // 2)
        self.c.add("via1", x - VIA1 // 2, yc - VIA1 // 2, x + VIA1 // 2, yc + VIA1 // 2)
        self.reach(net, x)

    def draw(self, cuts: dict | None = None) -> dict:
        """Paint every track; cuts: net -> (x, gap) leaves a gap in that track (a planted open). Returns
        net -> (x0, x1) of each track drawn."""
        spans = {}
        for net in self.nets:
            if not self.xs[net]:
                continue
            ya, yb = self.track_y(net)
            x0, x1 = min(self.xs[net]) - TRACK_PITCH // 2, max(self.xs[net]) + TRACK_PITCH // 2
            if cuts and net in cuts:
                xc, gap = cuts[net]
                self.c.add(self.layer, x0, ya, xc - gap // 2, yb)
                self.c.add(self.layer, xc + gap // 2, ya, x1, yb)
            else:
                self.c.add(self.layer, x0, ya, x1, yb)
            spans[net] = (x0, x1)
        return spans


def mim_sides_um(c_pf: float, aspect: float) -> tuple[float, float]:
    """(W, L) of a cap_mim_m3_1 of capacitance c_pf with L/W = aspect, on a 10 nm grid. The kit model is
    C = 2.0 fF/um2 (W+0.15)(L+0.15) (lodge.labs.timing.mim_side_um for the square)."""
    a = (c_pf * 1000.0 / MIM_FF_PER_UM2) ** 0.5  # side + 0.15 of the square
    w = round(a / math.sqrt(aspect) - 0.15, 2)
    l_ = round(a * math.sqrt(aspect) - 0.15, 2)
    return w, l_


def checked_mim_sides(c_pf: float, aspect: float, source: str, cap_key: str, aspect_key: str | None = None) -> tuple:
    """mim_sides_um, or the one-line error naming the file and the key(s) when a side is below the kit's
    minimum. aspect_key: the parameter file's key that set the aspect (None: the writer draws it at `aspect`)."""
    w, l_ = mim_sides_um(c_pf, aspect)
    if min(w, l_) < MIM_MIN_SIDE_UM:
        shape = f"at {aspect_key} {aspect:g}" if aspect_key else ("drawn square" if aspect == 1 else
                                                                   f"drawn at L/W {aspect:g}")
        raise LodgeError(f"{source}: key '{cap_key}': {c_pf:g} pF {shape} gives a {w} x {l_} um "
                         f"MIM, below the kit's {MIM_MIN_SIDE_UM:g} um minimum side")
    return w, l_


LU_REACH_NM = 14500  # n diffusion in a deep-n-well p-well within 15 um of a p-tap (LU.2.1), 0.5 um kept


def check_tap_reach(source: str, keys: str, row: str, tap_x1: int, far_x1: int) -> None:
    """The one-line refusal of a layout whose isolated well's row (p-tap at its left end) leaves n diffusion
    farther than LU_REACH_NM from that tap: the writer draws no second tap, so such a row cannot pass DRC."""
    if far_x1 - tap_x1 > LU_REACH_NM:
        raise LodgeError(f"{source}: keys {keys}: the isolated well's row ({row}) runs {(far_x1 - tap_x1) / 1000:.1f} um "
                         f"past its p-tap, beyond the {LU_REACH_NM / 1000:g} um this layout keeps every n diffusion "
                         "of the well within (latch-up rule LU.2.1: 15 um): a shorter switch or fewer fingers")


MIM_REACH = 300  # a via2 landing on a MIM's metal-3 plate lies at least this far inside the plate's edge


def mim_centre_reaching(yc: int, l_um: float, y_reach: int, inside: int = MIM_REACH) -> int:
    """The centre nearest yc at which the metal-3 plate of a MIM of side l_um along y (as mim() draws it: the
    capacitor plus MIM_M3_ENC above and below) holds y_reach at least `inside` (nm) inside its edges: a track
    or bus at y_reach then lands on the plate whatever the capacitor's size or the cell's height."""
    l_ = um(l_um)
    lo = y_reach + inside - MIM_M3_ENC - (l_ - l_ // 2)
    hi = y_reach - inside + MIM_M3_ENC + l_ // 2
    if yc < lo:
        return -((-lo) // GRID_NM) * GRID_NM  # up onto the grid
    if yc > hi:
        return (hi // GRID_NM) * GRID_NM
    return yc


@dataclass(frozen=True)
class Mim:
    bottom: Rect  # metal-3 bottom plate, extension included
    top: Rect  # metal-4 over the top plate's contacts
    via_x: int  # x of the extension's via2 (to the bottom plate's track)
    w_um: float
    l_um: float


def mim(c: Cell, w_um: float, l_um: float, x0: int, yc: int, via_y: int, extension: str = "left") -> Mim:
    """A cap_mim_m3_1 whose metal-3 bottom plate begins at x0, centred at yc, with a MIM_EXT extension on
    the given side holding the via2 (at via_y) that reaches the bottom plate from a metal-2 track."""
    w, l_ = um(w_um), um(l_um)
    plate_x0 = x0 + MIM_EXT if extension == "left" else x0
    cx0 = plate_x0 + MIM_M3_ENC
    cy0 = yc - l_ // 2
    m3 = c.add("metal3", x0, cy0 - MIM_M3_ENC, cx0 + w + MIM_M3_ENC + (MIM_EXT if extension == "right" else 0),
               cy0 + l_ + MIM_M3_ENC)
    c.add("mimcap", cx0, cy0, cx0 + w, cy0 + l_)
    c.add("mimcc", cx0 + MIM_CC_ENC, cy0 + MIM_CC_ENC, cx0 + w - MIM_CC_ENC, cy0 + l_ - MIM_CC_ENC)
    m4 = c.add("metal4", cx0 + MIM_CC_ENC - 5, cy0 + MIM_CC_ENC - 5, cx0 + w - MIM_CC_ENC + 5,
               cy0 + l_ - MIM_CC_ENC + 5)
    vx = x0 + MIM_EXT // 2 if extension == "left" else m3.x1 - MIM_EXT // 2
    c.add("via2", vx - VIA2 // 2, via_y - VIA2 // 2, vx + VIA2 // 2, via_y + VIA2 // 2)
    return Mim(m3, m4, vx, w / 1000, l_ / 1000)


def plate_link(c: Cell, x0: int, y_from: int, top: Rect, yc: int, toward: str = "right") -> int:
    """A MIM top plate reached from a metal-2 track or bus at y_from: a metal-3 bar at x0 (via2 at y_from,
    via3 at yc), then metal 4 across to the top plate. Returns the bar's centre x."""
    bar = 600
    ya, yb = min(y_from, yc) - bar // 2, max(y_from, yc) + bar // 2
    c.add("metal3", x0, ya, x0 + bar, yb)
    xm = x0 + bar // 2
    c.add("via2", xm - VIA2 // 2, y_from - VIA2 // 2, xm + VIA2 // 2, y_from + VIA2 // 2)
    c.add("via3", xm - VIA3 // 2, yc - VIA3 // 2, xm + VIA3 // 2, yc + VIA3 // 2)
    if toward == "right":
        c.add("metal4", x0, yc - bar // 2, top.x0 + 2000, yc + bar // 2)
    else:
        c.add("metal4", top.x1 - 2000, yc - bar // 2, x0 + bar, yc + bar // 2)
    return xm


def merged_spans(spans: list, min_gap: int) -> list:
    """Sorted (x0, x1) spans with those closer than min_gap joined (two shield plates closer than the
    metal's spacing rule must be one)."""
    out = []
    for a, b in sorted(spans):
        if out and a - out[-1][1] < min_gap:
            out[-1] = (out[-1][0], max(out[-1][1], b))
        else:
            out.append((a, b))
    return out


def subtract_spans(span: tuple, holes: list) -> list:
    """The parts of span (x0, x1) outside the sorted, disjoint holes."""
    out, a = [], span[0]
    for h0, h1 in holes:
        if h1 <= a or h0 >= span[1]:
            continue
        if h0 > a:
            out.append((a, h0))
        a = max(a, h1)
    if a < span[1]:
        out.append((a, span[1]))
    return out


# ---- thin-oxide (01v8) FETs at L 0.15 ----
# At L = 0.15 um a gate head above each finger cannot sit between the contact columns (column to gate centre
# 0.22 um, a metal-1 strap 0.23 wide), nor can a poly contact (0.17 + 2 x 0.05) fit on a 0.15 um finger. So a
# thin device joins its fingers with a poly bar below the diffusion, contacted along it, and its
# source/drain columns leave upwards: gate nets are routed below a row, source/drain nets above it.
GATE_BAR_H = CT + 2 * 80  # poly bar: contact 0.17 with 0.08 poly past it (licon.8a) above and below
BAR_GAP = HEAD_GAP  # bar contact to the diffusion edge (licon.14: 0.19)


def fet_bar(c: Cell, dev: Device, x0: int, y_bot: int, source_first: bool = True, bare: tuple = (),
            last_ext: int = 0) -> FetDrawn:
    """A FET of nf fingers whose diffusion runs from y_bot up, its fingers joined by a contacted poly bar
    below the diffusion (li and a metal-1 strip along it: `heads` holds one entry, the strip's centre and
    extent). Contact columns as fet() draws them, li and metal 1 over the full diffusion height; a column on
    a net in `bare` gets li only (the caller contacts it where it needs to: less metal beside a neighbour
    column, e.g. a switch's output beside its input). last_ext (nm) lengthens the diffusion past the last
    finger and moves the last column to its far end: that column further from the one before it (the
    drawn ad/pd grow; LVS compares W and L)."""
    w, lg = dev.w_finger_nm, um(dev.l_um)
    if w < FINGER_MIN_NM:
        raise LodgeError(f"{dev.name}: finger width {w / 1000:g} um below {FINGER_MIN_NM / 1000:g} um (fewer fingers "
                         "or a wider device)")
    diff, cont = DIFF[(dev.kind, dev.thick)]
    y_top = y_bot + w
    x1 = x0 + dev.width_nm() + last_ext
    c.add(diff, x0, y_bot, x1, y_top)
    drawn = FetDrawn(dev, x0, x1, y_bot, y_top)
    pc1 = y_bot - BAR_GAP  # top of the bar's contacts
    pc0 = pc1 - CT
    gates = [x0 + SD + k * (lg + SD) for k in range(dev.nf)]
    bx0 = min(gates[0], gates[0] + lg // 2 - CT // 2 - 80)
    bx1 = max(gates[-1] + lg, gates[-1] + lg // 2 + CT // 2 + 80)
    for gx0 in gates:
        c.add("poly", gx0, pc0 - 80, gx0 + lg, y_top + ENDCAP)
    c.add("poly", bx0, pc0 - 80, bx1, pc1 + 80)
    for gx0 in gates:
        gx = gx0 + lg // 2
        c.add("polycont", gx - CT // 2, pc0, gx + CT // 2, pc1)
        c.add("mcon", gx - CT // 2, pc0, gx + CT // 2, pc1)
    c.add("locali", bx0, pc0, bx1, pc1)  # li.5 past the end contacts along the bar
    c.add("metal1", bx0 - 60, pc0 - 30, bx1 + 60, pc1 + 30)
    drawn.heads.append(((bx0 + bx1) // 2, bx0 - 60, bx1 + 60))
    first, second = (dev.s, dev.d) if source_first else (dev.d, dev.s)
    for j in range(dev.nf + 1):
        cx0 = x0 + j * (lg + SD) + CT_GATE + (last_ext if j == dev.nf else 0)
        c.add(cont, cx0, y_bot + CT_GATE, cx0 + CT, y_top - CT_GATE)
        c.add("locali", cx0, y_bot + CT_GATE - 80, cx0 + CT, y_top - CT_GATE + 80)
        net = first if j % 2 == 0 else second
        if net not in bare:
            c.add("mcon", cx0, y_bot + CT_GATE, cx0 + CT, y_top - CT_GATE)
            c.add("metal1", cx0 + CT // 2 - STRAP // 2, y_bot, cx0 + CT // 2 + STRAP // 2, y_top)
        drawn.columns.append((cx0 + CT // 2, net))
    return drawn


def bar_bottom(y_bot: int) -> int:
    """Lowest point of a fet_bar device's poly bar (and of its metal-1 strip) for a diffusion at y_bot."""
    return y_bot - BAR_GAP - CT - 80
