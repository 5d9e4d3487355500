"""Every in-range parameter file is graded or, in a layout lab, refused by a rule the handout names.

The circuit labs 4 and 9 take their well junctions from their block's layout writer: nothing in range may stop
them there. The layout labs (7, 8, 9) draw what the kit allows; what they refuse is refused in one line naming
the file and a key, for the reasons the handouts and the README list (a finger under 0.42 um, a MIM under 2 um a
side, an isolated well's row beyond its p-tap's reach, lab 8's two hold capacitors unequal, lab 9's bulk_mode 1).
Each key is swept over its schema range with the others at the lab's reference."""
import json
import subprocess
import sys

import numpy as np
import pytest
import yaml

from lodge import blocks, labs
from lodge.errors import LodgeError
from lodge.layout import draw
from lodge.layout.flow import layout_lab
from lodge.layout.geometry import GRID_NM
from lodge.params import load_params
from lodge.paths import CASES, REPO

SHARED_CASE = REPO.parent / "shared" / "cases" / "c-lab4-wide-switch"
# The widths issue-reported as refused (lab 4: below 0.84 um and from 17 um; lab 9: from 12 um), besides the sweep.
LAB4_WIDTHS = (0.42, 0.5, 0.83, 17, 18, 19, 20, 25, 30, 40, 100)
LAB9_WIDTHS = (0.42, 10, 12, 15, 18, 20)


def _values(spec: dict) -> list:
    lo, hi = spec["min"], spec["max"]
    if spec.get("integer"):
        return sorted({int(round(v)) for v in np.linspace(lo, hi, 8)})
    pts = np.geomspace(lo, hi, 9) if lo > 0 else np.linspace(lo, hi, 9)
    return sorted({float(v) for v in np.round(pts, 4)} | {float(lo), float(hi)})


def _files(tmp_path, schema: dict, reference: dict, extra: dict = None):
    """(key, value, validated params, path) for every key's range, the others at the reference."""
    for key, spec in schema.items():
        for v in _values(spec) + list((extra or {}).get(key, ())):
            path = tmp_path / f"{key}_{v}.yaml"
            path.write_text(yaml.safe_dump({**reference, key: v}))
            yield key, v, load_params(schema, path), path


@pytest.mark.parametrize("lab_id,widths", [("lab4", LAB4_WIDTHS), ("lab9", LAB9_WIDTHS), ("lab8", ())])
def test_a_circuit_lab_renders_every_in_range_file(tmp_path, lab_id, widths):
    lab = labs.get(lab_id)
    reference = yaml.safe_load((CASES / lab_id / "reference.yaml").read_text())
    n = 0
    for key, v, p, path in _files(tmp_path, lab.param_schema(), reference, {"w_switch_um": widths}):
        ctx = lab.context(p, "tt", True)  # what the benches are rendered from: raises if anything refuses
        if lab_id != "lab8":  # lab 8's junctions are the block's fixed ones (lodge.labs.lab8.junction_lines)
            assert ctx["well_geo"], (key, v)
        n += 1
    assert n > 40


def test_the_well_junctions_do_not_depend_on_the_capacitors():
    """Why the circuit labs may draw the wells with their capacitors at 0.5 pF (lodge.labs.lab9.WELLS_CAP_PF and
    bootstrap33's well_geometry): the same wells at the ends of the capacitors' drawable range and aspects."""
    thin = blocks.layout_module("thinox18")
    p9 = {**yaml.safe_load((CASES / "lab9" / "reference.yaml").read_text()), "booster_topology": 0, "bulk_mode": 0}
    wells = [thin.well_junctions({**p9, "c_boost_pf": cb, "c_hold_pf": ch}) for cb in (0.0093, 0.5, 2) for ch in (0.0093, 2)]
    assert all(w == wells[0] for w in wells)
    boot = blocks.layout_module("bootstrap33")
    p7 = {**yaml.safe_load((CASES / "lab7" / "reference.yaml").read_text()), "_source": "reference.yaml"}
    drawn = [boot.build({**p7, "c_boost_pf": c, "c_hold_pf": c, "cb_aspect": a, "ch_aspect": a}).wells
             for c in (0.05, 0.5, 2) for a in (0.25, 1, 4)]
    assert all(w == drawn[0] for w in drawn)
    assert boot.well_geometry({k: v for k, v in p7.items() if k not in ("switch_fingers", "cb_aspect", "ch_aspect")}) \
        == drawn[0]


