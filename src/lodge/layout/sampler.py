"""The lab-4 bootstrapped sampler drawn from a parameter file, in raw kit layers (no kit cell is copied).

Floorplan (x to the right, y up):

    | pins | routing channel: one metal-2 track per net, metal-1 straps come up from every terminal |
    | pins | n-row: MSW MIN MXN MBG MOF MPR (p-tap strip below) | n-well: MCP MXP MTG (n-tap) | CB | ring[CH] |

Every device sits in one row with its diffusion tops aligned and its gate heads on top, so that every
terminal reaches its net's track by a straight metal-1 strap going up: no two straps can cross. The
bootstrapped gate net (track 0, nearest the devices) lies under a metal-3 plate tied to vss (the shield);
the hold capacitor CH sits inside a closed p-tap ring tied to vss (the guard ring). The boost capacitor CB
(bt on the MIM top plate, bb on the metal-3 bottom plate) and CH (out on top, vss below) sit to the right,
each centred on the track of its bottom-plate net.

Numbers are the kit's rules (periphery rules, thick-oxide variants) with small margins; Magic's full DRC
and KLayout's deck are the judges, and the layout tests run both.
"""
import math
from dataclasses import dataclass

from ..errors import LodgeError
from .geometry import Cell, um

# ---- rules used to draw (nm) ----
SD = 290          # diffusion from a gate edge to the next gate or to the diffusion end (contact 170 + 2 x 60)
CT = 170          # contact (licon, mcon) side
CT_GATE = 60      # diffusion contact to gate edge (rule 0.055)
ENDCAP = 200      # poly past the diffusion at the bottom (rule 0.13)
HEAD_GAP = 250    # poly contact to the diffusion edge (rule 0.19)
STRAP = 230       # metal-1 strap over a contact column (contact 170 + 2 x 30 enclosure)
VIA1_PAD = (260, 320)  # metal-1 pad around a via1 (cut 150, enclosure 55 / 85)
VIA1 = 260        # Magic via1 area (150 cut + 55 border)
VIA2 = 280        # Magic via2 area (200 cut + 40 border)
VIA3 = 320        # Magic via3 area (200 cut + 60 border)
TRACK_W = 300     # metal-2 track width
TRACK_PITCH = 600
DEV_GAP = 600     # diffusion to diffusion between neighbouring devices (rule 0.3 for thick oxide)
TAP_W = 290       # tap strip width (contact 170 + 2 x 60)
TAP_GAP = 400     # device diffusion to tap strip
TAP_END = 120     # tap past its contact at a run's end (licon.7: 0.12 in one direction)
NWELL_ENC = 360   # n-well around p diffusion and n tap (rule 0.33)
NWELL_SPACE = 1500  # n-well edge to the nearest n-row diffusion or p tap (rule 0.34 / 0.43 with margin)
CHANNEL_GAP = 400  # top of the gate contacts to the first track
MIM_M3_ENC = 200  # metal-3 bottom plate past the MIM top plate (gencell value; rule 0.14)
MIM_CC_ENC = 200  # MIM top plate past its via3 contact area (gencell value)
MIM_EXT = 1000    # bottom-plate extension beside the MIM holding the via2 that reaches it
M3_SPACE = 400    # metal-3 spacing kept between plates and pads (rule 0.3)
CAPM_SPACE = 1400  # MIM top plate to unrelated metal 3 (capm.11: 1.34)
RING_GAP = 600    # guard ring (tap) inside edge to the hold capacitor's bottom plate
SHIELD_MARGIN = 300  # shield plate past the gate net's metal on every side

# Track order, from the devices upwards. The gate comes first (shortest straps from the gate heads) and
# vss next to it: the shield plate above the gate track lands on the vss track through via2.
NETS = ("gate", "vss", "bb", "x", "n1", "bt", "in", "out", "clk", "clkb", "vdd")
PORTS = ("in", "out", "clk", "clkb", "vdd", "vss")  # subcircuit order of lab 4's `sampler`
INNER = ("gate", "bt", "bb", "x", "n1")  # node names lab 4's measure() reads; labelled so they survive


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "n" or "p"
    d: str
    g: str
    s: str
    w_um: float  # total width as drawn
    l_um: float
    nf: int

    @property
    def w_finger_nm(self) -> int:
        return um(self.w_um / self.nf)


