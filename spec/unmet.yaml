# Figures of the brief, or of a block's spec, that are not yet met. One entry per figure, with the value
# measured and the issue that should meet it. Nothing else may be skipped or relaxed: a figure leaves this
# list only when a measurement meets it. CI prints this list at the end of its summary, and `make release`
# refuses to tag while it holds an entry (lodge unmet --release). Format: tests/test_unmet.py.
#
# Fields: figure (row name), block (circuit or lab), brief (the brief's own figure, as written),
# limit (what the brief asks, number and unit), measured (value(s) with condition and how measured),
# issue (the issue that should meet it), note (optional).
- figure: nwell_forward_bias_v (booster n-well, bt)
  block: blocks/bootstrap33 (labs 4 and 7)
  brief: "<= 0.3 V junction forward bias of every isolated well (issue 9)"
  limit: {op: "<=", value: 0.3, unit: V}
  measured: >-
    0.433 to 0.561 V pre-layout at every one of the 45 PVT points (worst ff 3.6 V 125 C; lodge grade lab4
    tests/cases/lab4/reference.yaml, full form): MCP's p+ source at vdd in the n-well that is bt, at every
    start of hold (bt falls to k VDD + bb's undershoot before MCP recharges it); 0.519 to 0.675 V after R+C
    extraction (worst ff 3.6 V 125 C; lodge datasheet, blocks/bootstrap33/datasheet.md). Shown in lab 4's notes
    and the datasheet, not a graded row (no student parameter reaches it).
    An nfet charger with a capacitively kicked gate (tried for issue 9) brought it to 0.21-0.23 V but put
    5.42 V across the charger's oxide, forward-biased its own precharge well by 1.07 V and the isolated
    p-well by 0.54 V (docs/hand-analysis.md section 10.6): not adopted.
  issue: issue-9 follow-up (a charger in a switched isolated well, or a non-overlapping booster clock)
  note: The isolated p-well's own row (well_forward_bias_v) is graded and met (0.239 V pre, 0.267 V post, worst of 45).
- figure: pedestal_mv (single-ended)
  block: blocks/bootstrap33 top-plate switch (labs 4 and 7)
  brief: "<= 1 LSB"
  limit: {op: "<=", value: 1.953, unit: mV}
  measured: >-
    -27 to -48 mV raw single-ended pedestal over 0.5-2.5 V (14-25 LSB, sloped with Vin; lodge grade lab4
    tests/cases/lab4/reference.yaml --short --feedback instructor, report notes: tt -30.1 to -43.6 mV,
    fs 3.6 V 125 C -33.0 to -48.0 mV); the frozen row grades only its departure from a straight line
    (0.09-0.25 mV short form).
  issue: issue-10 (fully differential bottom-plate sampler)
  note: >-
    Met by the bottom-plate block, not by this switch: lab 8's pedestal_diff_mv grades the whole differential
    pedestal at the brief's 1 LSB (every condition, before and after layout). The entry stays while the
    top-plate switch of labs 4 and 7 is graded on its curvature alone (issue 12: it belongs here until met).
- figure: gate_stress_vgs_v, gate_stress_vgd_v, gate_stress_vgb_v, drain_stress_vds_v (at VDD = 1.95 V)
  block: blocks/thinox18 (labs 9 and 9_layout)
  brief: "every device within the rating at every PVT point (VDD 1.62 / 1.8 / 1.98 V)"
  limit: {op: "<=", value: 1.95, unit: V}
  measured: >-
    Reference, full form, 45 conditions (lodge datasheet --block thinox18, blocks/thinox18/datasheet.md): every
    point at VDD = 1.95 V fails, before layout 1.989-2.027 V, after R+C extraction 2.014-2.052 V (worst sf 1.95 V
    -40 C both); every point at 1.62 and 1.80 V passes (worst 1.923 V before, 1.921 V after layout). The worst
    devices at 1.95 V (lodge grade lab9 tests/cases/lab9/reference.yaml --short --corners sf_1.95V_-40C
    --feedback instructor): MBI's gate-to-drain and MSW's gate-to-bulk, 2.027 V (the gate boosted by Vcb, about
    VDD, over pb, which follows a little behind at the start of track), and the rail-clocked MHN and MOF, 2.003 V
    (n1 53 mV above VDD after a clock edge). At 1.95 V the rating equals the supply, so a clock edge alone uses
    the whole figure and no circuit clocked from the rails meets it there; the kit's own inverter chain reaches
    2.07-2.18 V at 1.95 V and 2.04 V at 1.80 V at this bench's edges (hand analysis section 13.1). The brief's
    1.98 V is past it before any boosting. Graded, not relaxed. The booster's edge order (hand analysis 13.4),
    which met the pfet forward bias, raised these rows by up to 28 mV (they were 1.999-2.022 / 2.009-2.024 V).
  issue: "issue-11 (the block's top supply against the kit's rating; at 1.89 V the same rows read 1.929-1.971 V before layout at 7 cold and hot points, sf 1.89 V -40 C failing, so a lower top supply alone does not meet them either)"
  graded:
    labs: [lab9, lab9_layout]
    figures: [gate_stress_vgs_v, gate_stress_vgd_v, gate_stress_vgb_v, drain_stress_vds_v, post_gate_stress_vgs_v,
              post_gate_stress_vgd_v, post_gate_stress_vgb_v, post_drain_stress_vds_v]
    vdd: [1.95]
