{%- import 'common/devices.j2' as dev -%}
{%- import block_template as blk -%}
{{ dev.header(lab_title ~ ", condition " ~ corner, pdk_lib, process, temp_c) }}
* Mismatch off for the nominal benches; `alterparam mc_mm_switch=1` turns it on for the Monte Carlo seeds
* (every section of the kit's library reads MC_MM_SWITCH; the _mm sections only preset it to 1).
.param mc_mm_switch=0

{{ dev.accuracy(chgtol) }}

{% set junctions = blk.sampler_junctions(sz, well_geo) if (well_geo and blk.sampler_junctions is defined) else "" %}
{% if junctions %}
* The wells' junctions (isolated p-wells to the deep n-well, the deep n-well to the substrate, n-wells),
* which Magic extracts only as capacitance: the kit's diode cards (units corrected, docs/hand-analysis.md
* section 11), areas and perimeters of the drawn layout (the block's layout writer), the same lines before
* and after layout. LVS sees none.
{% endif %}
{% if sampler_netlist is defined %}
* The sampler as extracted from layout (lab 7), in place of the schematic.
{{ sampler_netlist | replace(".ends sampler", (junctions ~ "\n" if junctions else "") ~ ".ends sampler") }}
{% else %}
{{ blk.sampler(sz, junctions) if junctions else blk.sampler(sz) }}
{% endif %}

* One sampler (X1), four benches. The input is the series sum of a sine (FFT, feedthrough), a staircase
* (static bench) and the Monte Carlo staircase; the parameters below switch each off, and `reset` re-reads
* the circuit from memory (not the models) between the runs. swing is the clocks' swing: 0 holds the
* sampler in hold from t = 0 (feedthrough bench; its operating point has the boost capacitor charged).
* X2 is the Monte Carlo pair's second half, on the same input as X1: clocked only in the Monte Carlo
* (pair = 1), held in hold otherwise, where it costs the simulator next to nothing.
.param amp=0 vofs=0 stair=1 probe=1 mc=0 swing={{ vdd }} pair=0
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
{{ dev.clock("clk", "clk", 0, "{swing}", t.clk_delay_ns, p.clk_rise_ns, p.clk_fall_ns, t.track_ns, t.period_ns) }}
{{ dev.clock("clkb", "clkb", vdd, "{" ~ vdd ~ "-swing}", t.clk_delay_ns, p.clk_rise_ns, p.clk_fall_ns, t.track_ns, t.period_ns) }}
Vsine in stair SIN({vofs} {amp} {{ fin_hz }})
Vstair stair mcs PWL({% for tv in stair_pwl %}{{ tv[0] }}n {stair*{{ tv[1] }}} {% endfor %})
Vmcs mcs 0 PWL({% for tv in mc_pwl %}{{ tv[0] }}n {mc*{{ tv[1] }}} {% endfor %})
* Ron probe: a current drawn from the hold node late in the track phase of each level period.
Iprobe out 0 PWL({% for tv in probe_pwl %}{{ tv[0] }}n {probe*{{ tv[1] }}} {% endfor %})
X1 in out clk clkb vdd vss sampler
{{ dev.clock("clk2", "clk2", 0, "{" ~ vdd ~ "*pair}", t.clk_delay_ns, p.clk_rise_ns, p.clk_fall_ns, t.track_ns, t.period_ns) }}
{{ dev.clock("clkb2", "clkb2", vdd, "{" ~ vdd ~ "*(1-pair)}", t.clk_delay_ns, p.clk_rise_ns, p.clk_fall_ns, t.track_ns, t.period_ns) }}
X2 in outm clk2 clkb2 vdd vss sampler

.control
{% if "static" in benches %}
alterparam amp=0
alterparam vofs=0
alterparam stair=1
alterparam probe=1
alterparam swing={{ vdd }}
reset
tran {{ tran_step_ns }}n {{ static_stop_ns }}n 0 {{ max_step_ns }}n
write static.raw {{ saved }}
{% endif %}
{% if "fft" in benches %}
alterparam amp={{ amp }}
alterparam vofs={{ vcm }}
alterparam stair=0
alterparam probe=0
alterparam swing={{ vdd }}
reset
tran {{ tran_step_ns }}n {{ fft_stop_ns }}n 0 {{ max_step_ns }}n
write fft.raw {{ saved }}
{% endif %}
{% if "feedthrough" in benches %}
alterparam amp={{ amp }}
alterparam vofs={{ vcm }}
alterparam stair=0
alterparam probe=0
alterparam swing=0
reset
tran {{ tran_step_ns }}n {{ feedthrough_stop_ns }}n 0 {{ max_step_ns }}n
write feedthrough.raw {{ saved }}
{% endif %}
{% if "montecarlo" in benches %}
alterparam amp=0
alterparam vofs=0
alterparam stair=0
alterparam probe=0
alterparam mc=1
alterparam pair=1
alterparam swing={{ vdd }}
alterparam mc_mm_switch=1
{% for seed in seeds %}
setseed {{ seed }}
mc_source
tran {{ tran_step_ns }}n {{ mc_stop_ns }}n 0 {{ max_step_ns }}n
write mc_{{ seed }}.raw v(in) v(out) v(outm)
{% endfor %}
{% endif %}
.endc
.end