def _expected_refusal(lab_id: str, p: dict) -> str | None:
    """The key a documented rule refuses this file by, from the rules alone (not the writer): None if drawable
    by every rule but the isolated row's reach, which needs the drawn row (checked on the message)."""
    def mim_small(c_pf, aspect=1.0):
        return c_pf > 0 and min(draw.mim_sides_um(c_pf, aspect)) < draw.MIM_MIN_SIDE_UM
    if lab_id == "lab7":
        if draw.um(p["w_switch_um"] / p["switch_fingers"]) < draw.FINGER_MIN_NM:  # on the 5 nm grid
            return "switch_fingers"
        if mim_small(p["c_boost_pf"], p["cb_aspect"]):
            return "c_boost_pf"
        if mim_small(p["c_hold_pf"], p["ch_aspect"]):
            return "c_hold_pf"
    if lab_id == "lab8":
        if p["c_hold_m_pf"] != p["c_hold_p_pf"]:
            return "c_hold_m_pf"
        if mim_small(p["c_hold_p_pf"]):
            return "c_hold_p_pf"
        if mim_small(p["c_top_pf"]):
            return "c_top_pf"
    if lab_id == "lab9":
        if p["bulk_mode"]:
            return "bulk_mode"
        if mim_small(p["c_boost_pf"]):
            return "c_boost_pf"
        if mim_small(p["c_hold_pf"]):
            return "c_hold_pf"
    return None


@pytest.mark.parametrize("lab_id", ["lab7", "lab8", "lab9"])
def test_a_layout_lab_refuses_only_by_a_documented_rule_naming_the_file_and_key(tmp_path, lab_id):
    lab = layout_lab(lab_id)
    block = blocks.layout_module(lab.block_name)
    schema = getattr(lab, "layout_param_schema", lab.param_schema)()
    reference = yaml.safe_load((CASES / lab.circuit_lab / "reference.yaml").read_text()) if lab_id != "lab7" else \
        yaml.safe_load((CASES / "lab7" / "reference.yaml").read_text())
    drawn = refused = 0
    for key, v, p, path in _files(tmp_path, schema, reference):
        want = _expected_refusal(lab_id, p)
        try:
            block.build({**p, "_source": str(path)})
        except LodgeError as exc:
            msg = str(exc)
            assert msg.startswith(f"{path}: key"), msg  # the README's one line: the file, then the key(s)
            assert "\n" not in msg
            if want:
                assert f"'{want}'" in msg.split(":")[1], (key, v, msg)
            else:  # the one rule that needs the drawn row: LU.2.1's reach, past LU_REACH_NM
                reach = float(msg.split(" runs ")[1].split(" um")[0])
                assert "LU.2.1" in msg and reach > draw.LU_REACH_NM / 1000, (key, v, msg)
            refused += 1
            continue
        assert want is None, (key, v, f"drawn although rule {want} refuses it")
        drawn += 1
    assert drawn > 3 * refused  # most of each range is drawn


def test_the_reach_rule_fails_just_past_its_limit_and_passes_just_inside():
    draw.check_tap_reach("f.yaml", "'k'", "row", 1000, 1000 + draw.LU_REACH_NM)  # at the limit: drawn
    with pytest.raises(LodgeError, match=r"^f.yaml: keys 'k': .* 14.5 um past"):
        draw.check_tap_reach("f.yaml", "'k'", "row", 1000, 1000 + draw.LU_REACH_NM + 5)


def test_the_finger_rule_at_its_edge():
    assert draw.most_fingers(0.84, 2) == 2 and draw.most_fingers(0.83, 2) == 1 and draw.most_fingers(0.42, 5) == 1
    assert draw.most_fingers(0.415, 3) == 0 and draw.most_fingers(100, 20) == 20


