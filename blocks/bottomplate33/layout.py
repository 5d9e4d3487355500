"""Layout of the fully differential bottom-plate sampler (block bottomplate33), drawn from a lab-8 parameter
file with the shared primitives of lodge.layout.draw. Loaded by path (lodge.blocks.layout_module), used by
`lodge layout lab8`.

Side p is drawn, then mirrored about the vertical axis as side m (every rectangle; per-side names _p -> _m,
inp -> inm, outp -> outm): the two sides are mirror images, so whatever the layout adds to one side's
nodes it adds to the other's, and it cancels in the differential output (hand analysis 12.11).

Side p, x from the outer edge to the axis (every diffusion top at y = 0, gate heads above it):

    channel:  one metal-2 track per net above the rows; the nets both sides share (clocks, vcmb, vcmt, vdd,
              vss) run on to the axis and meet their mirror image there
    row:      | bb riser, bt bar | p-ring [ n-well on bt: MTG MXP MCP ] | MPR MOF MXN MBG MBH | p-ring [ deep n-well,
              n-well ring on vdd [ p-well pb: tap MBI MIN MSW ] ] | p-ring [ CT CH MHT MBP ] | axis
    below:    CB under the booster rows (wide and low); the top bus (metal 2) from MSW's drain columns, under the CT and CH plates (their metal-3
              plates are top) to MHT's drain; out on metal 4 from CH's top plate to MBP's drain.

Why so:
  * out (CH's capm, MBP's drain) floats in hold: its only wiring is metal 4 over CH and a via stack at
    MBP, inside the hold capacitors' guard ring, away from every moving net (hand analysis 12.7).
  * CH and CT share the net of their metal-3 plates (top), which is driven in both phases.
  * Each S2 (MBP) and S3 (MHT) sits next to the axis beside its mirror image: the pair that sets the
    differential pedestal is as close as the layout allows.
  * Closed p-tap guard rings on vss: around each bt n-well, each isolated switch well, and each side's
    capacitors with S2 and S3.
"""
import math
from dataclasses import dataclass

from lodge.errors import LodgeError
from lodge.layout import draw
from lodge.layout.draw import (DEV_GAP, HEAD_GAP, HEAD_TOP, NDIFF_NWELL, NWELL_ENC, PTAP_NWELL, STRAP,
                               TAP_GAP, TAP_W, TRACK_PITCH, TRACK_W, VIA1, VIA1_PAD)
from lodge.layout.geometry import Cell, Rect, um

SUBCKT = "bpsampler"
PORTS = ("inp", "inm", "outp", "outm", "clk", "clkb", "clke", "clkh", "vcmb", "vcmt", "vdd", "vss")
DNWELL_NET = "vdd"  # the deep n-well's net (the benches' pw2dn and ps2dn junctions): LVS checks the drawn one
GROUND = "vss"
SHARED = ("clk", "clkb", "clke", "clkh", "vcmb", "vcmt", "vdd", "vss")  # nets both sides join at the axis
FINGER_UM = 4.0  # booster devices: fingers at most this wide
ROW_FINGER_UM = 2.0  # devices of the isolated well and S2, S3: fingers at most this wide (a low row)
P_ORDER = ("MTG", "MXP", "MCP")
N_ORDER = ("MPR", "MOF", "MXN", "MBG", "MBH")
ISO_ORDER = ("MBI", "MIN", "MSW")
CHANNEL = ("bb", "inp", "pb", "x", "n1", "gate", "bt", "vss", "clk", "clkb", "clke", "clkh", "vcmb", "vcmt", "vdd")
INNER = ("gate", "bt", "bb", "x", "n1", "pb", "top")  # inner nets per side, labelled (lab 8 reads them)
CHECKS = {
    "ground": GROUND,
    "shield_net": "gate_p",
    "guard": [["hold capacitor p", "outp", "capm"], ["hold capacitor m", "outm", "capm"],
              ["bottom-plate switch p", "outp", "nsd"], ["bottom-plate switch m", "outm", "nsd"],
              ["bt n-well p", "bt_p", "nwell"], ["bt n-well m", "bt_m", "nwell"]],
}
CB_ASPECT = 0.36  # CB's L/W: 0.5 pF as 26 x 9.3 um, under the booster rows (their width, half a CH's height)
RING_GAP = 600  # a capacitor's metal-3 plate to its guard ring
AXIS_GAP = 700  # side p's last ring to the axis
M4_SPACE = 300  # metal-4 spacing (met4.2)
CAPM_PLATE_SPACE = 1200  # a MIM's metal-3 plate to unrelated metal 3 (capm.2b)


