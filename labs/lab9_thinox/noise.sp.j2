{#- Lab 9's kT/C noise deck (the bench "ktc_noise", stage 2 of a condition; lodge.labs.lab9). The same sampler
    X1 as lab 4's benches (the schematic, or the extracted netlist after layout, with the same junction
    lines), clocked by the same clock, at the DC input vcm, with a seeded white Gaussian noise source in series
    with its input: ngspice's transient devices make no noise. kn is written by Python from stage 1's static
    bench (lodge.labs.lab9.ktc_plan): the source's PWL, zero except in a window before each sampling edge,
    then the input offsets and the probe current with which the same deck measures the gain to the value
    read and the switch's small-signal Ron. -#}
{%- import 'common/devices.j2' as dev -%}
{%- import block_template as blk -%}
{{ dev.header(lab_title ~ ", condition " ~ corner ~ ", kT/C noise deck " ~ kn.index, pdk_lib, process, temp_c) }}
.param mc_mm_switch=0

{{ dev.accuracy(chgtol) }}

{% set junctions = blk.sampler_junctions(sz, well_geo) if (well_geo and blk.sampler_junctions is defined) else "" %}
{% if sampler_netlist is defined %}
* The sampler as extracted from layout, in place of the schematic (as in lab 4's benches).
{{ sampler_netlist | replace(".ends sampler", (junctions ~ "\n" if junctions else "") ~ ".ends sampler") }}
{% else %}
{{ blk.sampler(sz, junctions) if junctions else blk.sampler(sz) }}
{% endif %}

Vdd vdd 0 {{ vdd }}
Vss vss 0 0
{{ dev.clock("clk", "clk", 0, vdd, t.clk_delay_ns, p.clk_rise_ns, p.clk_fall_ns, t.track_ns, t.period_ns) }}
{{ dev.clock("clkb", "clkb", vdd, 0, t.clk_delay_ns, p.clk_rise_ns, p.clk_fall_ns, t.track_ns, t.period_ns) }}
Vdc dc 0 DC {{ vcm }}
{% if kn.reads is defined %}
* White Gaussian noise, seed {{ kn.seed }} (numpy default_rng): {{ kn.windows }} windows of {{ kn.steps }} steps of
* {{ "%.4f" | format(kn.nt_ps) }} ps, rms {{ "%.5f" | format(kn.na_mv) }} mV: density 4 k T Ron at this condition's
* temperature, with Ron = {{ "%.3f" | format(kn.ron_ohm) }} ohm, the static bench's at {{ vcm }} V. {{ kn.per_window }} reads a
* window, the last at the start of the sampling edge. After the last window the same deck measures the gain
* to the value read (the input at -{{ kn.gain_mv }} mV in period {{ kn.gain_periods[0] }}, +{{ kn.gain_mv }} mV in period {{ kn.gain_periods[1] }})
* and the switch's small-signal Ron at the level ({{ kn.probe_ua }} uA drawn from the hold node in the track
* phase of period {{ kn.probe_periods[0] }}, -{{ kn.probe_ua }} uA in period {{ kn.probe_periods[1] }}).
{% else %}
* The noise source is not sized (the report says why): one period without noise.
{% endif %}
Vgain ofs dc PWL{{ kn.gain_pwl }}
Vnoise in ofs PWL{{ kn.pwl }}
X1 in out clk clkb vdd vss sampler
Iprobe out 0 PWL{{ kn.probe_pwl }}

.control
save v(out) v(clk)
tran 1n {{ kn.tstop_ns }}n 0 {{ kn.max_step_ns }}n
write ktc_{{ kn.index }}.raw v(out) v(clk)
.endc
.end