@pytest.mark.parametrize("inside", [draw.MIM_REACH, 600])
def test_a_capacitor_is_placed_where_its_track_lands_on_its_plate(inside):
    rng = np.random.default_rng(7)
    for _ in range(2000):
        l_um = float(rng.choice([2.0, 2.15, 3.2, 7.76, 15.66, 31.47, 63.1]))
        y_track = int(rng.integers(-40000, 40000)) // GRID_NM * GRID_NM
        yc = int(rng.integers(-80000, 80000)) // GRID_NM * GRID_NM
        got = draw.mim_centre_reaching(yc, l_um, y_track, inside)
        l_ = draw.um(l_um)
        y0 = got - l_ // 2 - draw.MIM_M3_ENC  # the metal-3 plate as draw.mim draws it
        y1 = got - l_ // 2 + l_ + draw.MIM_M3_ENC
        assert y0 + inside <= y_track <= y1 - inside, (yc, l_um, y_track, got)
        assert got % GRID_NM == 0
        if got != yc:  # moved: only as far as needed
            moved_less = got + (GRID_NM if got < yc else -GRID_NM)
            m0 = moved_less - l_ // 2 - draw.MIM_M3_ENC
            assert not (m0 + inside <= y_track <= m0 + l_ + 2 * draw.MIM_M3_ENC - inside)
        if yc - l_ // 2 - draw.MIM_M3_ENC + inside <= y_track <= yc - l_ // 2 + l_ + draw.MIM_M3_ENC - inside:
            assert got == yc  # already on it: not moved


@pytest.mark.sim
@pytest.mark.parametrize("lab_id,name", [("lab4", "lab4_w20"), ("lab4", "lab4_w0.42"), ("lab9", "lab9_w20")])
def test_the_specification_wide_switch_cases_are_graded(tmp_path, lab_id, name):
    """The specification's case (../shared/cases/c-lab4-wide-switch): in-range files of labs 4 and 9 that differ
    from the reference only in w_switch_um are graded (exit 0 or 1, a report whose rows all carry a value)."""
    case = SHARED_CASE / f"{name}.yaml"
    assert case.exists(), f"{case}: the specification's case is missing beside the repository"
    run = subprocess.run([sys.executable, "-m", "lodge.cli", "grade", lab_id, str(case), "--short", "--corners", "tt",
                          "--out", str(tmp_path / "o"), "--quiet"], capture_output=True, text=True, cwd=REPO)
    assert run.returncode in (0, 1), run.stdout + run.stderr
    rows = json.loads((tmp_path / "o" / "report.json").read_text())["rows"]
    assert rows and all(r["value"] is not None and np.isfinite(r["value"]) for r in rows), rows


# Files at the edges of what each writer draws: capacitors moved onto their tracks (a tall cell, a low or
# small capacitor), lab 8's boost capacitor grown down, many-finger switches (huge metal-3 shield plates,
# lab 8's S2 drain pads joined), every rule just inside its limit.
EDGES = {
    "lab7": {"w_switch_um": 100, "switch_fingers": 2, "cb_aspect": 0.25, "ch_aspect": 4, "c_hold_pf": 2},
    "lab7_small": {"w_switch_um": 20, "switch_fingers": 11, "c_boost_pf": 0.0093, "c_hold_pf": 0.0093},
    "lab8": {"w_switch_um": 20, "c_boost_pf": 2.0, "c_hold_p_pf": 0.0093, "c_hold_m_pf": 0.0093,
             "c_top_pf": 0.0093, "w_bottom_um": 100, "w_hold_um": 100},
    "lab9": {"w_switch_um": 20, "c_hold_pf": 0.0093, "c_boost_pf": 0.0093},
}


@pytest.mark.layout
def test_files_at_the_edges_of_the_drawable_range_pass_every_layout_check(tmp_path):
    """Checks-only flows (layout, both DRC decks, LVS with sizes and wells, rule checks; no bench): every check
    row but the area passes on each edge file."""
    from concurrent.futures import ThreadPoolExecutor
    from lodge.layout import flow

    def run(name):
        lab_id = name.split("_")[0]
        src = CASES / layout_lab(lab_id).circuit_lab / "reference.yaml" if lab_id != "lab7" else CASES / "lab7" / "reference.yaml"
        path = tmp_path / f"{name}.yaml"
        path.write_text(yaml.safe_dump({**yaml.safe_load(src.read_text()), **EDGES[name]}))
        return flow.layout(lab_id, path, ["tt"], True, tmp_path / name, simulate=False)

    with ThreadPoolExecutor(max_workers=len(EDGES)) as pool:
        reports = dict(zip(EDGES, pool.map(run, EDGES)))
    for name, report in reports.items():
        checks = [r for r in report.rows if not r.figure.startswith(flow.POST) and r.figure != "area_um2"]
        assert len(checks) >= 5, name  # DRC twice, LVS, rings, labels (lab 7 and 9: and the shields)
        failed = [(r.figure, r.value, r.note) for r in checks if not r.passed]
        assert not failed, (name, failed)
