"""Layout of the bootstrapped 3.3 V sampler (block bootstrap33), drawn from a lab-7 parameter file with the
shared primitives of lodge.layout.draw. Loaded by path (lodge.blocks.load), used by `lodge layout lab7`.

Floorplan (x to the right, y up; every diffusion top at y = 0, gate heads above it):

    channel:  vss band (metal 2) under the gate track (metal 3) under a vss plate (metal 4); then one
              metal-2 track per net: in, pb, bb, x, n1, bt, clk, clkb, vdd
    row:      | CB | p-ring [ n-well on bt: MTG MXP MCP ] | MPR MOF MXN MBG MIN MBH | p-ring [ deep n-well,
              n-well ring on vdd [ p-well pb: tap MBI MSW ] ] | out bar | p-ring [ CH ] |
    below the switch: the out bus (metal 2), inside the isolated well.

Why so:
  * `out` never runs beside in, clk or bb: the switch's drain columns are strapped *down* to an out bus
    inside the isolated well, which goes right to the hold capacitor; every other net is strapped up to
    the channel. Only the switch's own gate fingers (held at 0 V in hold) lie between in and out.
  * The bootstrapped gate net is shielded above and below: its track is metal 3 between a vss metal-2
    band and a vss metal-4 plate; its metal-1 straps and gate heads lie under vss metal-2 plates; other
    nets' straps cross under the band, never under the gate track itself.
  * Three closed p-tap guard rings on vss: around the bt n-well (it swings 0 to 5.4 V every cycle),
    around the switch's deep-n-well isolation, and around the hold capacitor. Ring sides that metal-1
    straps cross carry tap and li only (still closed); the n-row's tap strip joins the first two.
  * The switch and its bulk switch MBI sit in a deep-n-well isolated p-well whose net is pb (labelled, so
    that it survives extraction for lab 4's measurements); the n-well ring and deep n-well are on vdd.
"""
import functools
from dataclasses import dataclass

from lodge.errors import LodgeError
from lodge.layout import draw
from lodge.layout.draw import (DEV_GAP, HEAD_GAP, HEAD_TOP, ISLAND, M3_SPACE, NDIFF_NWELL, NWELL_ENC, PTAP_NWELL,
                               SHIELD_MARGIN, STRAP, TAP_GAP, TAP_W, TRACK_PITCH, TRACK_W, VIA1, VIA1_PAD, VIA2)
from lodge.layout.geometry import Cell, um

SUBCKT = "sampler"
PORTS = ("in", "out", "clk", "clkb", "vdd", "vss")  # subcircuit order of lab 4's `sampler`
DNWELL_NET = "vdd"  # the deep n-well's net (the benches' pw2dn and ps2dn junctions): LVS checks the drawn one
GROUND = "vss"
BOOSTER_FINGER_UM = 4.0  # booster devices are cut into fingers at most this wide: a low, even row
# Row order (devices not named keep the schematic's order at the end of their group).
P_ORDER = ("MTG", "MXP", "MCP")
N_ORDER = ("MPR", "MOF", "MXN", "MBG", "MBH")
ISO_ORDER = ("MBI", "MIN", "MSW")  # MIN in the well too: its gate rides at Vin + Vgs (hand analysis 10)
CHECKS = {
    "ground": GROUND,
    "shield_net": "gate",
    # What a closed vss p-tap ring must hold: (name, net, layer). Layers are the rule check's names.
    "guard": [["hold capacitor", "out", "capm"], ["switch", "out", "nsd"], ["bt n-well", "bt", "nwell"]],
}
BAND_LOW, BAND_HOLE, BAND_HIGH = 500, 800, 0  # vss band under the gate track: strip, island row, strip
GATE_W = 300  # gate track (metal 3, minimum width: every fF to vss on the gate divides the boost)
RING_GAP = 600  # hold capacitor's bottom plate to its guard ring
HUGE_M3 = 3000  # metal 3 this wide (and tall) is "huge" to the kit's deck: 0.4 spacing to other metal 3 (m3.3c/d)


@dataclass
class Built:
    """The drawn cell plus what the flow, the checks and the LVS schematic need to know about it."""
    cell: Cell
    mims: dict  # name -> (W um, L um) as drawn
    devices: list
    inner: tuple  # inner node names lab 4's measure() reads: labelled so that they survive extraction
    wells: dict  # the isolation's junctions as drawn (um2, um): what the benches model (well_geometry)


