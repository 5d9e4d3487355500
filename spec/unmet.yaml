# Figures of the specification, or of a block's spec, that are not yet met, and every row, block, bench or
# fault of the specification not yet built. One entry per figure, with the value measured and the work that
# should meet it. Nothing else may be skipped or eased: a figure leaves this list only when a measurement meets
# it. CI prints this list at the end of its summary, and `make release` refuses to tag while it holds an entry
# (lodge unmet --release). Format: tests/test_unmet.py.
#
# Fields: figure (row name), block (circuit or lab), specification (its own figure, as written),
# limit (what the specification asks, number and unit), measured (value(s) with condition and how measured),
# issue (the work that should meet it), note (optional). An entry whose rows are graded names them under
# `graded:` (labs, figures, and optionally vdd or conditions): CI then reports each such failing row as UNMET
# and fails on any failing row not listed, and on a listed row that passes. An entry of something not yet
# built says `built: false` instead.
- figure: nwell_forward_bias_v (booster n-well, bt)
  block: blocks/bootstrap33 (labs 4 and 7)
  specification: "<= 0.3 V junction forward bias of every isolated well"
  limit: {op: "<=", value: 0.3, unit: V}
  measured: >-
    0.433 to 0.561 V pre-layout at every one of the 45 PVT points (worst ff 3.6 V 125 C; lodge grade lab4
    tests/cases/lab4/reference.yaml, full form): MCP's p+ source at vdd in the n-well that is bt, at every
    start of hold (bt falls to k VDD + bb's undershoot before MCP recharges it); 0.516 to 0.657 V after R+C
    extraction (worst ff 3.6 V 125 C; lodge datasheet, blocks/bootstrap33/datasheet.md). Shown in lab 4's notes
    and the datasheet, not a graded row (no student parameter reaches it).
    An nfet charger with a capacitively kicked gate (tried earlier) brought it to 0.21-0.23 V but put
    5.42 V across the charger's oxide, forward-biased its own precharge well by 1.07 V and the isolated
    p-well by 0.54 V (docs/hand-analysis.md section 10.6): not adopted.
  issue: the open work on the booster's n-well (a charger in a switched isolated well, or a non-overlapping booster clock)
  note: >-
    The isolated p-well's own row (well_forward_bias_v) is graded: met before layout (0.239 V worst of 45), not
    after it (0.394-0.481 V read at MBI's extracted terminals; the entry post_well_forward_bias_v below).
  built: false  # measured and shown in lab 4's notes and the datasheet; no graded row yet
- figure: pedestal_mv (single-ended)
  block: blocks/bootstrap33 top-plate switch (labs 4 and 7)
  specification: "<= 1 LSB"
  limit: {op: "<=", value: 1.953, unit: mV}
  measured: >-
    Every one of the 45 PVT points fails, before and after layout (full form, `lodge datasheet --block
    bootstrap33`, blocks/bootstrap33/datasheet.md): before layout 39.3 to 48.0 mV (20-25 LSB; worst fs 3.6 V
    125 C, 48.04 mV at 2.5 V), the held value below the input at every level, -27.0 mV at 0.5 V to -48.0 mV at
    2.5 V; after R+C extraction 35.3 to 41.4 mV (worst ff 3.6 V 125 C, 41.38 mV). The signed values per level
    are in the row's detail (`lodge grade lab4 tests/cases/lab4/reference.yaml --short --feedback instructor`).
  issue: "the open issue on bootstrap33's forward-biased junction and its single-ended pedestal (no attempt yet)"
  note: >-
    Graded at the specification's definition (largest |held - input| over the DC levels) in labs 4 and 7, before
    and after layout; the curvature beside it (pedestal_nonlinearity_mv) passes. Met differentially by the
    bottom-plate block: lab 8's pedestal_diff_mv grades the whole differential pedestal at 1 LSB.
  graded:
    labs: [lab4, lab7]
    figures: [pedestal_mv, post_pedestal_mv]
- figure: pedestal_mv (single-ended, 1.8 V)
  block: blocks/thinox18 top-plate switch (labs 9 and 9_layout)
  specification: "<= 1 LSB"
  limit: {op: "<=", value: 0.977, unit: mV}
  measured: >-
    Every one of the 45 PVT points fails, before and after layout (full form, `lodge datasheet --block
    thinox18`, blocks/thinox18/datasheet.md): before layout 9.7 to 12.5 mV (10-13 LSB of this block; worst fs
    1.95 V 125 C, 12.53 mV), the held value below the input at every level (tt: -7.2 mV at 0.4 V to -11.2 mV at
    1.4 V); after R+C extraction 12.4 to 16.4 mV (worst fs 1.95 V 125 C, 16.42 mV). Signed values per level in
    the row's detail (`lodge grade lab9 tests/cases/lab9/reference.yaml --short --feedback instructor`).
  issue: "the open issue on thinox18 with margin after layout (the single-ended pedestal is listed there)"
  note: The curvature beside it (pedestal_nonlinearity_mv) passes.
  graded:
    labs: [lab9, lab9_layout]
    figures: [pedestal_mv, post_pedestal_mv]
- figure: area_um2 (whole block)
  block: blocks/bottomplate33 (lab 8 layout)
  specification: "<= 2500 um2 (switch plus capacitors)"
  limit: {op: "<=", value: 2500, unit: um2}
  measured: >-
    4312.5 um2 drawn (150.8 x 28.6 um bounding box, KLayout on the GDS; `lodge layout lab8
    tests/cases/lab8/reference.yaml --short`), 1.73 times the limit: two samplers, each with its boost and hold
    capacitors (0.5 pF each), its top-plate capacitor (0.25 pF), S2 and S3. The capacitors alone are about
    1250 um2 of MIM at 2 fF/um2 (2 x 1.25 pF), half the limit (hand analysis section 12.11).
  issue: "the open issue on bottomplate33 at 90 dB and inside 2500 um2"
  graded:
    labs: [lab8]
    figures: [area_um2]
- figure: shield_above_pct, shield_below_pct (shield of the bootstrapped gate net)
  block: blocks/bottomplate33 and blocks/thinox18 layouts (labs 8 and 9_layout)
  specification: "rule-based check that the shield of the bootstrapped gate net is present"
  limit: {op: ">=", value: 90, unit: "%"}
  measured: >-
    Not built as a graded row in labs 8 and 9_layout (lab 7 grades it). The layout flow measures it already:
    bottomplate33 gate_p shielded 0 % above, 95.64 % below; thinox18 gate 0.49 % above, 95.5 % below (blocks'
    datasheets, `lodge datasheet`): neither block draws a shield above its gate net.
  issue: "the open issues on layout checks from drawn connectivity and on gates proven at their edge"
  built: false
- figure: gate_stress_vgs_v, gate_stress_vgd_v, gate_stress_vgb_v, drain_stress_vds_v (at VDD = 1.95 V)
  block: blocks/thinox18 (labs 9 and 9_layout)
  specification: "every device within the rating at every PVT point (VDD 1.62 / 1.8 / 1.98 V)"
  limit: {op: "<=", value: 1.95, unit: V}
  measured: >-
    Reference, full form, 45 conditions (lodge datasheet --block thinox18, blocks/thinox18/datasheet.md): every
    point at VDD = 1.95 V fails, before layout 1.989-2.027 V, after R+C extraction 2.004-2.035 V (worst sf 1.95 V
    -40 C both; after layout the wells' junctions are the kit's diodes, as before layout); every point at 1.62
    and 1.80 V passes (worst 1.923 V before, 1.891 V after layout, read at the extracted devices' terminals). The worst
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
- figure: post_ron_variation_pct (1.8 V block after layout)
  block: blocks/thinox18 layout (lab 9_layout)
  specification: "<= 10 % over the input span"
  limit: {op: "<=", value: 10, unit: "%"}
  measured: >-
    Measured as the row defines it, with a 50 uA probe (it had been graded with lab 4's 100 uA: 9.55 % worst),
    and with the wells' junctions modelled as for block bootstrap33 (the kit's diodes at the drawn areas added
    to the extraction). Full form, 45 conditions (lodge datasheet --block thinox18, blocks/thinox18/datasheet.md):
    11.06 % at ff 1.62 V 125 C and 10.32 % at fs 1.62 V 125 C, every other condition passes; short form (lodge
    layout lab9 tests/cases/lab9_layout/reference.yaml --short) 11.05 % and 10.31 % there, 2.5 to 6.9 % at its
    other conditions. Before layout the row passes at every condition (8.44 % worst, ff 1.62 V 125 C).
  issue: "the open issue on thinox18 with margin after layout (the single-ended pedestal is listed there)"
  graded:
    labs: [lab9_layout]
    figures: [post_ron_variation_pct]
    conditions: [ff_1.62V_125C, fs_1.62V_125C]
- figure: post_sfdr_db (1.8 V block after layout)
  block: blocks/thinox18 layout (lab 9_layout)
  specification: ">= 66 dB, bootstrapped"
  limit: {op: ">=", value: 66, unit: dB}
  measured: >-
    With the wells' junctions modelled as for block bootstrap33 (the kit's diodes at the drawn areas added to
    the extraction; Magic's well capacitance alone had given 66.43 dB): 65.45 dB at fs 1.62 V 125 C in the full
    form (lodge datasheet --block thinox18), every other of the 45 conditions 66.6 dB or more (ff 1.62 V 125 C
    66.61 dB); 65.54 dB in the short form (lodge layout lab9 tests/cases/lab9_layout/reference.yaml --short).
    Before layout 73.35 dB worst.
  issue: "the open issue on thinox18 with margin after layout (the single-ended pedestal is listed there)"
  graded:
    labs: [lab9_layout]
    figures: [post_sfdr_db]
    conditions: [fs_1.62V_125C]
- figure: post_well_forward_bias_v (isolated p-well after layout, 3.3 V blocks)
  block: blocks/bootstrap33 and blocks/bottomplate33 layouts (labs 7 and 8)
  specification: "<= 0.3 V junction forward bias of every isolated well"
  limit: {op: "<=", value: 0.3, unit: V}
  measured: >-
    Read at the extracted devices' own terminals (every FET of the extraction): MBI's n+ source is on the well's
    metal and its body 1.47 kohm of well away (R pb.n3 pb.t4 in lab 7's extraction); at the start of hold MBH
    pulls the well's metal, and MBI's source with it, to 0 V at once, and the well under MBI follows through that
    resistance. Full form, 45 conditions (lodge datasheet --block bootstrap33 / bottomplate33, the blocks'
    datasheets): bootstrap33 0.394 to 0.481 V, bottomplate33 0.372 to 0.444 V (each side's MBI), every
    condition failing, worst sf 3.6 V -40 C for both. Short form at tt: lab 7 0.4408 V (`lodge layout lab7
    tests/cases/lab7/reference.yaml --short --corners tt`), lab 8 0.4073 V (`lodge layout lab8
    tests/cases/lab8/reference.yaml --short --corners tt`); read at the nets' label points the same runs gave
    0.2444 V and 0.2475 V (the earlier figures, 0.267 V and 0.233 V worst of 45). Before layout the row passes
    (0.239 V and 0.233 V worst): the schematic's MBI has its source and body on one node.
  issue: "the open issue on the isolated well's forward bias after layout (a p+ tap butted to MBI's source, or MBI's source off the well's metal; no attempt yet)"
  graded:
    labs: [lab7, lab8]
    figures: [post_well_forward_bias_v]
- figure: ci_wall_time_min (two cores)
  block: .ci/run (the whole CI, short form)
  specification: "CI ... ends within 60 minutes"
  limit: {op: "<=", value: 60, unit: min}
  measured: >-
    69.0 min (4140 s, 800 tests, CI: PASS) on two cores: `taskset -c 6,7 bash .ci/run` on a fresh clone of
    4e745f7 with an empty HOME, 2026-12-18 (a six-core run beside it on the other cores). On six cores 42.4 min
    (2545 s, 801 tests, 5fcdf84); on eight cores, before lab 8's independent benches, 39.0 min (2340 s, 727 tests). The
    growth is the post-layout benches of labs 7, 8 and 9_layout and the independent benches run on their
    extractions.
  issue: the open work on CI time on two cores (no attempt yet)
  built: false  # not a graded row: timed by hand (README, the CI times)
