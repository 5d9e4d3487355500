"""Every limit, condition set, Monte Carlo seed count, simulator option, extraction and DRC setting, held
against values written here by hand from "Sampling-switch lab set: specification" (its reference table: ten
bits, 2 V span, fs 10 MS/s) and the blocks' frozen design points (docs/hand-analysis.md). Nothing below is
read back from the files under test: an eased limit, a dropped corner or supply, fewer seeds, a looser
tolerance or a coarser extraction fails here, and changing one means changing this table on purpose, in
the same commit, with its reason."""
import re
import tempfile
from pathlib import Path

import pytest

from lodge import labs
from lodge.grade import bench_context
from lodge.layout import drc, pex, tools
from lodge.params import load_params
from lodge.paths import CASES
from lodge.render import render
from lodge.spec import load_reference, row_specs

# The specification's table: the limit each row must be graded at (no row eased).
SPECIFICATION = {"hold_cap": (">=", 13.0, "fF"), "settling": ("<=", 0.977, "mV"), "sfdr": (">=", 66.0, "dB"),
                 "pedestal": ("<=", 1.953, "mV"), "ron_variation": ("<=", 10.0, "%"),
                 "jitter_snr": ("<=", 1.0, "dB"), "area": ("<=", 2500.0, "um2")}

# 3.3 V rows of the specification's table, and the 1.8 V block's (10 bits over 1 V: LSB 0.977 mV, kT/C bound
# 52.1 fF, hand analysis section 13); the oxide ratings (5.0 V thick, 1.95 V thin: hand analysis 7 and 13.1).
LAB4_ROWS = {"sfdr_db": (">=", 66, "dB"), "ron_variation_pct": ("<=", 10, "%"), "settling_error_mv": ("<=", 0.977, "mV"),
             "pedestal_mv": ("<=", 1.953, "mV"), "pedestal_nonlinearity_mv": ("<=", 1.953, "mV"),
             "pedestal_mc_mean_3sigma_mv": ("<=", 1.953, "mV"), "gate_stress_vgs_v": ("<=", 5, "V"),
             "gate_stress_vgd_v": ("<=", 5, "V"), "gate_stress_vgb_v": ("<=", 5, "V"),
             "hold_feedthrough_mv": ("<=", 0.977, "mV"), "well_forward_bias_v": ("<=", 0.3, "V")}
LAB8_ROWS = {"sfdr_diff_db": (">=", 66, "dB"), "pedestal_diff_mv": ("<=", 1.953, "mV"),
             "pedestal_mc_mean_3sigma_mv": ("<=", 1.953, "mV"), "pedestal_cmrr_db": (">=", 26, "dB"),
             "settling_error_mv": ("<=", 0.977, "mV"), "gain_error_pct": ("<=", 1, "%"),
             "hold_feedthrough_mv": ("<=", 0.977, "mV"), "noise_c_equiv_ff": (">=", 26.06, "fF"),
             "gate_stress_v": ("<=", 5, "V"), "well_forward_bias_v": ("<=", 0.3, "V")}
LAB9_ROWS = {"sfdr_db": (">=", 66, "dB"), "ron_variation_pct": ("<=", 10, "%"), "settling_error_mv": ("<=", 0.488, "mV"),
             "pedestal_mv": ("<=", 0.977, "mV"), "pedestal_nonlinearity_mv": ("<=", 0.977, "mV"),
             "hold_feedthrough_mv": ("<=", 0.488, "mV"), "gate_stress_vgs_v": ("<=", 1.95, "V"),
             "gate_stress_vgd_v": ("<=", 1.95, "V"), "gate_stress_vgb_v": ("<=", 1.95, "V"),
             "drain_stress_vds_v": ("<=", 1.95, "V"), "hold_cap_ktc_ff": (">=", 52.1, "fF"),
             "well_forward_bias_v": ("<=", 0.3, "V"), "pfet_forward_bias_v": ("<=", 0.1, "V")}
DRC_LVS = {"drc_magic_errors": ("<=", 0, "errors"), "drc_klayout_errors": ("<=", 0, "errors"),
           "lvs_match": (">=", 1, "match"), "lvs_label_conflicts": ("<=", 0, "labels"), "area_um2": ("<=", 2500, "um2")}
POST = lambda rows: {f"post_{k}": v for k, v in rows.items()}  # noqa: E731