def circuit_text(p: dict) -> str:
    from lodge.labs import lab4, lab7
    return lab4.LAB.sampler_text(lab7.LAB.circuit_params(p))


def schematic(p: dict) -> str:
    """The LVS schematic: lab 4's sampler subcircuit (what the benches simulate). Lab 4 draws both MIMs
    square; a lab-7 layout may give them another aspect ratio at the same capacitance, so the MIM lines
    take the W and L the aspect parameters ask for. Every other line is lab 4's text unchanged."""
    import re
    want = {"CB": ("c_boost_pf", "cb_aspect"), "CH": ("c_hold_pf", "ch_aspect")}
    out = []
    for line in circuit_text(p).splitlines():
        words = line.split()
        name = words[0][1:] if words and words[0].upper().startswith("X") else ""
        if name in want and p[want[name][1]] != 1:
            w, l_ = draw.mim_sides_um(p[want[name][0]], p[want[name][1]])
            line = re.sub(r"\bW=\S+", f"W={w}", line)
            line = re.sub(r"\bL=\S+", f"L={l_}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def devices(p: dict) -> list:
    """The schematic's transistors as drawn: the switch with the parameter file's finger count (refused, naming
    the file and the key, when its fingers would be narrower than the kit allows), booster devices in fingers
    of at most BOOSTER_FINGER_UM."""
    n, w = p["switch_fingers"], p["w_switch_um"]
    if draw.most_fingers(w, n) < n:
        raise LodgeError(f"{p.get('_source', 'parameters')}: key 'switch_fingers': {n} fingers of a {w:g} um "
                         f"switch (w_switch_um) are {w / n:.3g} um wide, below the kit's "
                         f"{draw.FINGER_MIN_NM / 1000:g} um: at most {draw.most_fingers(w, n)} at this width")
    devs = draw.devices_from_schematic(circuit_text(p), SUBCKT, {"MSW": p["switch_fingers"]}, BOOSTER_FINGER_UM)
    out = []
    for d in devs:
        if d.kind == "p" and d.b != "bt":
            raise LodgeError(f"{d.name}: well on {d.b}; the layout puts every pfet in the n-well on bt")
        out.append(d)
    return out


def _ordered(devs, order):
    rank = {n: k for k, n in enumerate(order)}
    return sorted(devs, key=lambda d: rank.get(d.name, len(order)))


class _Floorplan:
    def __init__(self, p: dict, junctions_only: bool = False):
        self.p, self.c = p, Cell(SUBCKT)
        self.junctions_only = junctions_only  # for a circuit lab's junction areas: no rule-check refusal
        self.gate_taps = []  # x of every gate-net metal-1 strap that ends on an island under the gate track
        self.gate_plates = []  # (x0, y0, x1) of vss metal-2 plates over gate-net heads and columns
        self.vss_taps = []  # x of every vss strap ending on the band
        self.crossings = []  # x of every other net's strap passing the gate track's height to the channel

    # ---- the channel ----
    def strap_up(self, net: str, x: int, y_from: int):
        if net == self.shield_net:
            self.c.add("metal1", x - STRAP // 2, y_from, x + STRAP // 2, self.gate_c + VIA1_PAD[1] // 2)
            self.gate_taps.append(x)
        elif net == GROUND:
            yv = self.band_y0 + BAND_LOW // 2
            self.c.add("metal1", x - STRAP // 2, y_from, x + STRAP // 2, yv + VIA1_PAD[1] // 2)
            self._via1(x, yv)
            self.vss_taps.append(x)
        else:
            self.ch.strap(net, x, y_from)
            self.crossings.append(x)

    def _via1(self, x, y):
        c = self.c
        c.add("metal1", x - VIA1_PAD[0] // 2, y - VIA1_PAD[1] // 2, x + VIA1_PAD[0] // 2, y + VIA1_PAD[1] // 2)
        c.add("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)

    def route_fet(self, f: draw.FetDrawn, down: tuple = ()):
        """Strap every terminal of a drawn FET up to its net (columns on a net in `down` are left to the
        caller). Gate-net heads and columns get a vss metal-2 plate over them (the shield above)."""
        for gx, gx0, gx1 in f.heads:
            self.strap_up(f.dev.g, gx, f.y_top + HEAD_GAP - 60)
            if f.dev.g == self.shield_net:
                self.gate_plates.append((gx0 - SHIELD_MARGIN, f.y_top - 100, gx1 + SHIELD_MARGIN))
        for cx, net in f.columns:
            if net in down:
                continue
            self.strap_up(net, cx, f.y_bot + 30)
            if net == self.shield_net:
                self.gate_plates.append((cx - STRAP // 2 - SHIELD_MARGIN, f.y_bot - SHIELD_MARGIN,
                                         cx + STRAP // 2 + SHIELD_MARGIN))

    # ---- the whole cell ----
    def build(self) -> Built:
        p, c = self.p, self.c
        self.shield_net = CHECKS["shield_net"]
        devs = devices(p)
        pdevs = _ordered([d for d in devs if d.kind == "p"], P_ORDER)
        ndevs = _ordered([d for d in devs if d.kind == "n" and d.b == GROUND], N_ORDER)
        isodevs = _ordered([d for d in devs if d.kind == "n" and d.b != GROUND], ISO_ORDER)
        if not isodevs or isodevs[-1].name != "MSW":
            raise LodgeError("the switch MSW must have its bulk in the isolated p-well (not on vss)")
        well_net = isodevs[-1].b  # pb, or in when the bulk is tied to the input (a planted design error)
        tied = well_net != "pb"

        # ---- heights (diffusion tops at y = 0) ----
        y_top = 0
        heads = y_top + HEAD_TOP
        iso_in_y1 = heads + 300  # isolated p-well's inner top edge
        iso_ring_y1 = iso_in_y1 + draw.DNW_IN + draw.DNW_OUT + PTAP_NWELL + TAP_W
        self.band_y0 = iso_ring_y1 + 400
        band_y1 = self.band_y0 + BAND_LOW + BAND_HOLE + BAND_HIGH
        self.gate_c = self.band_y0 + BAND_LOW + BAND_HOLE // 2
        nets = ["in"] + ([] if tied else ["pb"]) + \
            ["bb", "x", "n1", "bt", "clk", "clkb", "vdd"]
        self.ch = draw.Channel(c, band_y1 + 400, nets)
        msw = isodevs[-1]
        # below the switch: a vss bar (metal 2) holding the lines over its gate fingers, then the out bus
        y_vss_bar = y_top - max(d.w_finger_nm for d in isodevs) - draw.ENDCAP - 350
        y_bus = y_vss_bar - 850
        iso_in_y0 = y_bus - ISLAND // 2 - 500

        # ---- x: CB first (its extension and bt bar face the row), placed vertically at the end ----
        cb_w, cb_l = draw.checked_mim_sides(p["c_boost_pf"], p["cb_aspect"], p["_source"], "c_boost_pf", "cb_aspect")
        ch_w, ch_l = draw.checked_mim_sides(p["c_hold_pf"], p["ch_aspect"], p["_source"], "c_hold_pf", "ch_aspect")
        cb_x1 = um(cb_w) + 2 * draw.MIM_M3_ENC + draw.MIM_EXT
        bt_bar_x0 = cb_x1 + M3_SPACE

        # ---- p-row in the bt n-well, inside its guard ring ----
        ring1_x0 = bt_bar_x0 + 600 + M3_SPACE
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
        # A short n-tap under the bt strap holds the well (latch-up LU.3: p diffusion within 15 um of a tap).
        draw.tap_strip(c, "n", nw_x0 + NWELL_ENC, ntap_y0, x_bt_strap + STRAP, ntap_y0 + TAP_W)
        self.strap_up("bt", x_bt_strap, ntap_y0 + 30)
        ring1 = (ring1_x0, nw_y0 - PTAP_NWELL - TAP_W, nw_x1 + PTAP_NWELL + TAP_W, iso_in_y1 + TAP_W)
        draw.ring(c, "p", *ring1, metal_sides=("bottom", "left", "right"))
        # tie the ring to vss: a strap up from its right side
        self.strap_up(GROUND, ring1[2] - TAP_W // 2, ring1[3] - TAP_W)

        # ---- n-row in the substrate ----
        x = ring1[2] + TAP_GAP
        for d in ndevs:
            self.route_fet(draw.fet(c, d, x, y_top))
            x += d.width_nm() + DEV_GAP
        n_x1 = x - DEV_GAP

        # ---- the isolated p-well: pb tap, MBI (drain column first, next to the tap), MSW ----
        ring2_x0 = n_x1 + TAP_GAP
        iso_in_x0 = ring2_x0 + TAP_W + PTAP_NWELL + draw.DNW_OUT + draw.DNW_IN
        tap_x0 = iso_in_x0 + PTAP_NWELL
        tap_top = y_top
        draw.tap_strip(c, "p", tap_x0, iso_in_y0 + PTAP_NWELL, tap_x0 + TAP_W, tap_top)
        self.strap_up(well_net, tap_x0 + TAP_W // 2, tap_top - 400)
        x = tap_x0 + TAP_W + TAP_GAP
        drawn = {}
        for d in isodevs:
            drawn[d.name] = draw.fet(c, d, x, y_top, source_first=d.name != "MBI", finger_lines=d.name == "MSW")
            self.route_fet(drawn[d.name], down=("out",) if d.name == "MSW" else ())
            x += d.width_nm() + DEV_GAP
        msw_f = drawn["MSW"]
        if not self.junctions_only:
            draw.check_tap_reach(p["_source"], "'switch_fingers', 'l_switch_um'", ", ".join(drawn), tap_x0 + TAP_W,
                                 max(f.x1 for f in drawn.values()))
        iso_in_x1 = msw_f.x1 + NDIFF_NWELL
        iso = draw.deep_nwell(c, iso_in_x0, iso_in_y0, iso_in_x1, iso_in_y1, metal_sides=("bottom", "left", "right"))
        wells = _junctions(iso)
        ring2 = (ring2_x0, iso.outer[1] - PTAP_NWELL - TAP_W, iso.outer[2] + PTAP_NWELL + TAP_W,
                 iso.outer[3] + PTAP_NWELL + TAP_W)
        draw.ring(c, "p", *ring2, metal_sides=("bottom", "left", "right"))
        # the n-well ring and deep n-well on vdd: a strap up from the tap ring's left side
        self.strap_up("vdd", iso.dnwell[0], iso.dnwell[3] - 600)
        # the n-row's substrate tap strip joins the two rings (and so ties the switch's ring to vss)
        strip_y0 = y_top - max(d.w_finger_nm for d in ndevs) - TAP_GAP - TAP_W
        draw.tap_strip(c, "p", ring1[2] - TAP_W, strip_y0, ring2[0] + TAP_W, strip_y0 + TAP_W,
                       contacts=(ring1[2] + 200, ring2[0] - 200))

        # out: the switch's drain columns strapped down to the out bus, which runs right to the hold capacitor
        out_x = [cx for cx, net in msw_f.columns if net == "out"]
        for cx in out_x:
            c.add("metal1", cx - STRAP // 2, y_bus, cx + STRAP // 2, msw_f.y_bot + 30)
            self._via1(cx, y_bus)
        # the vss lines over the switch's gate fingers (between its in and out columns) down to a vss bar,
        # which runs left to the switch's guard ring
        for gx in msw_f.lines:
            c.add("metal1", gx - STRAP // 2, y_vss_bar, gx + STRAP // 2, msw_f.y_bot)
            self._via1(gx, y_vss_bar)
        xr = ring2[0] + TAP_W // 2
        c.add("metal2", xr - ISLAND // 2, y_vss_bar - ISLAND // 2, max(msw_f.lines) + TRACK_PITCH // 2,
              y_vss_bar + ISLAND // 2)
        self._via1(xr, y_vss_bar)
        bar_x0 = ring2[2] + M3_SPACE
        bus = c.add("metal2", min(out_x) - TRACK_PITCH // 2, y_bus - ISLAND // 2, bar_x0 + 600, y_bus + ISLAND // 2)


        # ---- capacitors: CH right of the out bar in its guard ring, CB at the left ----
        cell_y0 = min(ring2[1], ring1[1])
        cell_y1 = self.ch.top
        yc = (cell_y0 + cell_y1) // 2
        ring3_x0 = bar_x0 + 600 + M3_SPACE
        plate_x0 = ring3_x0 + TAP_W + RING_GAP
        band_vy = self.band_y0 + BAND_LOW // 2
        # centred on the cell unless that leaves the vss band off its plate (a small or low capacitor, a
        # cell made tall by a wide switch)
        ch_yc = draw.mim_centre_reaching(yc, ch_l, band_vy)
        ch = draw.mim(c, ch_w, ch_l, plate_x0, ch_yc, band_vy, extension="left")
        draw.plate_link(c, bar_x0, y_bus, ch.top, ch_yc)
        r3 = (ring3_x0, ch.bottom.y0 - RING_GAP - TAP_W, ch.bottom.x1 + RING_GAP + TAP_W,
              ch.bottom.y1 + RING_GAP + TAP_W)
        draw.ring(c, "p", *r3)
        self._via1(r3[0] + TAP_W // 2, band_vy)  # the ring's tie to the vss band
        cb_yc = draw.mim_centre_reaching(yc, cb_l, self.ch.track_c("bb"))  # likewise onto the bb track
        cb = draw.mim(c, cb_w, cb_l, 0, cb_yc, self.ch.track_c("bb"), extension="right")
        self.ch.reach("bb", cb.via_x)
        draw.plate_link(c, bt_bar_x0, self.ch.track_c("bt"), cb.top, cb_yc, toward="left")
        self.ch.reach("bt", bt_bar_x0 + 300)

        # ---- the gate track (metal 3) on islands, the vss band under it, the shields over it ----
        gx0, gx1 = min(self.gate_taps) - TRACK_PITCH // 2, max(self.gate_taps) + TRACK_PITCH // 2
        gy0, gy1 = self.gate_c - GATE_W // 2, self.gate_c + GATE_W // 2
        c.add("metal3", gx0, gy0, gx1, gy1)
        hh = ISLAND // 2
        for x in self.gate_taps:
            self._via1(x, self.gate_c)
            c.add("metal2", x - hh, self.gate_c - hh, x + hh, self.gate_c + hh)
            c.add("via2", x - VIA2 // 2, self.gate_c - VIA2 // 2, x + VIA2 // 2, self.gate_c + VIA2 // 2)
            c.add("metal3", x - hh, self.gate_c - hh, x + hh, self.gate_c + hh)  # met3.4: via2 enclosure
        # vss band (metal 2): a strip along the channel's foot holding every vss strap's via1, and above it,
        # under the gate track, a vss patch over every other net's strap that passes there, clear of the
        # gate islands (metal-2 spacing 0.14; 0.2 kept). Only crossings need it: elsewhere nothing lies
        # under the track, and each extra um2 of vss under it is gate capacitance that divides the boost.
        tie_x = gx0 - 700  # where the shield above comes down to the band
        band_x0 = min(self.vss_taps + [tie_x]) - TRACK_PITCH // 2
        band_x1 = ch.via_x + TRACK_PITCH // 2
        by0, by1 = self.band_y0, band_y1
        hole_y1 = by0 + BAND_LOW + BAND_HOLE
        c.add("metal2", band_x0, by0, band_x1, by0 + BAND_LOW)
        keep_out = draw.merged_spans([(x - hh - 200, x + hh + 200) for x in self.gate_taps], 0)
        half = STRAP // 2 + SHIELD_MARGIN
        for a, b in draw.merged_spans([(x - half, x + half) for x in self.crossings + [tie_x]], 200):
            for a2, b2 in draw.subtract_spans((a, b), keep_out):
                if b2 - a2 >= 200:
                    c.add("metal2", a2, by0, b2, hole_y1)
        # metal-3 plates over the gate-net heads and columns, each down on the band by a via2
        # A plate 3 um wide or more (many gate heads side by side) is "huge" metal 3 (m3.3c/d): it keeps 0.4 from
        # the islands, so it stops 0.1 lower and its via2 sits lower on a metal-2 tab below the band.
        spans = draw.merged_spans([(a, b) for a, _, b in self.gate_plates], M3_SPACE)
        for a, b in spans:
            y0 = min(y for x0, y, x1 in self.gate_plates if x0 >= a and x1 <= b)
            huge = b - a >= HUGE_M3
            c.add("metal3", a, y0, b, by0 + (300 if huge else 400))  # 0.4 (huge) or 0.3 below the islands
            xv, yv = (a + b) // 2, by0 + (130 if huge else 190)  # via2 0.07 inside the plate's top (met3.4: 0.065)
            c.add("via2", xv - VIA2 // 2, yv - VIA2 // 2, xv + VIA2 // 2, yv + VIA2 // 2)
            if huge:
                c.add("metal2", xv - ISLAND // 2, by0 - 100, xv + ISLAND // 2, by0)
        # metal-5 plate over the gate track (nothing on metal 4 between), tied to the band by a via stack
        draw.via_stack(c, tie_x, self.gate_c, "metal2", "metal5")
        c.add("metal5", tie_x - 800, self.gate_c - 800, gx1 + SHIELD_MARGIN, self.gate_c + 800)

        # ---- tracks and labels ----
        spans = self.ch.draw()
        for net, (x0, _) in spans.items():
            if net in PORTS:
                c.label(net, "metal2", x0 + TRACK_W // 2, self.ch.track_c(net), port=PORTS.index(net) + 1,
                        half=TRACK_W // 2 - 10)
        for net in ("bb", "x", "n1", "bt", "pb"):
            if net in spans:  # inner node names: at the right end of their track
                c.label(net, "metal2", spans[net][1] - TRACK_W // 2, self.ch.track_c(net))
        c.label("out", "metal2", bus.x1 - 700, y_bus, port=PORTS.index("out") + 1, half=TRACK_W // 2 - 10)
        c.label(GROUND, "metal2", band_x0 + TRACK_W // 2, by0 + BAND_LOW // 2, port=PORTS.index(GROUND) + 1,
                half=TRACK_W // 2 - 10)
        c.label(self.shield_net, "metal3", gx1 - TRACK_W, self.gate_c)
        inner = ("gate", "bt", "bb", "x", "n1") + (() if tied else ("pb",))
        return Built(cell=c, mims={"CB": (cb.w_um, cb.l_um), "CH": (ch.w_um, ch.l_um)}, devices=devs, inner=inner,
                     wells=wells)


def _junctions(iso: draw.Isolation) -> dict:
    """Area and perimeter (um2, um) of the two junctions of the isolation Magic does not extract: the
    isolated p-well (its box) over the deep n-well, and the n-type region (deep n-well with its n-well ring,
    up to the ring's outer edge) over the substrate."""
    def box(b):
        w, h = (b[2] - b[0]) / 1000, (b[3] - b[1]) / 1000
        return round(w * h, 2), round(2 * (w + h), 2)
    pw_area, pw_perim = box(iso.inner)
    dnw_area, dnw_perim = box(iso.outer)
    return {"pw_area": pw_area, "pw_perim": pw_perim, "dnw_area": dnw_area, "dnw_perim": dnw_perim}


@functools.lru_cache(maxsize=64)
def _well_geometry(items: tuple) -> dict:
    return _Floorplan(dict(items), junctions_only=True).build().wells


def well_geometry(circuit_params: dict) -> dict:
    """The isolation's junctions for a lab-4 parameter file, from the layout this writer draws for it (its
    layout parameters at their defaults): pre- and post-layout benches model the same drawn junctions without
    running Magic. A lab-4 file has no layout key, so nothing in it may be refused here: the switch gets the
    default finger count or, for a switch too narrow for that, the most fingers the kit allows (one at
    0.42 um); the capacitors are drawn at the reference 0.5 pF (they lie outside the isolation and do not
    change it, and one too small for the kit's MIM is still a lab-4 design)."""
    from lodge.labs import lab7
    p = {k: v.get("default") for k, v in lab7.LAB.spec["params"].items()}
    p.update({k: v for k, v in circuit_params.items() if not k.startswith("_")})
    p.update(switch_fingers=draw.most_fingers(p["w_switch_um"], p["switch_fingers"]), c_boost_pf=0.5, c_hold_pf=0.5,
             cb_aspect=1, ch_aspect=1, _source="well_geometry")
    return dict(_well_geometry(tuple(sorted(p.items()))))


def build(params: dict) -> Built:
    """params: the validated lab-7 parameters (with '_source', the file name, for messages)."""
    return _Floorplan(params).build()
