{#- Lab 9 runs lab 4's benches unchanged: one bench serves both blocks (the block gives the schematic, the
    supply and the span; lodge.labs.lab4). The well junctions are the kit's diodes at the drawn well areas
    (blocks/thinox18/sampler.sp.j2 sampler_junctions), added inside the schematic and inside an extracted
    netlist (lab9_layout) alike, as for block bootstrap33: one junction model for both blocks.
    The kT/C noise deck (the bench "ktc_noise", a second stage sized from the static bench) is its own
    template, noise.sp.j2, with the same sampler; its digest is written after lab 4's benches so that the
    measurement cache, keyed on the first stage's decks, follows it too. -#}
{% if "ktc_noise" in benches %}
{% include noise_template %}
{% else %}
{% include "lab4_bootstrap/bench.sp.j2" %}
* Stage 2 of this condition, the kT/C noise deck, is written from {{ noise_template }} (sha256 {{ noise_template_sha256 }}).
{% endif %}