ROWS = {
    "lab1": {**{f"c_min_b{b}_vfs{v}": ("<=", 1, "%") for b in (8, 12, 14, 16, 20) for v in ("1", "0.5")},
             "c_min_b10_vfs2": ("<=", 1, "%"), "jitter_bound_b12_fs1mhz": ("<=", 1, "%"),
             "jitter_bound_b16_fs20mhz": ("<=", 1, "%"), "jitter_bound_b12_fs1ghz": ("<=", 1, "%"),
             "jitter_bound_b10_fs10mhz": ("<=", 1, "%")},
    "lab2": {"settling_error_mv": ("<=", 0.977, "mV"), "ron_max_ohm": ("<=", 13100, "ohm"),
             "bandwidth_mhz": (">=", 24.3, "MHz"), "sfdr_db": (">=", 40, "dB")},
    "lab3": {"pedestal_mv": ("<=", 1.953, "mV"), "pedestal_mc_mean_3sigma_mv": ("<=", 1.953, "mV")},
    "lab4": LAB4_ROWS,
    "lab5": {"noise_c_equiv_ff": (">=", 13, "fF"), "noise_ac_vs_ktc_pct": ("<=", 10, "%"),
             "noise_tran_vs_ktc_pct": ("<=", 9, "%")},
    "lab6": {"jitter_snr_error_db": ("<=", 1, "dB")},
    "lab7": {**DRC_LVS, "guard_ring_count": (">=", 3, "rings"), "shield_above_pct": (">=", 90, "%"),
             "shield_below_pct": (">=", 90, "%"), **POST(LAB4_ROWS)},
    "lab8": {**LAB8_ROWS, **DRC_LVS, "guard_ring_count": (">=", 6, "rings"), **POST(LAB8_ROWS)},
    "lab9": LAB9_ROWS,
    "lab9_layout": {**DRC_LVS, "guard_ring_count": (">=", 1, "rings"), **POST(LAB9_ROWS)},
}

GRID_33 = {"process": ["tt", "ss", "ff", "sf", "fs"], "vdd": [3.0, 3.3, 3.6], "temp_c": [-40, 27, 125]}
GRID_18 = {"process": ["tt", "ss", "ff", "sf", "fs"], "vdd": [1.62, 1.8, 1.95], "temp_c": [-40, 27, 125]}
# (full grid or corner list, short list) per lab
CONDITIONS = {
    "lab1": (["tt", "ss", "ff"], ["tt", "ss", "ff"]),
    "lab2": (["tt", "ss", "ff", "sf", "fs"], ["tt", "ss", "ff", "sf", "fs"]),
    "lab3": (["tt", "ss", "ff"], ["tt", "ss", "ff"]),
    "lab4": (GRID_33, ["tt", "fs_3.0V_125C", "fs_3.0V_-40C", "fs_3.6V_125C", "ff_3.6V_125C", "sf_3.6V_125C"]),
    "lab5": (["tt", "ss", "ff"], ["tt", "ss", "ff"]),
    "lab6": (["tt", "ss", "ff"], ["tt", "ss", "ff"]),
    "lab7": (GRID_33, ["tt", "fs_3.0V_125C", "fs_3.0V_-40C", "ff_3.6V_125C", "sf_3.6V_-40C", "ff_3.6V_-40C"]),
    "lab8": (GRID_33, ["tt", "fs_3.0V_-40C", "ff_3.6V_-40C"]),
    "lab9": (GRID_18, ["tt", "fs_1.62V_125C", "ff_1.62V_125C", "ff_1.95V_125C", "sf_1.62V_125C", "fs_1.95V_125C",
                       "sf_1.95V_-40C", "ff_1.95V_-40C", "sf_1.8V_-40C", "fs_1.8V_-40C", "ss_1.8V_-40C",
                       "ss_1.95V_-40C"]),
}
CONDITIONS["lab9_layout"] = CONDITIONS["lab9"]
NOMINAL = {"lab4": (3.3, 27), "lab7": (3.3, 27), "lab8": (3.3, 27), "lab9": (1.8, 27), "lab9_layout": (1.8, 27)}

# Monte Carlo seeds (the specification's 30-seed Monte Carlo; CI's short fixed-seed subset), per form
MC_SEEDS = {"lab3": (30, 8), "lab4": (30, 8), "lab8": (30, 6), "lab9": (30, 8)}

# Simulator options of every deck of the first stage, both forms: the accuracy lines (hand analysis: reltol
# 1e-5 for distortion, gear; chgtol 1e-14 where 1e-16 stopped the switched-bulk booster), ngspice's defaults for
# abstol and vntol (no line sets them), and the transient's largest step per bench.
ACCURACY = {"lab2": "reltol=1e-5 chgtol=1e-16 method=gear", "lab3": "reltol=1e-5 chgtol=1e-16 method=gear",
            "lab4": "reltol=1e-5 chgtol=1e-14 method=gear", "lab5": "reltol=1e-5 chgtol=1e-16 method=gear",
            "lab6": "reltol=1e-5 chgtol=1e-16 method=gear", "lab8": "reltol=1e-5 chgtol=1e-14 method=gear",
            "lab9": "reltol=1e-5 chgtol=1e-14 method=gear"}