BOOSTER_FINGER_UM = 4.0  # booster devices are cut into fingers at most this wide: a low, even row


def devices(p: dict) -> list[Device]:
    """The transistors of lab 4's schematic (lab4.sampler_text, so sizes and nets cannot drift from what
    the benches simulate and LVS compares), n-row first. The switch gets the parameter file's finger
    count; a booster device is cut into fingers no wider than BOOSTER_FINGER_UM."""
    from ..labs import lab4, lab7
    from ..netlist import is_fet, subckt_devices
    _, sch = subckt_devices(lab4.sampler_text(lab7.LAB.lab4_params(p)), "sampler")
    out = []
    for dev in filter(is_fet, sch):
        name, (d, g, s, b) = dev.name[1:], dev.pins
        kind = "n" if "nfet" in dev.model else "p"
        if b != {"n": "vss", "p": "bt"}[kind]:
            raise LodgeError(f"{dev.name}: bulk on {b}; the layout ties n-fet bulks to vss and p-fet wells to bt")
        w, l_ = float(dev.params["W"]), float(dev.params["L"])
        if name == "MSW":
            w = p["fault_switch_w_um"] or w  # a planted fault draws another W than the schematic
            nf = p["switch_fingers"]
        else:
            nf = max(1, math.ceil(w / BOOSTER_FINGER_UM - 1e-9))
        out.append(Device(name, kind, d, g, s, w, l_, nf))
    # the switch first and MIN beside it (the planted open and poly faults act between the two)
    order = {"MSW": 0, "MIN": 1}
    return sorted(out, key=lambda dv: (dv.kind == "p", order.get(dv.name, 2)))


def mim_sides_um(c_pf: float, aspect: float) -> tuple[float, float]:
    """(W, L) of a cap_mim_m3_1 of capacitance c_pf with L/W = aspect, on a 10 nm grid. The kit model is
    C = 2.0 fF/um2 (W+0.15)(L+0.15) (lodge.labs.timing.mim_side_um for the square)."""
    a = (c_pf * 1000.0 / 2.0) ** 0.5  # side + 0.15 of the square
    w = round(a / math.sqrt(aspect) - 0.15, 2)
    l_ = round(a * math.sqrt(aspect) - 0.15, 2)
    return w, l_


MIM_MIN_SIDE_UM = 2.0  # the kit's cap_mim_m3_1 generator minimum (wmin, lmin); below it no via3 fits either


def _mim_for(p: dict, cap_key: str, aspect_key: str) -> tuple[float, float]:
    w, l_ = mim_sides_um(p[cap_key], p[aspect_key])
    if min(w, l_) < MIM_MIN_SIDE_UM:
        raise LodgeError(f"{p['_source']}: key '{cap_key}': {p[cap_key]} pF at {aspect_key} {p[aspect_key]} gives a "
                         f"{w} x {l_} um MIM, below the kit's {MIM_MIN_SIDE_UM} um minimum side")
    return w, l_


@dataclass
class Built:
    """The drawn cell plus what the checks and the LVS schematic need to know about it."""
    cell: Cell
    mims: dict  # name -> (W um, L um) as drawn
    devices: list


