"""Layout of the 1.8 V thin-oxide bootstrapped sampler (block thinox18), drawn from a lab9_layout parameter
file with the shared primitives of lodge.layout.draw. Loaded by path (lodge.blocks.layout_module), used by
`lodge layout lab9_layout`, and by lab 9 for the drawn well areas its benches simulate (well_junctions).

Floorplan (x to the right, y up; every diffusion bottom at y = 0):

    upper channel (metal 2, source/drain nets, bottom to top): h vss n1 vdd x - bt gate bb pb in
    row:  | CB | bt bar | links | n-well on bt: tap MTG MXP MCP | n-well on vdd: tap MHP MNP | p-tap | MOF MXN
          MBG MBH MNN MHN MXK | p-tap | deep n-well: [n1: tap MPR] | [bb: tap MIN MXI] | [pb: tap MBI MSW] |
          out bar | p-ring [ CH ] |
    lower channel (metal 2, gate nets, bottom to top): n1 clk clkb h vdd x - gate

Why so:
  * At L = 0.15 um a gate contact cannot sit between a device's contact columns (lodge.layout.draw.fet_bar):
    gates are joined by a poly bar below each device and routed to the lower channel, sources and drains go
    up to the upper one. The nets in both (gate, x, vdd) are joined by metal-3 links at the left end.
  * One deep n-well (on vdd) holds the three isolated p-wells pb, bb and n1, split by n-well strips; each
    well has its own p-tap on its own net. The pb well is drawn at least PB_WELL_MIN_UM2: its junction
    capacitance to the deep n-well sets how fast pb follows the gate at the start of track (below 25 um2 the
    pb-to-out junction forward-biased in the design probe, issue 11).
  * out never enters the channel: the switch is one finger, in its left column (strapped up to in, the top
    track), out its right column, joined by a metal-2 bus at mid-height straight to the hold capacitor. Both
    columns are li (metal 1 only where each leaves), and the out column sits OUT_EXT further from the gate:
    in-to-out 0.15 fF extracted (0.51 fF with metal-1 columns side by side: 0.96 mV of hold feedthrough
    against 0.488 mV).
  * The gate and bt tracks lie beside nets that follow the input in track (x, bb, pb): their capacitance to
    fixed nets divides the boost by an amount that moves with Vin (Ron variation, SFDR).
  * h (the inverter of n1 that drives MBG) never runs beside n1: drawn beside it with a 0.42 / 0.42 um
    inverter, n1's edges kicked h past both rails after layout (MHP's drain 0.12 V forward, its Vds 2.00 V).
    Moving the tracks apart and widening the inverter (block.yaml) together cured it.
  * The hold capacitor sits in a closed p-tap ring on vss.
well_junctions() returns the drawn wells' junctions (p-wells to the deep n-well, substrate to the deep
n-well and to the bt n-well), which lab 9's benches simulate as the kit's diodes before and after layout;
Magic extracts the same wells as area and perimeter capacitances, which the extraction keeps beside them.
"""
import math
from dataclasses import dataclass

from lodge.errors import LodgeError
from lodge.layout import draw
from lodge.layout.draw import (DEV_GAP, ISLAND, M3_SPACE, NDIFF_NWELL, NWELL_ENC, PTAP_NWELL, STRAP, TAP_GAP,
                               TAP_W, TRACK_PITCH, TRACK_W, VIA1, VIA1_PAD, VIA2)
from lodge.layout.geometry import GRID_NM, Cell, um