MAX_STEP_NS = {"lab2": 0.2, "lab3": 0.2, "lab4": 0.2, "lab6": 5.0, "lab8": 0.2, "lab9": 0.2}
# Lab 5's clocked noise decks (its second stage, written from the first stage's sizing): their own accuracy
# line (hand analysis of the noise lab, section 3), checked in its template.
LAB5_TRANSIENT_OPTION = ".option reltol=1e-4 method=trap"


def _conditions(lab_id):
    cs = labs.get(lab_id).conditions
    return cs.names(False), cs.names(True)


def test_the_frozen_table_is_the_specifications():
    rows = load_reference()["rows"]
    assert set(rows) == set(SPECIFICATION)
    for key, (op, limit, unit) in SPECIFICATION.items():
        assert (rows[key]["op"], rows[key]["limit"], rows[key]["unit"]) == (op, limit, unit), key
        assert rows[key]["brief_limit"] == limit, key
        assert "reason" not in rows[key], f"{key}: a reason beside the specification's own figure revises it"


@pytest.mark.parametrize("lab_id", labs.LAB_IDS)
def test_every_graded_row_has_its_written_limit(lab_id):
    lab = labs.get(lab_id)
    data = lab.row_data() + (lab.layout_row_data() if hasattr(lab, "layout_row_data") else [])
    graded = {s.figure: (s.op, s.limit, s.unit) for s in row_specs(data)}
    assert graded == ROWS[lab_id]


@pytest.mark.parametrize("lab_id", labs.LAB_IDS)
def test_condition_sets_are_the_written_ones(lab_id):
    full, short = _conditions(lab_id)
    want_full, want_short = CONDITIONS[lab_id]
    if isinstance(want_full, dict):
        grid = [(c, v, t) for c in want_full["process"] for v in want_full["vdd"] for t in want_full["temp_c"]]
        cs = labs.get(lab_id).conditions
        got = sorted((c.process, c.vdd, c.temp_c) for c in map(cs.get, full))
        assert got == sorted((c, float(v), float(t)) for c, v, t in grid) and len(full) == 45
        nominal = cs.get("tt")
        assert (nominal.vdd, nominal.temp_c) == NOMINAL[lab_id]
    else:
        assert full == want_full
    assert short == want_short


def _decks(lab_id: str, short: bool) -> list[str]:
    """The text of every deck of the first stage at tt, as simulate_corner renders it."""
    lab = labs.get(lab_id)
    params = load_params(lab.param_schema(), CASES / lab_id / "reference.yaml")
    ctx = bench_context(lab, params, "tt", short)
    run_dir = Path(tempfile.mkdtemp(prefix="lodge-pinned-"))
    return [render(f"{lab.folder}/{lab.template}", {**ctx, **d.context, "benches": list(d.benches)})
            for d in lab.decks(params, "tt", short, run_dir, 0)]


@pytest.mark.parametrize("lab_id", sorted(ACCURACY))
@pytest.mark.parametrize("short", [True, False])
def test_simulator_options_are_the_written_ones(lab_id, short):
    for text in _decks(lab_id, short):
        options = [" ".join(line.split()[1:]) for line in text.splitlines()
                   if line.lower().startswith(".option") and "temp=" not in line]
        assert options == [ACCURACY[lab_id]]
        assert not re.search(r"\b(abstol|vntol|maxstep|trtol|gmin)\s*=", text, re.I)
        steps = {float(m) for m in re.findall(r"^\s*tran\s+\S+\s+\S+\s+0\s+(\S+)n\s*$", text, re.M)}
        trans = re.findall(r"^\s*tran\b", text, re.M)
        if lab_id in MAX_STEP_NS:
            assert trans and steps == {MAX_STEP_NS[lab_id]}, steps
    if lab_id == "lab5":
        assert LAB5_TRANSIENT_OPTION in (labs.get("lab5").path / "bench.sp.j2").read_text()


@pytest.mark.parametrize("short,reads", [(True, 1008), (False, 4032)])
def test_lab9_noise_deck_settings_are_the_written_ones(short, reads):
    """Lab 9's second stage (the kT/C noise deck, sized from the static bench): the accuracy line of its first
    stage, a 2 ns step cap (the source's breakpoints set the step in its windows), the read count per form and
    the fixed seeds, rendered from a plan as the stage writes it."""
    from lodge.labs import lab9
    lab = labs.get("lab9")
    params = load_params(lab.param_schema(), CASES / "lab9" / "reference.yaml")
    plan = lab9.ktc_plan({"ron_ohm": 250.0, "held_gain": 1.0}, 0.5e-12, 52.1e-15, params["clk_fall_ns"], 27.0, short)
    decks = lab9.noise_decks(plan, lab.block.vcm)
    ctx = bench_context(lab, params, "tt", short)
    assert sum(d["reads"] for d in plan.decks) == reads
    assert [d["seed"] for d in plan.decks] == [9109 + 1000 * k for k in range(len(plan.decks))]
    for d in decks:
        text = render(f"{lab.folder}/{lab.template}", {**ctx, **d.context, "benches": list(d.benches)})
        options = [" ".join(line.split()[1:]) for line in text.splitlines()
                   if line.lower().startswith(".option") and "temp=" not in line]
        assert options == [ACCURACY["lab9"]]
        assert {float(m) for m in re.findall(r"^\s*tran\s+\S+\s+\S+\s+0\s+(\S+)n\s*$", text, re.M)} == {2.0}


