{#- The 1.8 V thin-oxide bootstrapped sampler (issue 11): the schematic every lab-9 bench simulates and that
    layout (lab9_layout) is checked against in LVS. nfet/pfet_01v8 and cap_mim_m3_1 only; the same ports
    as the 3.3 V block, so lab 4's benches serve both: `sampler in out clk clkb vdd vss`.

    in ──MSW── out ──┤CH├── vss       track (clk high): gate = Vin + Vcb, MSW's well pb = Vin
         │gate, well pb              hold  (clk low):  gate = 0, pb = 0

    Three isolated p-wells inside one deep n-well (on vdd); every other nfet sits in the substrate (vss):
      pb  MSW, MBI   MBI (gate = gate) ties pb to in in track; MBH (clkb) pulls pb to 0 in hold. MSW's
                     gate-to-bulk stays at Vcb and its Vth does not move with Vin (Ron flat); in hold pb
                     sits below every n+ diffusion in it. MBI is long: pb must rise neither ahead of out
                     (pb-to-out junction forward) nor far behind the gate (MSW gate-to-bulk stress).
      bb  MIN, MXI   the well is the boost capacitor's bottom plate itself: MIN's drain is bb, so a well on
                     pb would forward-bias when MBG pulls bb to 0 while pb is still at Vin.
      n1  MPR        the protection device without body effect (below).
    Boost capacitor CB between bt (top) and bb (bottom); MCP's source (vdd) sits in bt's n-well, so bt
    must never fall more than 0.1 V below vdd. Every device below is ordered so that it does not:
      hold:  MCP (pfet, gate = 0) charges bt to VDD; MBG pulls bb to 0; MXP ties x to bt: MTG off.
      track: MXN starts x down to bb, MXI (gate = gate) finishes it to bb = Vin, so MTG's |Vgs| = Vcb (with
             MXN alone x stops at VDD - Vth and MTG sees up to 2 V); MTG (small: a slow gate rise that out
             follows, so MSW's Vgd stays within the rating) connects bt to the gate; MIN lifts bb to Vin and
             bt rides at Vin + Vcb.
    Gate pull-down: MPR (gate at VDD) protects MOF. At the start of track n1 is precharged in two steps:
    MNN (nfet, clk) lifts it to VDD - Vth at the pace of the other nfets, and through MPR the gate with it;
    MNP (pfet, clkb, long) then tops n1 up to VDD, so MPR's Vds in track is gate - VDD, not gate - (VDD -
    Vth). A pfet alone (the first design) raced ahead of the extracted gate at the cold corners (worst sf:
    fast pfets, slow nfets) and forward-biased MPR's drain junction in the n1 well (hand analysis
    section 13.4).
    The order of the clock edges inside the booster (hand analysis section 13.8):
      start of track: MXN is gated by n1, not by clk, so x falls only once the gate has been precharged and
             MXP (gate = gate) has let go: with MXN on clk the two conducted together and ran half the lost
             boost from bt straight into bb. MBG is driven by h, the inverter MHP/MHN of n1, so it keeps bb
             at 0 until n1 is up as well (MCP, still on, would pass any rise of bt on to vdd).
      start of hold: MXK (nfet, clkb) lifts x towards VDD - Vth at once, so MTG stops draining bt into the
             falling gate; MBG pulls bb down only after n1, and so the gate, has fallen and MCP is on.
    The pfets' n-well is bt, the highest node of the cell (MNP's and MHP's is vdd).

    Parameters: switch W/L and both capacitors from the parameter file; the booster from block.yaml.
    booster_topology 1 = the 3.3 V block's booster copied unchanged into thin oxide (its nine devices and
    widths at L 0.15, MIN and MPR in the substrate, MBG and MXN on the clocks, no MXI, MNN, MNP, MHP, MHN
    or MXK): a planted wrong answer.
    bulk_mode 1 = the switch's bulk on vss: a planted wrong answer (gate-to-bulk Vin + Vcb).
    The well junctions are the bench's, as in block bootstrap33: `sampler_junctions(sz, geo)` writes the
    drawn wells (geo: lodge.labs.lab9 well_geometry, from layout.py) as the kit's diodes, and the benches put
    them inside the subcircuit (`extra`), the schematic's or the extracted one alike, the same lines before
    and after layout; the LVS view has none (Magic extracts no diode device for them, only their capacitance,
    which the extracted netlist keeps beside the diodes). -#}
{%- import 'common/devices.j2' as dev -%}
{%- macro sampler_junctions(sz, geo) -%}
{% for j in geo %}
{{ dev.well_diode(j.name, j.anode, j.cathode, j.kind, j.area_um2, j.perim_um) }}
{% endfor %}
{%- endmacro -%}
{%- macro sampler(sz, extra="") -%}
.subckt sampler in out clk clkb vdd vss
{% if sz.bulk_mode == 0 %}
{{ dev.nfet01("MSW", "out", "gate", "in", "pb", sz.w_switch_um, sz.l_switch_um) }}
{{ dev.nfet01("MBI", "pb", "gate", "in", "pb", sz.w_bi, sz.l_bi) }}
{{ dev.nfet01("MBH", "pb", "clkb", "vss", "vss", sz.w_bh, sz.l_bh) }}
{% else %}
{{ dev.nfet01("MSW", "out", "gate", "in", "vss", sz.w_switch_um, sz.l_switch_um) }}
{% endif %}
{% if sz.booster_topology == 0 %}
{{ dev.nfet01("MIN", "bb", "gate", "in", "bb", sz.w_in, sz.l_in) }}
{{ dev.nfet01("MXI", "x", "gate", "bb", "bb", sz.w_xi, sz.l_xi) }}
{{ dev.nfet01("MBG", "bb", "h", "vss", "vss", sz.w_bg, sz.l_bg) }}
{{ dev.pfet01("MHP", "h", "n1", "vdd", "vdd", sz.w_hp, sz.l_hp) }}
{{ dev.nfet01("MHN", "h", "n1", "vss", "vss", sz.w_hn, sz.l_hn) }}
{{ dev.nfet01("MXK", "x", "clkb", "vdd", "vss", sz.w_xk, sz.l_xk) }}
{{ dev.pfet01("MCP", "bt", "gate", "vdd", "bt", sz.w_cp, sz.l_cp) }}
{{ dev.pfet01("MTG", "gate", "x", "bt", "bt", sz.w_tg, sz.l_tg) }}
{{ dev.pfet01("MXP", "x", "gate", "bt", "bt", sz.w_xp, sz.l_xp) }}
{{ dev.nfet01("MXN", "x", "n1", "bb", "vss", sz.w_xn, sz.l_xn) }}
{{ dev.nfet01("MPR", "gate", "vdd", "n1", "n1", sz.w_pr, sz.l_pr) }}
{{ dev.nfet01("MOF", "n1", "clkb", "vss", "vss", sz.w_of, sz.l_of) }}
{{ dev.nfet01("MNN", "n1", "clk", "vdd", "vss", sz.w_nn, sz.l_nn) }}
{{ dev.pfet01("MNP", "n1", "clkb", "vdd", "vdd", sz.w_np, sz.l_np) }}
{% else %}
{{ dev.nfet01("MIN", "bb", "gate", "in", "vss", 2.5, 0.15) }}
{{ dev.nfet01("MBG", "bb", "clkb", "vss", "vss", 4, 0.15) }}
{{ dev.pfet01("MCP", "bt", "gate", "vdd", "bt", 4, 0.15) }}
{{ dev.pfet01("MTG", "gate", "x", "bt", "bt", 8, 0.15) }}
{{ dev.pfet01("MXP", "x", "gate", "bt", "bt", 1, 0.15) }}
{{ dev.nfet01("MXN", "x", "clk", "bb", "vss", 4, 0.15) }}
{{ dev.nfet01("MPR", "gate", "vdd", "n1", "vss", 8, 0.15) }}
{{ dev.nfet01("MOF", "n1", "clkb", "vss", "vss", 8, 0.15) }}
{% endif %}
{{ dev.mim("CB", "bt", "bb", sz.c_boost_side_um, sz.c_boost_side_um) }}
{{ dev.mim("CH", "out", "vss", sz.c_hold_side_um, sz.c_hold_side_um) }}
{% if extra %}
{{ extra }}
{% endif %}
.ends sampler
{%- endmacro -%}