@dataclass
class Built:
    """The drawn cell and what the flow, the checks and the LVS schematic need to know about it."""
    cell: Cell
    mims: dict  # name -> (W um, L um) as drawn, side p
    devices: list
    inner: tuple  # inner node names the lab-8 benches read: labelled so that they survive extraction
    well: dict  # drawn isolated p-well and deep n-well of one side: area um2, perimeter um

    def summary(self, p: dict) -> str:
        parts = ", ".join(f"{k} {w} x {l_} um" for k, (w, l_) in self.mims.items())
        return (f"Each side (mirror images): capacitors (cap_mim_m3_1) {parts}; isolated p-well "
                f"{self.well['pw_area']:.1f} um2 / {self.well['pw_perim']:.1f} um, deep n-well "
                f"{self.well['dnw_area']:.1f} um2 / {self.well['dnw_perim']:.1f} um.")


def circuit_text(p: dict) -> str:
    from lodge.labs import lab8
    return lab8.schematic_text(lab8.LAB.circuit_params(p))


def cb_sides(p: dict, room_um: float) -> tuple:
    """CB as drawn: the schematic's capacitance, CB_ASPECT (L/W) low and wide, to lie under the rows; a CB
    that would be wider than the rows (room_um for its capacitor) takes their width and grows down instead."""
    w, l_ = draw.mim_sides_um(p["c_boost_pf"], CB_ASPECT)
    if w > room_um:
        w = math.floor(room_um * 100) / 100
        l_ = math.ceil(round((p["c_boost_pf"] * 1000 / draw.MIM_FF_PER_UM2 / (w + 0.15) - 0.15) * 100, 6)) / 100
        return w, l_
    return draw.checked_mim_sides(p["c_boost_pf"], CB_ASPECT, p.get("_source", "parameters"), "c_boost_pf")