SUBCKT = "sampler"
PORTS = ("in", "out", "clk", "clkb", "vdd", "vss")  # subcircuit order of the block's `sampler`
DNWELL_NET = "vdd"  # the deep n-well's net (the benches' pw2dn and ps2dn junctions): LVS checks the drawn one
GROUND = "vss"
FINGER_MAX_UM = 2.0  # booster devices cut into fingers at most this wide: a low row
# Channel tracks, bottom to top ("-k": a free slot). The gate net's tracks lie beside nets that follow the
# input in track (x, bb, pb): capacitance from the boosted gate (and bt) to a fixed net divides the boost by
# an amount that depends on Vin (Ron variation, SFDR); to a net that moves with Vin it does not.
UPPER = ("h", "vss", "n1", "vdd", "x", "-1", "bt", "gate", "bb", "pb", "in")
LOWER = ("n1", "clk", "clkb", "h", "vdd", "x", "-2", "gate")
P_ORDER = ("MTG", "MXP", "MCP")
N_ORDER = ("MOF", "MXN", "MBG", "MBH", "MNN", "MHN", "MXK")
WELL_ORDER = ("n1", "bb", "pb")  # isolated wells left to right: the switch's last, next to the hold capacitor
DEVICE_ORDER = ("MPR", "MIN", "MXI", "MBI", "MSW")
PB_WELL_MIN_UM2 = 30.0
STRIP = 1000  # n-well strip between two isolated p-wells (nwell.1: 0.84)
NWELL_GAP = 1500  # between n-wells on different nets (nwell.2a: 1.27)
LINK_W = 300  # metal-3 link between the channels
OUT_EXT = 400  # the switch's out column this much further from its gate (in-to-out coupling, hold feedthrough)
BARE_TOP = 600  # metal 1 over the top of the switch's li-only in column, where its strap leaves
RING_GAP = 600  # hold capacitor's bottom plate to its guard ring
CHECKS = {"ground": GROUND, "shield_net": "gate", "guard": [["hold capacitor", "out", "capm"]]}


@dataclass
class Built:
    """The drawn cell plus what the flow, the checks and lab 9 need to know about it."""
    cell: Cell
    mims: dict  # name -> (W um, L um) as drawn
    devices: list
    inner: tuple  # inner node names lab 9's measure() reads: labelled so that they survive extraction
    wells: list  # the drawn wells' junctions: dicts for the schematic's well_junctions macro


def circuit_params(p: dict) -> dict:
    from lodge.labs import lab9
    return {k: p[k] for k in lab9.LAB.param_schema() if k in p}


def circuit_text(p: dict) -> str:
    from lodge.labs import lab9
    return lab9.LAB.sampler_text(circuit_params(p))


def schematic(p: dict) -> str:
    """The LVS schematic: the block's subcircuit as lab 9 simulates it, without the well junctions (Magic
    extracts none; lab 9 adds them to both the schematic and the extraction it simulates)."""
    return circuit_text(p).rstrip("\n") + "\n"


def devices(p: dict) -> list:
    out = draw.devices_from_schematic(circuit_text(p), SUBCKT, {"MSW": 1}, FINGER_MAX_UM)
    if any(d.thick for d in out):
        raise LodgeError("the thin-oxide layout draws nfet/pfet_01v8 only")
    msw = next(d for d in out if d.name == "MSW")
    if msw.b != "pb":
        raise LodgeError(f"{p.get('_source', 'parameters')}: key 'bulk_mode': {p.get('bulk_mode')}: the layout "
                         "draws the switch in its switched isolated well pb (bulk_mode 0 only)")
    return out


def _ordered(devs, order):
    rank = {n: k for k, n in enumerate(order)}
    return sorted(devs, key=lambda d: rank.get(d.name, len(order)))


def _box_junction(name, anode, cathode, kind, box) -> dict:
    x0, y0, x1, y1 = box
    w, h = (x1 - x0) / 1000, (y1 - y0) / 1000
    return {"name": name, "anode": anode, "cathode": cathode, "kind": kind, "area_um2": round(w * h, 3),
            "perim_um": round(2 * (w + h), 3)}


