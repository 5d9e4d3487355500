{#- The bootstrapped 3.3 V sampler with a switched bulk: the schematic every lab-4 bench simulates and that the
    layout (lab 7) is checked against in LVS. Transistor level: thick-oxide devices and MIM capacitors only.

    in ──MSW── out ──┤CH├── vss        track (clk high): gate = Vin + VDD·Cb/(Cb+Cpar), pb = Vin
          │gate  │b = pb               hold  (clk low):  gate = 0, pb = 0
    MSW, MBI and MIN sit in one isolated p-well (net pb) inside a deep n-well tied to vdd (with its n-well
    ring). MBI (gate = gate) ties the well to `in` while the switch conducts, so the switch's Vsb = 0 and
    its Vth does not move with the signal (body effect removed: Ron flat). MBH (clkb, in the substrate)
    pulls the well to 0 V in hold, below every n+ diffusion in it (in, out, bb >= 0.5 V / 0 V): no well
    junction forward-biases while `in` moves during hold. MBI is long (L 2) so that pb never charges ahead
    of `out` at the start of track, and MBH wide (W 16) so that pb falls before bb at the start of hold
    (docs/hand-analysis.md section 10).
    Booster: boost capacitor CB between bt (top, capm) and bb (bottom, met3).
      hold:  MCP (pfet, gate = gate = 0) charges bt to VDD; MBG (clkb) holds bb at 0;
             MXP (pfet, gate = gate = 0) ties x to bt, so MTG is off.
      track: MXN (clk) pulls x down to bb, MTG (pfet) connects bt to gate; gate rises, MIN
             (gate = gate) connects bb to in, and bt rides at Vin + VDD.
      MPR (gate at VDD) shares the drop from the boosted gate to ground with MOF (oxide protection).
    MIN is in the isolated well too: its gate rides at Vin + Vgs, and on the grounded substrate its
    gate-to-bulk would reach 2.5 V + 0.88 VDD = 5.7 V at VDD = 3.6 V; on pb it sees Vgs only.
    The n-wells of the three pfets sit on bt, the highest node of the cell in track; at the start of hold bt
    dips below vdd and MCP's vdd source forward-biases its well (0.56 V worst; spec/unmet.yaml). -#}
{%- import 'common/devices.j2' as dev -%}

{#- The switch and its booster for given node names. `sfx` is appended to every instance name and to the
    internal nets (gate, bt, bb, x, n1, pb) so that two copies can sit in one subcircuit (the fully
    differential bottom-plate sampler of lab 8) without copying this text. sz (um): w_switch, l_switch, w_mbi,
    l_mbi, w_mbh, l_mbh, w_min, w_mbg, w_mcp, w_mtg, w_mxp, w_mxn, w_mpr, w_mof, cb_side. -#}
{%- macro bootstrapped_switch(sfx, vin, vout, clk, clkb, vdd, vss, sz) -%}
{%- set gate, bt, bb, x, n1 = "gate" ~ sfx, "bt" ~ sfx, "bb" ~ sfx, "x" ~ sfx, "n1" ~ sfx -%}
{%- set pb = "pb" ~ sfx -%}
{{ dev.nfet("MSW" ~ sfx, vout, gate, vin, pb, sz.w_switch, sz.l_switch) }}
{{ dev.nfet("MBI" ~ sfx, pb, gate, vin, pb, sz.w_mbi, sz.l_mbi) }}
{{ dev.nfet("MBH" ~ sfx, pb, clkb, vss, vss, sz.w_mbh, sz.l_mbh) }}
{{ dev.nfet("MIN" ~ sfx, bb, gate, vin, pb, sz.w_min, 0.5) }}
{{ dev.nfet("MBG" ~ sfx, bb, clkb, vss, vss, sz.w_mbg, 0.5) }}
{{ dev.pfet("MCP" ~ sfx, bt, gate, vdd, bt, sz.w_mcp, 0.5) }}
{{ dev.pfet("MTG" ~ sfx, gate, x, bt, bt, sz.w_mtg, 0.5) }}
{{ dev.pfet("MXP" ~ sfx, x, gate, bt, bt, sz.w_mxp, 0.5) }}
{{ dev.nfet("MXN" ~ sfx, x, clk, bb, vss, sz.w_mxn, 0.5) }}
{{ dev.nfet("MPR" ~ sfx, gate, vdd, n1, vss, sz.w_mpr, 0.5) }}
{{ dev.nfet("MOF" ~ sfx, n1, clkb, vss, vss, sz.w_mof, 0.5) }}
{{ dev.mim("CB" ~ sfx, bt, bb, sz.cb_side, sz.cb_side) }}
{%- endmacro -%}

{#- The junctions of the isolation that Magic does not extract: isolated p-well to deep n-well, and deep
    n-well to substrate, with the deep n-well on vdd. The benches insert these lines into the subcircuit
    (schematic or extracted) before `.ends`; the LVS schematic leaves them out. geo: pw_area, pw_perim,
    dnw_area, dnw_perim (um2, um), computed from the drawn layout (layout.py well_geometry). The model
    names are the kit's diode subcircuits (lodge.models corrects their rs/ik units: hand analysis
    section 11). `well` names the isolated p-well's net (default pb + sfx). -#}
{%- macro well_junctions(sfx, vdd, vss, geo, pw2dn_model, ps2dn_model, well=none) -%}
XDPW{{ sfx }} {{ well if well else "pb" ~ sfx }} {{ vdd }} {{ pw2dn_model }} area={{ geo.pw_area }} perim={{ geo.pw_perim }}
XDNW{{ sfx }} {{ vss }} {{ vdd }} {{ ps2dn_model }} area={{ geo.dnw_area }} perim={{ geo.dnw_perim }}
{%- endmacro -%}

{#- The block's kit diode models for well_junctions. -#}
{%- set PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn" -%}
{%- set PS2DN = "sky130_fd_pr__model__parasitic__diode_ps2dn" -%}

{#- The bench's junction lines for the sampler (macro `sampler`): geo as well_junctions. -#}
{%- macro sampler_junctions(sz, geo) -%}
{{ well_junctions("", "vdd", "vss", geo, PW2DN, PS2DN) }}
{%- endmacro -%}

{#- sz: lodge.blocks.Block.sizes (block.yaml's fixed sizes, the parameter file, the MIM sides); extra: lines
    the bench adds inside the subcircuit (the well junctions), none for LVS. -#}
{%- macro sampler(sz, extra="") -%}
{%- set s = dict(sz, w_switch=sz.w_switch_um, l_switch=sz.l_switch_um, cb_side=sz.c_boost_side_um) -%}
.subckt sampler in out clk clkb vdd vss
{{ bootstrapped_switch("", "in", "out", "clk", "clkb", "vdd", "vss", s) }}
{{ dev.mim("CH", "out", "vss", sz.c_hold_side_um, sz.c_hold_side_um) }}
{% if extra %}
{{ extra }}
{% endif %}
.ends sampler
{%- endmacro -%}