class _Builder:
    def __init__(self, p: dict):
        self.p = p
        self.c = Cell("sampler")
        self.straps = {n: [] for n in NETS}  # net -> [x centre of a metal-1 strap ending on its track]
        self.strap_from = {n: [] for n in NETS}  # net -> [(x, bottom y)] of its straps
        self.track_x = {n: [] for n in NETS}  # extra x extents a track must reach (caps, pins)

    # ---- tracks ----
    def track_y(self, net: str) -> tuple[int, int]:
        k = NETS.index(net)
        y0 = self.y_channel + k * TRACK_PITCH
        return y0, y0 + TRACK_W

    def track_c(self, net: str) -> int:
        y0, y1 = self.track_y(net)
        return (y0 + y1) // 2

    def strap(self, net: str, x: int, y_from: int, width: int = STRAP):
        """Metal-1 strap from y_from up to the net's track, with its via1."""
        yc = self.track_c(net)
        c = self.c
        c.add("metal1", x - width // 2, y_from, x + width // 2, yc + VIA1_PAD[1] // 2)
        c.add("metal1", x - VIA1_PAD[0] // 2, yc - VIA1_PAD[1] // 2, x + VIA1_PAD[0] // 2, yc + VIA1_PAD[1] // 2)
        c.add("via1", x - VIA1 // 2, yc - VIA1 // 2, x + VIA1 // 2, yc + VIA1 // 2)
        self.straps[net].append(x)
        self.strap_from[net].append((x, y_from))

    # ---- devices ----
    def fet(self, dev: Device, x0: int):
        """One thick-oxide FET, nf fingers, diffusion top at self.y_top, gate heads above; returns x end."""
        c = self.c
        w = dev.w_finger_nm
        lg = um(dev.l_um)
        if w < 420:
            raise LodgeError(f"{self.p['_source']}: {dev.name} finger width {w / 1000:g} um below 0.42 um "
                             "(fewer fingers or a wider switch)")
        diff, cont = ("mvndiff", "mvndiffc") if dev.kind == "n" else ("mvpdiff", "mvpdiffc")
        yt, yb = self.y_top, self.y_top - w
        x1 = x0 + dev.nf * lg + (dev.nf + 1) * SD
        c.add(diff, x0, yb, x1, yt)
        pc0 = yt + HEAD_GAP  # poly contact bottom
        for k in range(dev.nf):
            gx0 = x0 + SD + k * (lg + SD)
            gx = gx0 + lg // 2
            c.add("poly", gx0, yb - ENDCAP, gx0 + lg, pc0 + CT + 80)
            c.add("polycont", gx - CT // 2, pc0, gx + CT // 2, pc0 + CT)
            c.add("locali", gx - CT // 2, pc0 - 80, gx + CT // 2, pc0 + CT + 80)
            c.add("mcon", gx - CT // 2, pc0, gx + CT // 2, pc0 + CT)
            self.strap(dev.g, gx, pc0 - 60)
            self.gate_heads.append((dev, gx0, gx0 + lg))
        for j in range(dev.nf + 1):
            cx0 = x0 + j * (lg + SD) + CT_GATE
            cx = cx0 + CT // 2
            net = dev.s if j % 2 == 0 else dev.d
            c.add(cont, cx0, yb + CT_GATE, cx0 + CT, yt - CT_GATE)
            c.add("locali", cx0, yb + CT_GATE - 80, cx0 + CT, yt - CT_GATE + 80)
            c.add("mcon", cx0, yb + CT_GATE, cx0 + CT, yt - CT_GATE)
            self.strap(net, cx, yb)
        return x1

    def tap_strip(self, kind: str, x0: int, x1: int, y0: int):
        """A tap strip (p-tap for the substrate, n-tap in the n-well) with contacts, local interconnect
        and metal 1 along it."""
        tap, cont = ("mvpsubdiff", "mvpsubdiffcont") if kind == "p" else ("mvnsubdiff", "mvnsubdiffcont")
        c = self.c
        c.add(tap, x0, y0, x1, y0 + TAP_W)
        self._contact_run(cont, x0 + TAP_END, y0 + 60, x1 - TAP_END, y0 + 60 + CT, along="x")

    def ring(self, x0: int, y0: int, x1: int, y1: int):
        """A closed p-tap ring whose outside edge is (x0, y0, x1, y1), contacted and strapped in metal 1."""
        c, t = self.c, TAP_W
        for a, b, e, f in ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)):
            c.add("mvpsubdiff", a, b, e, f)
        # Contacts: the side runs stop a contact space short of the top and bottom runs (no L-shaped
        # contact); local interconnect and metal 1 run all round as closed bands.
        e, v0, v1 = 60 + 80, y0 + 60 + CT + 200, y1 - 60 - CT - 200  # li.5: li 0.08 past a run end; mcon.2: 0.19
        for a, b, f, g in ((x0 + e, y0 + 60, x1 - e, y0 + 60 + CT), (x0 + e, y1 - 60 - CT, x1 - e, y1 - 60),
                           (x0 + 60, v0, x0 + 60 + CT, v1), (x1 - 60 - CT, v0, x1 - 60, v1)):
            c.add("mvpsubdiffcont", a, b, f, g)
            c.add("mcon", a, b, f, g)
        for inset, layer in ((60, "locali"), (30, "metal1")):
            w = TAP_W - 2 * inset
            a0, b0, a1, b1 = x0 + inset, y0 + inset, x1 - inset, y1 - inset
            for a, b, f, g in ((a0, b0, a1, b0 + w), (a0, b1 - w, a1, b1), (a0, b0, a0 + w, b1), (a1 - w, b0, a1, b1)):
                c.add(layer, a, b, f, g)

    def _contact_run(self, cont: str, x0: int, y0: int, x1: int, y1: int, along: str):
        """Tap contacts in a run, with local interconnect and metal 1 over them. The local interconnect and
        the metal 1 run on past the contacts' ends (rules li.5: 0.08, met1.5: 0.06 in one direction)."""
        c = self.c
        c.add(cont, x0, y0, x1, y1)
        c.add("mcon", x0, y0, x1, y1)
        if along == "x":
            c.add("locali", x0 - 80, y0, x1 + 80, y1)
            c.add("metal1", x0 - 60, y0 - 30, x1 + 60, y1 + 30)
        else:
            c.add("locali", x0, y0 - 80, x1, y1 + 80)
            c.add("metal1", x0 - 30, y0 - 60, x1 + 30, y1 + 60)

    def mim(self, name: str, w_um: float, l_um: float, x0: int, yc: int, bottom_net: str) -> tuple:
        """A cap_mim_m3_1 whose bottom plate (metal 3) begins at x0 with a via2 extension on its left,
        centred at yc; returns (bottom-plate box, top-plate metal-4 box)."""
        c = self.c
        w, l_ = um(w_um), um(l_um)
        cx0 = x0 + MIM_EXT + MIM_M3_ENC  # MIM top plate (capm) box
        cy0 = yc - l_ // 2
        m3 = c.add("metal3", x0, cy0 - MIM_M3_ENC, cx0 + w + MIM_M3_ENC, cy0 + l_ + MIM_M3_ENC)
        c.add("mimcap", cx0, cy0, cx0 + w, cy0 + l_)
        c.add("mimcc", cx0 + MIM_CC_ENC, cy0 + MIM_CC_ENC, cx0 + w - MIM_CC_ENC, cy0 + l_ - MIM_CC_ENC)
        m4 = c.add("metal4", cx0 + MIM_CC_ENC - 5, cy0 + MIM_CC_ENC - 5, cx0 + w - MIM_CC_ENC + 5,
                   cy0 + l_ - MIM_CC_ENC + 5)
        # bottom plate reached from its metal-2 track by via2 in the extension
        vx = x0 + MIM_EXT // 2
        ty = self.track_c(bottom_net)
        c.add("via2", vx - VIA2 // 2, ty - VIA2 // 2, vx + VIA2 // 2, ty + VIA2 // 2)
        self.track_x[bottom_net].append(vx + TRACK_PITCH)
        self.mims[name] = (w / 1000, l_ / 1000)
        return m3, m4

    def top_plate_link(self, net: str, x0: int, m4_box, yc: int) -> int:
        """Metal-3 bar from the net's track (via2) to the capacitor's centre line (via3), then metal 4
        across to the top plate; returns the x where the bar ends."""
        c = self.c
        ty = self.track_c(net)
        bar = 600
        ya, yb = min(ty, yc) - bar // 2, max(ty, yc) + bar // 2
        c.add("metal3", x0, ya, x0 + bar, yb)
        xm = x0 + bar // 2
        c.add("via2", xm - VIA2 // 2, ty - VIA2 // 2, xm + VIA2 // 2, ty + VIA2 // 2)
        c.add("via3", xm - VIA3 // 2, yc - VIA3 // 2, xm + VIA3 // 2, yc + VIA3 // 2)
        c.add("metal4", x0, yc - bar // 2, m4_box.x0 + 2000, yc + bar // 2)
        self.track_x[net].append(x0 + bar)
        return x0 + bar

    # ---- the whole cell ----
    def build(self) -> Built:
        p, c = self.p, self.c
        self.mims, self.gate_heads = {}, []
        devs = devices(p)
        w_max = max(d.w_finger_nm for d in devs)
        tap_y0 = 0
        self.y_top = tap_y0 + TAP_W + TAP_GAP + w_max
        self.y_channel = self.y_top + HEAD_GAP + CT + 60 + CHANNEL_GAP

        # Left to right: the pin ends of the port tracks (x = 0), the planted short's jumper, the strap
        # tying the n-row's tap strip to vss, then the n-row.
        x_short = 450
        x_vss_strap = 1100
        x = 1600
        n_devs = [d for d in devs if d.kind == "n"]
        p_devs = [d for d in devs if d.kind == "p"]
        for d in n_devs:
            if d.name == "MIN":
                x_gap_open = x - DEV_GAP // 2  # between the switch and the rest: the planted open
            x = self.fet(d, x) + DEV_GAP
        n_x1 = x - DEV_GAP
        # substrate taps under the n-row, tied to vss by a strap left of the devices
        self.tap_strip("p", x_vss_strap - STRAP, n_x1, tap_y0)
        self.strap("vss", x_vss_strap, tap_y0 + 30)

        # n-well row: starts NWELL_SPACE past the n-row, n-tap strip tied to bt (the pfets' wells)
        nw_x0 = n_x1 + NWELL_SPACE
        x_bt_strap = nw_x0 + NWELL_ENC + STRAP
        x = x_bt_strap + DEV_GAP
        for d in p_devs:
            x = self.fet(d, x) + DEV_GAP
        p_x1 = x - DEV_GAP
        nw_x1 = p_x1 + NWELL_ENC
        # The n-well is on bt, the boosted node: what it adds to the substrate loads the boost like any
        # capacitance to ground (extracting the reference with and without the well moved 3.3 fF
        # between bt and vss), so the well hugs the p-row, its tap just below the tallest pfet rather
        # than down at the n-row's tap strip (1 fF less than a well reaching down there).
        ntap_y0 = self.y_top - max(d.w_finger_nm for d in p_devs) - TAP_GAP - TAP_W
        c.add("nwell", nw_x0, ntap_y0 - NWELL_ENC, nw_x1, self.y_top + NWELL_ENC)
        # A short tap under the bt strap holds the well (latch-up rule LU.2/LU.3: diffusion within 15 um
        # of a tap; Magic's deck checks it).
        self.tap_strip("n", nw_x0 + NWELL_ENC, x_bt_strap + STRAP, ntap_y0)
        self.strap("bt", x_bt_strap, ntap_y0 + 30)

        if p["fault_poly_gap_um"]:
            # Planted DRC fault: the switch's last gate head reaches to within the gap of MIN's first gate.
            msw = [h for h in self.gate_heads if h[0].name == "MSW"][-1]
            mnx = [h for h in self.gate_heads if h[0].name == "MIN"][0]
            pc0 = self.y_top + HEAD_GAP
            c.add("poly", msw[2] - 10, pc0 - 40, mnx[1] - um(p["fault_poly_gap_um"]), pc0 + CT + 40)

        block_x1 = nw_x1
        # The shield, metal 3 on vss over all the gate net's metal: a band over the gate heads, the gate
        # track and the vss track (where it lands by via2), and a finger down over each gate-net strap
        # that starts lower (the drains of MTG and MPR). Only the gate net's straps get fingers, so
        # the shield loads the boosted nets bt and bb no more than it must.
        gate_x = self.straps["gate"]
        sh_x0, sh_x1 = min(gate_x) - STRAP // 2 - SHIELD_MARGIN, max(gate_x) + STRAP // 2 + SHIELD_MARGIN
        sh_y0 = self.y_top + HEAD_GAP - 60 - SHIELD_MARGIN
        sh_y1 = self.track_y("vss")[1] + SHIELD_MARGIN
        fingers = []
        for gx, gy in sorted(self.strap_from["gate"]):
            if gy - SHIELD_MARGIN >= sh_y0:
                continue
            f = [gx - STRAP // 2 - SHIELD_MARGIN, gy - SHIELD_MARGIN, gx + STRAP // 2 + SHIELD_MARGIN]
            if fingers and f[0] - fingers[-1][2] < M3_SPACE:  # too close to keep apart: one wider finger
                fingers[-1] = [fingers[-1][0], min(fingers[-1][1], f[1]), f[2]]
            else:
                fingers.append(f)
        if not p["fault_no_shield"]:
            c.add("metal3", sh_x0, sh_y0, sh_x1, sh_y1)
            for fx0, fy0, fx1 in fingers:
                c.add("metal3", fx0, fy0, fx1, sh_y0 + 10)
            vx = sh_x1 - SHIELD_MARGIN - VIA2  # near the right end: no vss via1 lies there
            c.add("via2", vx - VIA2 // 2, self.track_c("vss") - VIA2 // 2, vx + VIA2 // 2,
                  self.track_c("vss") + VIA2 // 2)
            self.track_x["vss"].append(vx + VIA2)

        # Boost capacitor CB: bt bar, then CB centred on the bb track.
        x = max(block_x1, sh_x1) + M3_SPACE
        cb_w, cb_l = _mim_for(p, "c_boost_pf", "cb_aspect")
        bar_end = x + 600
        cb_m3, cb_m4 = self.mim("CB", cb_w, cb_l, bar_end + M3_SPACE, self.track_c("bb"), "bb")
        self.top_plate_link("bt", x, cb_m4, self.track_c("bb"))
        # Hold capacitor CH inside its guard ring, centred on the vss track; out bar before the ring.
        x = cb_m3.x1 + CAPM_SPACE - MIM_M3_ENC
        ch_w, ch_l = _mim_for(p, "c_hold_pf", "ch_aspect")
        ring_x0 = x + 600 + M3_SPACE
        plate_x0 = ring_x0 + TAP_W + RING_GAP
        ch_m3, ch_m4 = self.mim("CH", ch_w, ch_l, plate_x0, self.track_c("vss"), "vss")
        self.top_plate_link("out", x, ch_m4, self.track_c("vss"))
        rx0, ry0 = ring_x0, ch_m3.y0 - RING_GAP - TAP_W
        rx1, ry1 = ch_m3.x1 + RING_GAP + TAP_W, ch_m3.y1 + RING_GAP + TAP_W
        if not p["fault_no_guard_ring"]:
            self.ring(rx0, ry0, rx1, ry1)
            # tie the ring to vss where the vss track crosses its left side
            vx, vy = rx0 + TAP_W // 2, self.track_c("vss")
            c.add("metal1", vx - VIA1_PAD[0] // 2, vy - VIA1_PAD[1] // 2, vx + VIA1_PAD[0] // 2, vy + VIA1_PAD[1] // 2)
            c.add("via1", vx - VIA1 // 2, vy - VIA1 // 2, vx + VIA1 // 2, vy + VIA1 // 2)

        # Tracks: from their leftmost to their rightmost connection; ports start at x = 0.
        gap = um(0.6) if p["fault_open_gate"] else 0
        for net in NETS:
            xs = self.straps[net] + self.track_x[net]
            if not xs:
                continue
            ya, yb = self.track_y(net)
            left = 0 if net in PORTS else min(xs) - TRACK_PITCH // 2
            right = max(xs) + TRACK_PITCH // 2
            if net == "gate" and gap:
                # Planted open: the gate track is cut between the switch and the rest of the booster.
                c.add("metal2", left, ya, x_gap_open - gap // 2, yb)
                c.add("metal2", x_gap_open + gap // 2, ya, right, yb)
            else:
                c.add("metal2", left, ya, right, yb)
            if net in PORTS:
                c.label(net, "metal2", TRACK_W // 2, (ya + yb) // 2, port=PORTS.index(net) + 1)
            else:  # an inner node name: at the right end, clear of the planted open
                c.label(net, "metal2", right - TRACK_W // 2, (ya + yb) // 2)
        if p["fault_short"]:
            # Planted short: a metal-1 jumper with a via1 on each of the in and out tracks.
            for net in ("in", "out"):
                yc = self.track_c(net)
                c.add("via1", x_short - VIA1 // 2, yc - VIA1 // 2, x_short + VIA1 // 2, yc + VIA1 // 2)
            c.add("metal1", x_short - VIA1_PAD[0] // 2, self.track_c("in") - VIA1_PAD[1] // 2,
                  x_short + VIA1_PAD[0] // 2, self.track_c("out") + VIA1_PAD[1] // 2)
        return Built(cell=c, mims=self.mims, devices=devs)


def build(params: dict) -> Built:
    """params: the validated lab-7 parameters (with '_source', the file name, for messages)."""
    return _Builder(params).build()