# The Ron probe each lab's ron_variation_pct row names (lab 4: the frozen definition's 100 uA; lab 9: its own
# row's 50 uA), held against the row's text, the current the rendered static bench draws and the current the
# measurement divides by.
PROBE_UA = {"lab4": 100, "lab9": 50}


@pytest.mark.parametrize("lab_id", sorted(PROBE_UA))
def test_ron_probe_is_the_rows_written_current(lab_id):
    lab = labs.get(lab_id)
    row = next(s for s in row_specs(lab.row_data()) if s.figure == "ron_variation_pct")
    assert re.findall(r"(\d+) uA probe", row.definition) == [str(PROBE_UA[lab_id])]
    assert lab.probe_a == pytest.approx(PROBE_UA[lab_id] * 1e-6, rel=1e-12)
    for short in (True, False):
        drawn = set()
        for text in _decks(lab_id, short):
            for pwl in re.findall(r"^Iprobe out 0 PWL\((.*)\)$", text, re.M):
                drawn |= {float(x) for x in re.findall(r"\{probe\*([-+\d.e]+)\}", pwl)}
        assert sorted(drawn) == pytest.approx([0.0, PROBE_UA[lab_id] * 1e-6], rel=1e-12), (short, drawn)


def test_lab8_noise_band_is_the_written_one():
    """Lab 8's .noise: 20 points a decade from 1 kHz to 10 THz in each of its three analyses; each spectrum
    integrated to 10 GHz, or to 20 times its half-power frequency (read against its value at 1 MHz) where
    that is higher (hand analysis section 12.5)."""
    from lodge.labs import lab8
    sweeps = [line.split()[-4:] for text in _decks("lab8", True) for line in text.splitlines()
              if line.startswith("noise ")]
    assert len(sweeps) == 3 and all(s == ["dec", "20", "1000.0", "10000000000000.0"] for s in sweeps), sweeps
    assert (lab8.NOISE_BAND_HZ, lab8.NOISE_POLE_MULTIPLE, lab8.NOISE_PLATEAU_HZ) == (1e10, 20, 1e6)


@pytest.mark.parametrize("lab_id", sorted(MC_SEEDS))
def test_monte_carlo_seed_counts_are_the_written_ones(lab_id):
    full, short = MC_SEEDS[lab_id]
    for form, count in ((False, full), (True, short)):
        seeds = [int(s) for text in _decks(lab_id, form) for s in re.findall(r"^setseed (\d+)", text, re.M)]
        assert len(seeds) == len(set(seeds)) == count, (form, seeds)
        assert seeds == list(range(1, count + 1))  # fixed seeds: the short form's are the full form's first


def test_extraction_settings_are_the_written_ones():
    """R+C extraction in Magic's nominal style (no `extract style` line: the technology's default), every
    capacitance kept (cthresh 0), extresist's tolerance 10 (the kit's recipe)."""
    for script in (pex.RC_SCRIPT, pex.C_SCRIPT):
        assert "ext2spice cthresh 0" in script and "extract style" not in script
        assert not re.search(r"cthresh (?!0\n)", script) and "rthresh" not in script
    assert re.findall(r"extresist tolerance (\S+)", pex.RC_SCRIPT) == ["10"]
    assert "extract do resistance" in pex.RC_SCRIPT and "ext2spice extresist on" in pex.RC_SCRIPT


def test_drc_deck_options_are_the_written_ones(tmp_path, monkeypatch):
    assert "drc style drc(full)" in drc.MAGIC_DRC
    seen = {}
    monkeypatch.setattr(tools, "klayout", lambda script, cwd, name, what, variables, batch=True:
                        seen.update(deck=Path(script).name, **variables))
    monkeypatch.setattr(tools, "require", lambda path, log, what: path)
    monkeypatch.setattr(drc, "parse_lyrdb", lambda report: drc.DrcResult(0))
    drc.klayout_drc(tmp_path / "x.gds", "x", tmp_path)
    assert seen["deck"] == "sky130A_mr.drc"
    assert (seen["feol"], seen["beol"], seen["offgrid"]) == ("true", "true", "true")
    assert "density" not in seen and "floating_met" not in seen