def schematic(p: dict) -> str:
    """The LVS schematic: lab 8's block subcircuit without bench lines, its CB lines with the drawn W and L
    (the same capacitance as the square the benches simulate: lodge.layout.draw.mim_sides_um; the rows set
    CB's width, so the sides are the drawn ones)."""
    import re
    w, l_ = build({"_source": "parameters", **p}).mims["CB"]
    out = []
    for line in circuit_text(p).splitlines():
        if re.match(r"^XCB_[pm] ", line):
            line = re.sub(r"\bW=\S+", f"W={w}", line)
            line = re.sub(r"\bL=\S+", f"L={l_}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def devices(p: dict) -> list:
    """Side p's transistors as drawn (the schematic's, so sizes cannot drift)."""
    devs = [d for d in draw.devices_from_schematic(circuit_text(p), SUBCKT, {}, FINGER_UM) if d.name.endswith("_p")]
    out = []
    for d in devs:
        base = d.name[:-2]
        if base in ISO_ORDER + ("MBP", "MHT"):
            nf = max(1, -(-d.w_um // ROW_FINGER_UM))
            d = draw.Device(d.name, d.kind, d.d, d.g, d.s, d.b, d.w_um, d.l_um, int(nf))
        if d.kind == "p" and d.b != "bt_p":
            raise LodgeError(f"{d.name}: well on {d.b}; the layout puts every pfet in the n-well on bt")
        out.append(d)
    return out


def _base(name: str) -> str:
    return name[:-2] if name.endswith(("_p", "_m")) else name


def _ordered(devs, order):
    rank = {n: k for k, n in enumerate(order)}
    return sorted(devs, key=lambda d: rank.get(_base(d.name), len(order)))


def _net(n: str) -> str:
    """Side p's net name as the channel knows it (gate_p -> gate; ports and shared nets unchanged)."""
    return n[:-2] if n.endswith("_p") else n


class _Side:
    """Side p, in its own coordinates; the axis is at self.axis when done."""

    def __init__(self, p: dict):
        self.p, self.c = p, Cell(SUBCKT)

    def strap_up(self, net: str, x: int, y_from: int):
        self.ch.strap(_net(net), x, y_from)

    def _via1(self, x, y):
        c = self.c
        c.add("metal1", x - VIA1_PAD[0] // 2, y - VIA1_PAD[1] // 2, x + VIA1_PAD[0] // 2, y + VIA1_PAD[1] // 2)
        c.add("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)

    def route_fet(self, f: draw.FetDrawn, down: tuple = ()):
        """Strap every terminal up to its track, except columns on a net in `down` (the caller's)."""
        for gx, _, _ in f.heads:
            self.strap_up(f.dev.g, gx, f.y_top + HEAD_GAP - 60)
        for cx, net in f.columns:
            if net not in down:
                self.strap_up(net, cx, f.y_bot + 30)

    def build(self) -> Built:
        p, c = self.p, self.c
        devs = devices(p)
        pdevs = _ordered([d for d in devs if d.kind == "p"], P_ORDER)
        ndevs = _ordered([d for d in devs if d.kind == "n" and d.b == GROUND and _base(d.name) in N_ORDER], N_ORDER)
        isodevs = _ordered([d for d in devs if d.kind == "n" and d.b != GROUND], ISO_ORDER)
        s2s3 = {_base(d.name): d for d in devs if _base(d.name) in ("MBP", "MHT")}
        if [_base(d.name) for d in isodevs] != list(ISO_ORDER):
            raise LodgeError("MBI, MIN and MSW must have their bulk in the isolated p-well pb")

        # ---- heights (diffusion tops at y = 0) ----
        y_top = 0
        heads = y_top + HEAD_TOP
        iso_in_y1 = heads + 300
        ring_top = iso_in_y1 + draw.DNW_IN + draw.DNW_OUT + PTAP_NWELL + TAP_W
        self.ch = draw.Channel(c, ring_top + 600, list(CHANNEL))
        deepest = max(d.w_finger_nm for d in isodevs + list(s2s3.values()))
        y_bus = y_top - deepest - draw.ENDCAP - 600
        iso_in_y0 = y_bus - 200 - 500

        # ---- at the outer edge: the bb riser (metal 2) and the bt bar (metal 3) from CB, which goes under the
        # rows, up to their tracks (bb the lowest: the riser crosses no other track)
        bb_riser_x0, bt_bar_x0 = -800, 0
        cb_x0 = bt_bar_x0 + 600 + draw.M3_SPACE

        # ---- p-row in the bt n-well, inside its guard ring ----
        ring1_x0 = cb_x0
        nw_x0 = ring1_x0 + TAP_W + PTAP_NWELL
        x_bt_strap = nw_x0 + NWELL_ENC + STRAP
        x = x_bt_strap + DEV_GAP
        for d in pdevs:
            self.route_fet(draw.fet(c, d, x, y_top))
            x += d.width_nm() + DEV_GAP
        nw_x1 = x - DEV_GAP + NWELL_ENC
        ntap_y0 = y_top - max(d.w_finger_nm for d in pdevs) - TAP_GAP - TAP_W
        nw_y0 = ntap_y0 - NWELL_ENC
        c.add("nwell", nw_x0, nw_y0, nw_x1, y_top + NWELL_ENC)
        draw.tap_strip(c, "n", nw_x0 + NWELL_ENC, ntap_y0, x_bt_strap + STRAP, ntap_y0 + TAP_W)
        self.strap_up("bt_p", x_bt_strap, ntap_y0 + 30)
        ring1 = (ring1_x0, nw_y0 - PTAP_NWELL - TAP_W, nw_x1 + PTAP_NWELL + TAP_W, ring_top)
        draw.ring(c, "p", *ring1, metal_sides=("bottom", "left", "right"))
        self.strap_up(GROUND, ring1[2] - TAP_W // 2, ring1[3] - TAP_W)

        # ---- n-row in the substrate ----
        x = ring1[2] + TAP_GAP
        for d in ndevs:
            self.route_fet(draw.fet(c, d, x, y_top))
            x += d.width_nm() + DEV_GAP
        n_x1 = x - DEV_GAP

        # ---- the isolated p-well: pb tap, MBI, MIN, MSW ----
        ring2_x0 = n_x1 + TAP_GAP
        iso_in_x0 = ring2_x0 + TAP_W + PTAP_NWELL + draw.DNW_OUT + draw.DNW_IN
        tap_x0 = iso_in_x0 + PTAP_NWELL
        draw.tap_strip(c, "p", tap_x0, iso_in_y0 + PTAP_NWELL, tap_x0 + TAP_W, y_top)
        self.strap_up("pb_p", tap_x0 + TAP_W // 2, y_top - 400)
        x = tap_x0 + TAP_W + TAP_GAP
        drawn = {}
        for d in isodevs:
            name = _base(d.name)
            drawn[name] = draw.fet(c, d, x, y_top, source_first=name != "MBI")
            self.route_fet(drawn[name], down=("top_p",))
            x += d.width_nm() + DEV_GAP
        msw = drawn["MSW"]
        draw.check_tap_reach(p["_source"], "'w_switch_um', 'l_switch_um'", ", ".join(drawn), tap_x0 + TAP_W,
                             max(f.x1 for f in drawn.values()))
        iso_in_x1 = msw.x1 + NDIFF_NWELL
        iso = draw.deep_nwell(c, iso_in_x0, iso_in_y0, iso_in_x1, iso_in_y1, metal_sides=("bottom", "left", "right"))
        ring2 = (ring2_x0, iso.outer[1] - PTAP_NWELL - TAP_W, iso.outer[2] + PTAP_NWELL + TAP_W, ring_top)
        draw.ring(c, "p", *ring2, metal_sides=("bottom", "left", "right"))
        self.strap_up("vdd", iso.dnwell[0], iso.dnwell[3] - 600)
        strip_y0 = y_top - max(d.w_finger_nm for d in ndevs) - TAP_GAP - TAP_W
        draw.tap_strip(c, "p", ring1[2] - TAP_W, strip_y0, ring2[0] + TAP_W, strip_y0 + TAP_W,
                       contacts=(ring1[2] + 200, ring2[0] - 200))
        top_cols = [cx for cx, net in msw.columns if net == "top_p"]
        for cx in top_cols:
            c.add("metal1", cx - STRAP // 2, y_bus, cx + STRAP // 2, msw.y_bot + 30)
            self._via1(cx, y_bus)
        well = {"pw_area": (iso_in_x1 - iso_in_x0) * (iso_in_y1 - iso_in_y0) / 1e6,
                "pw_perim": 2 * ((iso_in_x1 - iso_in_x0) + (iso_in_y1 - iso_in_y0)) / 1e3,
                "dnw_area": (iso.dnwell[2] - iso.dnwell[0]) * (iso.dnwell[3] - iso.dnwell[1]) / 1e6,
                "dnw_perim": 2 * ((iso.dnwell[2] - iso.dnwell[0]) + (iso.dnwell[3] - iso.dnwell[1])) / 1e3}

        # ---- ring 3: CT, CH (plates on the top bus), then MHT and MBP at the axis ----
        ring3_x0 = ring2[2] + 600
        ct_w = ct_l = 0
        ch_w, ch_l = draw.checked_mim_sides(p["c_hold_p_pf"], 1, p["_source"], "c_hold_p_pf")
        cap_top = ring_top - TAP_W - RING_GAP - draw.MIM_M3_ENC  # capm top edge
        x = ring3_x0 + TAP_W + RING_GAP
        mims = {}
        ct = None
        if p["c_top_pf"] > 0:
            ct_w, ct_l = draw.checked_mim_sides(p["c_top_pf"], 1, p["_source"], "c_top_pf")
            # hung from the ring's top unless that leaves the top bus off its plate (a small capacitor)
            ct = draw.mim(c, ct_w, ct_l, x, draw.mim_centre_reaching(cap_top - um(ct_l) // 2, ct_l, y_bus), y_bus,
                          extension="left")
            mims["CT"] = (ct.w_um, ct.l_um)
            x = ct.bottom.x1 + draw.CAPM_SPACE
        ch = draw.mim(c, ch_w, ch_l, x, draw.mim_centre_reaching(cap_top - um(ch_l) // 2, ch_l, y_bus), y_bus,
                      extension="left")
        mims["CH"] = (ch.w_um, ch.l_um)
        x = ch.bottom.x1 + TAP_GAP + 400
        s_drawn = {}
        for name in ("MHT", "MBP"):
            d = s2s3[name]
            s_drawn[name] = draw.fet(c, d, x, y_top)
            self.route_fet(s_drawn[name], down=("top_p", "outp"))
            x += d.width_nm() + DEV_GAP
        mht, mbp = s_drawn["MHT"], s_drawn["MBP"]
        for cx, net in mht.columns:
            if net == "top_p":
                c.add("metal1", cx - STRAP // 2, y_bus, cx + STRAP // 2, mht.y_bot + 30)
                self._via1(cx, y_bus)
        bus_x1 = max(cx for cx, net in mht.columns if net == "top_p") + TRACK_PITCH // 2
        bus_x0 = min(top_cols) - TRACK_PITCH // 2
        c.add("metal2", bus_x0, y_bus - 200, bus_x1, y_bus + 200)
        # out: MBP's drain columns down to a via stack, metal 4 across to CH's top plate
        out_cols = [cx for cx, net in mbp.columns if net == "outp"]
        y_out = y_bus
        for cx in out_cols:
            c.add("metal1", cx - STRAP // 2, y_out, cx + STRAP // 2, mbp.y_bot + 30)
            draw.via_stack(c, cx, y_out, "metal1", "metal4")
        pad4 = draw.PADS["metal4"] // 2
        for a, b in zip(out_cols, out_cols[1:]):  # pads of a many-finger S2 closer than met4.2 (0.3): one strip
            if b - a - 2 * pad4 < M4_SPACE:
                c.add("metal4", a, y_out - pad4, b, y_out + pad4)
        c.add("metal4", ch.top.x0, y_out - 300, max(out_cols) + 300, y_out + 300)
        ring3_x1 = x - DEV_GAP + TAP_GAP + TAP_W
        cap_bottom = min(m.bottom.y0 for m in ([ct] if ct else []) + [ch])
        # the ring's bottom side also holds CT's vss via stack, 1.2 um from CT's metal-3 plate (capm.2b)
        ct_stack = [ct.bottom.y0 - CAPM_PLATE_SPACE - 300 - TAP_W // 2] if ct else []  # its pads are under 0.6
        ring3 = (ring3_x0, min([cap_bottom - RING_GAP - TAP_W, y_bus - 1500] + ct_stack), ring3_x1, ring_top)
        draw.ring(c, "p", *ring3, metal_sides=("bottom", "left", "right"))
        self.vss_tie_x = ring3[2] - TAP_W // 2
        self.strap_up(GROUND, self.vss_tie_x, ring3[3] - TAP_W)
        if ct:  # CT's top plate (capm) on vss: metal 4 down to a via stack on the ring's bottom side
            xv = (ct.top.x0 + ct.top.x1) // 2
            yv = ring3[1] + TAP_W // 2
            draw.via_stack(c, xv, yv, "metal1", "metal4")
            c.add("metal4", xv - 700, yv - 710, xv + 700, ct.top.y0 + 1000)

        # ---- CB under the rows, wide and low (CB_ASPECT); its metal-3 plate (bb) reaches the bb track by the
        # metal-2 riser from its extension, its top plate (bt) the bt track by the bt bar at the outer edge
        cb_w, cb_l = cb_sides(p, (ring3_x0 - 600 - cb_x0 - draw.MIM_EXT - 2 * draw.MIM_M3_ENC) / 1000)
        cb_top = min(ring1[1], ring2[1], strip_y0) - 600
        yc = cb_top - draw.MIM_M3_ENC - um(cb_l) // 2
        cb = draw.mim(c, cb_w, cb_l, cb_x0, yc, yc, extension="left")
        yb = self.ch.track_c("bb")
        c.add("metal2", bb_riser_x0, yc - 200, cb.via_x + 200, yc + 200)
        c.add("metal2", bb_riser_x0, yc - 200, bb_riser_x0 + 400, yb)
        self.ch.reach("bb", bb_riser_x0 + 200)
        draw.plate_link(c, bt_bar_x0, self.ch.track_c("bt"), cb.top, yc)
        self.ch.reach("bt", bt_bar_x0 + 300)
        mims = {"CB": (cb.w_um, cb.l_um), **mims}

        self.axis = ring3[2] + AXIS_GAP
        for net in SHARED:
            self.ch.reach(net, self.axis + TRACK_PITCH // 2)
        spans = self.ch.draw()
        # per-side labels (inner nets at their track's end), ports of side p; shared ports near the axis
        for net in INNER:
            if net == "top":
                c.label("top_p", "metal2", bus_x1 - 300, y_bus)
            elif net in spans:
                c.label(f"{net}_p", "metal2", spans[net][1] - TRACK_W // 2, self.ch.track_c(net))
        c.label("inp", "metal2", spans["inp"][0] + TRACK_W // 2, self.ch.track_c("inp"),
                port=PORTS.index("inp") + 1, half=TRACK_W // 2 - 10)
        c.label("outp", "metal4", ch.top.x0 + 600, y_out, port=PORTS.index("outp") + 1, half=TRACK_W // 2 - 10)
        self.shared_labels = [(net, self.axis - 2 * TRACK_PITCH, self.ch.track_c(net)) for net in SHARED]
        inner = tuple(f"{n}_{s}" for s in "pm" for n in INNER)
        return Built(cell=c, mims=mims, devices=devs, inner=inner, well=well)


R_WIRE_OHM = 1.0  # extracted resistors below this are wire: shorted before simulation


def simulated_extraction(netlist: str) -> str:
    """The extraction as lab 8's benches simulate it: resistors under R_WIRE_OHM shorted (lodge.layout.pex.
    merge_small_resistors). Written reason: extresist leaves 4 to 660 milliohm pieces (via arrays, wide
    straps) between each input port, an ideal source of the bench, and the input switch's terminals, nodes
    with no capacitance; at ss 3.0 V 125 C the extracted deck stopped there with "timestep too small"
    (hold edge, 909 ns), and ran with them shorted or raised to 1 ohm. Under 1 ohm against the switches'
    hundreds of ohms and a 0.5 pF hold capacitor is under 0.5 ps and 0.3 % of any Ron: no figure moves."""
    from lodge.layout import pex
    return pex.merge_small_resistors(netlist, R_WIRE_OHM, keep=PORTS)


def _mirror(r: Rect, axis: int) -> tuple:
    return r.layer, 2 * axis - r.x1, r.y0, 2 * axis - r.x0, r.y1


def _side_m(name: str) -> str:
    return {"inp": "inm", "outp": "outm"}.get(name, name[:-2] + "_m" if name.endswith("_p") else name)


def build(params: dict) -> Built:
    """params: the validated lab-8 parameters with the layout keys (and '_source', the file name). Side m is
    side p mirrored, so a file whose two hold capacitors differ is refused, naming the file and the key."""
    if params["c_hold_m_pf"] != params["c_hold_p_pf"]:
        raise LodgeError(f"{params.get('_source', 'parameters')}: key 'c_hold_m_pf': {params['c_hold_m_pf']:g} pF "
                         f"against c_hold_p_pf {params['c_hold_p_pf']:g} pF: the layout draws side m as the mirror "
                         "image of side p, so both hold capacitors must be equal")
    side = _Side(params)
    built = side.build()
    c, axis = built.cell, side.axis
    for r in list(c.rects):
        c.add(*_mirror(r, axis))
    for lab in list(c.labels):
        port = PORTS.index(_side_m(lab.text)) + 1 if lab.port is not None else None
        c.label(_side_m(lab.text), lab.layer, 2 * axis - lab.x, lab.y, port=port, half=lab.half)
    for net, x, y in side.shared_labels:
        c.label(net, "metal2", x, y, port=PORTS.index(net) + 1, half=TRACK_W // 2 - 10)
    return built