class _Floorplan:
    def __init__(self, p: dict):
        self.p, self.c = p, Cell(SUBCKT)

    def _via1(self, x, y):
        c = self.c
        c.add("metal1", x - VIA1_PAD[0] // 2, y - VIA1_PAD[1] // 2, x + VIA1_PAD[0] // 2, y + VIA1_PAD[1] // 2)
        c.add("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)

    def _via2(self, x, y):
        """A via2 with a metal-2 and a metal-3 pad (enclosures met2 0.085, met3 0.065 all round)."""
        h = ISLAND // 2
        self.c.add("metal2", x - h, y - h, x + h, y + h)
        self.c.add("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
        self.c.add("metal3", x - h, y - h, x + h, y + h)

    def route(self, f: draw.FetDrawn, skip: tuple = (), bare: tuple = ()):
        """Source/drain columns up to the upper channel (columns on a net in `skip` are the caller's), the
        gate bar down to the lower channel."""
        for cx, net in f.columns:
            if net in bare:  # an li-only column: metal 1 over its top end only, where the strap leaves
                y0 = f.y_top - BARE_TOP
                self.c.add("mcon", cx - draw.CT // 2, y0 + 60, cx + draw.CT // 2, f.y_top - draw.CT_GATE)
                self.c.add("metal1", cx - STRAP // 2, y0, cx + STRAP // 2, f.y_top)
            if net not in skip:
                self.up.strap(net, cx, f.y_top - 100)
        hx = f.heads[0][0]
        self.lo.strap(f.dev.g, hx, f.y_bot - draw.BAR_GAP - draw.CT // 2)

    def build(self) -> Built:
        p, c = self.p, self.c
        devs = devices(p)
        pdevs = _ordered([d for d in devs if d.kind == "p" and d.b == "bt"], P_ORDER)
        vdd_pdevs = [d for d in devs if d.kind == "p" and d.b == "vdd"]
        if len(pdevs) + len(vdd_pdevs) != sum(d.kind == "p" for d in devs):
            raise LodgeError("a pfet with its well on neither bt nor vdd: the layout has no such n-well")
        ndevs = _ordered([d for d in devs if d.kind == "n" and d.b == GROUND], N_ORDER)
        isodevs = [d for d in devs if d.kind == "n" and d.b != GROUND]
        wells = [w for w in WELL_ORDER if any(d.b == w for d in isodevs)]
        if {d.b for d in isodevs} - set(wells):
            raise LodgeError(f"isolated wells {sorted({d.b for d in isodevs} - set(wells))}: not drawn here")

        # ---- heights (diffusion bottoms at y = 0) ----
        h_max = max(d.w_finger_nm for d in devs)
        iso_y0 = draw.bar_bottom(0) - 300
        iso_y1 = h_max + NDIFF_NWELL
        dnw_out = draw.DNW_IN + draw.DNW_OUT
        self.up = draw.Channel(c, h_max + 900, list(UPPER))
        lo_top = min(draw.bar_bottom(0) - 400, iso_y0 - dnw_out - 300) - TRACK_W
        self.lo = draw.Channel(c, lo_top - (len(LOWER) - 1) * TRACK_PITCH, list(LOWER))
        cell_y0, cell_y1 = self.lo.y0, self.up.top
        yc = (cell_y0 + cell_y1) // 2

        # ---- x: CB, its bt bar, the channel links ----
        cb_w, cb_l = draw.checked_mim_sides(p["c_boost_pf"], 1.0, p["_source"], "c_boost_pf")
        ch_w, ch_l = draw.checked_mim_sides(p["c_hold_pf"], 1.0, p["_source"], "c_hold_pf")
        cb_x1 = um(cb_w) + 2 * draw.MIM_M3_ENC + draw.MIM_EXT
        bt_bar_x0 = cb_x1 + M3_SPACE
        links = [n for n in UPPER if n in LOWER and not n.startswith("-")]
        link_x = {n: bt_bar_x0 + 600 + M3_SPACE + LINK_W // 2 + k * (ISLAND + M3_SPACE) for k, n in enumerate(links)}
        x = max(link_x.values()) + ISLAND // 2 + 600

        # ---- p-row in the bt n-well: n-tap (bt), MTG MXP MCP ----
        def nwell_row(devices_, net, x_start):
            nw_x0 = x_start
            tx0 = nw_x0 + NWELL_ENC
            h = max(d.w_finger_nm for d in devices_)
            draw.tap_strip(c, "n", tx0, 0, tx0 + TAP_W, h, thick=False)
            self.up.strap(net, tx0 + TAP_W // 2, h - 100)
            xx = tx0 + TAP_W + TAP_GAP
            for d in devices_:
                self.route(draw.fet_bar(c, d, xx, 0))
                xx += d.width_nm() + DEV_GAP
            box = (nw_x0, -NWELL_ENC, xx - DEV_GAP + NWELL_ENC, h + NWELL_ENC)
            c.add("nwell", *box)
            return box

        bt_well = nwell_row(pdevs, "bt", x)
        x = bt_well[2]
        if vdd_pdevs:
            vdd_well = nwell_row(vdd_pdevs, "vdd", x + NWELL_GAP)
            x = vdd_well[2]

        # ---- substrate taps and the n-row ----
        def substrate_tap(x0):
            draw.tap_strip(c, "p", x0, iso_y0, x0 + TAP_W, h_max, thick=False)
            self.up.strap(GROUND, x0 + TAP_W // 2, h_max - 100)
            return x0 + TAP_W

        x = substrate_tap(x + PTAP_NWELL) + TAP_GAP
        for d in ndevs:
            self.route(draw.fet_bar(c, d, x, 0))
            x += d.width_nm() + DEV_GAP
        x = substrate_tap(x - DEV_GAP + TAP_GAP)

        # ---- the deep n-well: one isolated p-well per net, split by n-well strips ----
        iso_x0 = x + PTAP_NWELL + dnw_out
        rx0 = iso_x0
        well_boxes, drawn = {}, {}
        for k, net in enumerate(wells):
            tap_x0 = rx0 + PTAP_NWELL
            draw.tap_strip(c, "p", tap_x0, iso_y0 + PTAP_NWELL, tap_x0 + TAP_W, h_max, thick=False)
            self.up.strap(net, tap_x0 + TAP_W // 2, h_max - 100)
            xx = tap_x0 + TAP_W + TAP_GAP
            for d in _ordered([d for d in isodevs if d.b == net], DEVICE_ORDER):
                drawn[d.name] = f = draw.fet_bar(c, d, xx, 0, bare=("in", "out") if d.name == "MSW" else (),
                                                      last_ext=OUT_EXT if d.name == "MSW" else 0)
                self.route(f, skip=("out",), bare=("in",)) if d.name == "MSW" else self.route(f)
                xx = f.x1 + DEV_GAP
            rx1 = xx - DEV_GAP + NDIFF_NWELL
            if net == "pb":
                # the least width that gives PB_WELL_MIN_UM2, rounded up to the grid
                rx1 = max(rx1, rx0 + GRID_NM * math.ceil(PB_WELL_MIN_UM2 * 1e6 / (iso_y1 - iso_y0) / GRID_NM))
            well_boxes[net] = (rx0, iso_y0, rx1, iso_y1)
            if k < len(wells) - 1:
                c.add("nwell", rx1, iso_y0, rx1 + STRIP, iso_y1)
                rx0 = rx1 + STRIP
        iso = draw.deep_nwell(c, iso_x0, iso_y0, rx1, iso_y1, metal_sides=("left", "right"), thick=False)
        ring_x = iso.dnwell[0]
        self.up.strap("vdd", ring_x, iso.dnwell[3] - 300)  # the n-tap ring (and so the deep n-well) on vdd

        # ---- out: the switch's right column, a metal-2 bus to the hold capacitor ----
        msw = drawn["MSW"]
        (in_x, in_net), (out_x, out_net) = msw.columns
        if (in_net, out_net) != ("in", "out"):
            raise LodgeError("the switch must be one finger, in on the left, out on the right")
        y_bus = (msw.y_bot + msw.y_top) // 2
        # the out column is li only (fet_bar bare): one mcon and a metal-1 pad at the bus, nothing beside in
        c.add("mcon", out_x - draw.CT // 2, y_bus - draw.CT // 2, out_x + draw.CT // 2, y_bus + draw.CT // 2)
        self._via1(out_x, y_bus)
        bar_x0 = iso.outer[2] + M3_SPACE
        bus = c.add("metal2", out_x - ISLAND // 2, y_bus - TRACK_W // 2, bar_x0 + 600, y_bus + TRACK_W // 2)
        c.add("metal2", out_x - ISLAND // 2, y_bus - ISLAND // 2, out_x + ISLAND // 2, y_bus + ISLAND // 2)

        # ---- hold capacitor in its guard ring ----
        ring_x0 = bar_x0 + 600 + M3_SPACE
        plate_x0 = ring_x0 + TAP_W + RING_GAP
        # centred on the cell unless that leaves the vss track off its plate (a small capacitor, a cell made
        # tall by a wide switch)
        ch_yc = draw.mim_centre_reaching(yc, ch_l, self.up.track_c(GROUND))
        ch = draw.mim(c, ch_w, ch_l, plate_x0, ch_yc, self.up.track_c(GROUND), extension="left")
        self.up.reach(GROUND, ch.via_x)
        draw.plate_link(c, bar_x0, y_bus, ch.top, ch_yc)
        r = (ring_x0, ch.bottom.y0 - RING_GAP - TAP_W, ch.bottom.x1 + RING_GAP + TAP_W, ch.bottom.y1 + RING_GAP + TAP_W)
        draw.ring(c, "p", *r, thick=False)
        self._via1(r[0] + TAP_W // 2, self.up.track_c(GROUND))
        self.up.reach(GROUND, r[0] + TAP_W // 2)

        # ---- boost capacitor at the left ----
        # centred on the cell unless that leaves the bb track off its plate
        yb = self.up.track_c("bb")
        cb_yc = draw.mim_centre_reaching(yc, cb_l, yb, inside=600)
        cb = draw.mim(c, cb_w, cb_l, 0, cb_yc, yb, extension="right")
        self.up.reach("bb", cb.via_x)
        draw.plate_link(c, bt_bar_x0, self.up.track_c("bt"), cb.top, cb_yc, toward="left")
        self.up.reach("bt", bt_bar_x0 + 300)

        # ---- links between the channels (metal 3) ----
        for net, lx in link_x.items():
            ya, yb = self.lo.track_c(net), self.up.track_c(net)
            self.lo.reach(net, lx)
            self.up.reach(net, lx)
            self._via2(lx, ya)
            self._via2(lx, yb)
            c.add("metal3", lx - LINK_W // 2, ya, lx + LINK_W // 2, yb)

        # ---- tracks and labels ----
        spans = {}
        for ch_ in (self.up, self.lo):
            for net, (x0, x1) in ch_.draw().items():
                spans.setdefault(net, (ch_, x0, x1))
        for net, (ch_, x0, x1) in spans.items():
            if net in PORTS:
                c.label(net, "metal2", x0 + TRACK_W // 2, ch_.track_c(net), port=PORTS.index(net) + 1,
                        half=TRACK_W // 2 - 10)
            else:
                c.label(net, "metal2", x1 - TRACK_W // 2, ch_.track_c(net))
        c.label("out", "metal2", bus.x1 - 700, y_bus, port=PORTS.index("out") + 1, half=TRACK_W // 2 - 10)
        inner = tuple(n for n in ("gate", "bt", "bb", "x", "n1", "h", "pb") if n in spans)

        junctions = [_box_junction(f"D{net.upper()}", net, "vdd", "pw2dn", well_boxes[net]) for net in wells]
        junctions.append(_box_junction("DDNW", GROUND, "vdd", "ps2dn", iso.dnwell))
        junctions.append(_box_junction("DNWBT", GROUND, "bt", "pd2nw", bt_well))
        return Built(cell=c, mims={"CB": (cb.w_um, cb.l_um), "CH": (ch.w_um, ch.l_um)}, devices=devs, inner=inner,
                     wells=junctions)


def build(params: dict) -> Built:
    """params: validated lab9_layout parameters (with '_source', the file name, for messages)."""
    return _Floorplan(params).build()


def well_junctions(params: dict) -> list[dict]:
    """The junctions of the drawn wells for a lab-9 parameter set: what the
    benches add to the schematic and to the extraction, so both carry the same ones. A switch with its bulk
    on vss (bulk_mode 1, a planted wrong answer the layout does not draw) has the wells of the same block
    drawn with the switched well, less the switch's own."""
    p = {**params, "_source": "lab 9 parameters"}
    if params.get("bulk_mode", 0):
        return [j for j in build({**p, "bulk_mode": 0}).wells if j["anode"] != "pb"]
    return build(p).wells
