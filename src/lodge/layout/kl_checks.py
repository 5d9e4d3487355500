# Run inside KLayout (klayout -b -r kl_checks.py -rd gds=... -rd out=...), not imported by Python.
"""Rule-based checks that extraction cannot see, on the GDS itself, with KLayout's net tracer.

Connectivity comes from the layers (tap, licon, li, mcon, met1..met4, vias, MIM top plate) and the net
names from the text labels, so "tied to vss" means joined by metal to the vss label, not assumed.

guard ring: the hold capacitor is the MIM top plate (capm) on the net labelled `out`. A guard ring is a
  p-tap polygon on the vss net with a hole that holds the whole of that top plate: a closed ring. The
  figure is the number of such rings (a gap in the ring leaves no hole, so it counts 0).
shield: the bootstrapped gate net's wiring is its metal (met1, met2, met3; poly and li are the devices'
  own terminals). It is shielded where metal of the vss net lies directly above it on a higher metal
  layer. The figure is the shielded share of the wiring's area, in percent.
area: the bounding box of every shape of the top cell, um2.
"""
import json

import pya

ly = pya.Layout()
ly.read(gds)  # noqa: F821  (set by -rd)
top = ly.top_cell()
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))


def layer(ld, dt, name):
    return l2n.make_layer(ly.layer(ld, dt), name)


def texts(ld, dt, name):
    return l2n.make_text_layer(ly.layer(ld, dt), name)


tap, psdm, poly, licon = layer(65, 44, "tap"), layer(94, 20, "psdm"), layer(66, 20, "poly"), layer(66, 44, "licon")
li, mcon, m1, via1 = layer(67, 20, "li"), layer(67, 44, "mcon"), layer(68, 20, "m1"), layer(68, 44, "via1")
m2, via2, m3, via3 = layer(69, 20, "m2"), layer(69, 44, "via2"), layer(70, 20, "m3"), layer(70, 44, "via3")
m4, capm = layer(71, 20, "m4"), layer(89, 44, "capm")
ptap = tap & psdm
l2n.register(ptap, "ptap")
# A via3 inside a MIM top plate joins the top plate to met4 (Magic's mimcc); elsewhere it joins met3 to met4.
v3cap = via3 & capm
v3m3 = via3 - capm
l2n.register(v3cap, "v3cap")
l2n.register(v3m3, "v3m3")
for conductor in (ptap, poly, licon, li, mcon, m1, via1, m2, via2, m3, v3m3, v3cap, m4, capm):
    l2n.connect(conductor)  # shapes of one layer that touch or overlap are one piece
for a, b in ((ptap, licon), (poly, licon), (licon, li), (li, mcon), (mcon, m1), (m1, via1), (via1, m2),
             (m2, via2), (via2, m3), (m3, v3m3), (v3m3, m4), (capm, v3cap), (v3cap, m4)):
    l2n.connect(a, b)
for metal, (ld, name) in ((li, (67, "li_t")), (m1, (68, "m1_t")), (m2, (69, "m2_t")), (m3, (70, "m3_t")),
                          (m4, (71, "m4_t"))):
    l2n.connect(metal, texts(ld, 5, name))
    l2n.connect(metal, texts(ld, 16, name + "p"))
l2n.extract_netlist()
circuit = l2n.netlist().circuit_by_name(top.name)
result = {"notes": []}


def net(name):
    """The net carrying label `name`; KLayout names a net with several labels "a,b" (a short)."""
    found = [n for n in (circuit.each_net() if circuit else []) if name in (n.name or "").split(",")]
    if not found:
        result["notes"].append(f"no net labelled {name}")
        return None
    if "," in found[0].name:
        result["notes"].append(f"net {found[0].name} carries more than one label")
    return found[0]


def shapes(n, region):
    return l2n.shapes_of_net(n, region, True) if n is not None else pya.Region()


um2 = ly.dbu * ly.dbu
vss, out, gate = net("vss"), net("out"), net("gate")

# ---- guard ring ----
hold = shapes(out, capm).merged()
rings = 0
if hold.is_empty():
    result["notes"].append("no MIM top plate on net out (hold capacitor not found)")
else:
    for poly_ in shapes(vss, ptap).merged().each():
        holes = pya.Region()
        for h in range(poly_.holes()):
            holes.insert(pya.Polygon(list(poly_.each_point_hole(h))))
        if not holes.is_empty() and (hold - holes).is_empty():
            rings += 1
result["guard_rings"] = rings

# ---- shield ----
metals = [m1, m2, m3, m4]
wiring, covered = 0.0, 0.0
for i, metal in enumerate(metals[:-1]):
    g = shapes(gate, metal).merged()
    if g.is_empty():
        continue
    above = pya.Region()
    for upper in metals[i + 1:]:
        above += shapes(vss, upper)
    wiring += g.area() * um2
    covered += (g & above.merged()).area() * um2
result["gate_wiring_um2"] = wiring
result["gate_shielded_um2"] = covered
result["shield_pct"] = 100.0 * covered / wiring if wiring > 0 else None
if gate is not None and wiring == 0:
    result["notes"].append("the gate net has no metal wiring")

box = top.dbbox()
result["bbox_um"] = [box.left, box.bottom, box.right, box.top]
result["area_um2"] = box.width() * box.height()
with open(out_json, "w") as fh:  # noqa: F821  (set by -rd)
    json.dump(result, fh, indent=1)
