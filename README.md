# lodge-sampler

A graded lab set on sampling switches (track-and-hold) in SkyWater SKY130, for a mixed-signal course.
Each lab is a Jinja2 SPICE bench, a specification of limits (YAML) and a handout; a student hands in a
parameter file (sizes, capacitors, clock edges) and gets a report of every measured figure beside its
limit and the brief's figure, at tt, ss and ff (the circuit blocks' labs: at sign-off PVT conditions,
corner x supply x temperature). Marks come only from measurements: a figure the design leaves
unmeasurable fails its row, and a run the tools could not finish is an ERROR, never a grade.

## Set-up: two commands

```
make demo    # creates .venv, installs the pinned stack, grades every lab's reference (full form, every corner) -> build/demo/
make test    # the test suite (every measurement on synthetic signals, every reference, every planted wrong answer)
```

`make demo` needs no argument: it grades `tests/cases/labN/reference.yaml` for every lab (the layout labs
through `lodge layout`), full form, at every process corner at the lab's nominal supply and temperature (the
brief's tt, ss, ff; sf and fs where a lab grades them), and writes `build/demo/summary.md` with a report per
lab. The sign-off sweep of the three blocks (45 PVT points each, before and after layout) is `make signoff`,
which rewrites the blocks' datasheets (`lodge demo --pvt` grades the same sweep without them). `.ci/run` runs
`make test` (every lab's short form) and prints a one-screen summary (`lodge.ci_summary`): the frozen table
(an eased row fails), each reference's rows that carry a figure of the specification, every planted fault and
the row that caught it, and, last, the figures not yet met. It fails on a missing reference report, a
reference that lost a condition of its lab's short form or a row of its lab at any of its conditions, a row not
measured (a tool failure is never a pass, never UNMET and never a caught fault), a failing row that
`spec/unmet.yaml` does not list (at any one condition), a listed row that passes, and a planted fault not caught
by a measured row at every condition. `tests/test_gates.py` grades every row of every lab just past its limit
(it must fail), at it and as far inside (they must pass), and each condition alone just past (only it fails);
it also runs the specification's lab-1 edge cases (`../shared/cases/c-lab1-edge`) through `lodge grade`. `tests/test_independent.py`
compares every graded figure with a bench of its own (its own clock phase, stimulus, probe, read-out instants,
spectrum, noise states and integral, arithmetic; the same models and netlist), at tt: labs 4 and 9 before
layout and on the extracted netlists of labs 7 and 9_layout: pedestal and its nonlinearity, Ron variation,
SFDR, hold feedthrough, oxide stress (and the 1.8 V block's drain stress), junction forward bias (every FET line
of the simulated netlist read at its own terminal nodes), the pair's Monte Carlo pedestal (labs 4 and 7: this
bench's own seeds, within the spread of two eight-seed estimates, at the same level) and lab 9's hold
capacitance (by charge, a current step drawn from the held node, against the sampled-noise figure); lab 2's Ron
max, bandwidth, SFDR and settling (its reference and its planted narrow switch); lab 3's pedestal and Monte Carlo
(its reference, its gate without dummies, its early dummy); lab 8 before and after layout (its layout
reference's extraction): gain error, differential SFDR, hold feedthrough, oxide stress, well forward bias, the
Monte Carlo pedestal (its own seeds, within the spread of a six- and an eight-seed estimate), the pedestal CMRR
(its own nominal deck and Monte Carlo), the noise (its own .noise states and integral over the definition's band)
and settling, and its planted late bottom-plate switch; lab 4's settling on a slow switch. Two figures are
compared only where they are large, because on the references they are below any bench's numerical noise:
the settling errors (nanovolts: there both benches must read under 5 % of the limit), and lab 8's differential
pedestal at zero input (nanovolts on the symmetric deck), compared with the CMRR on the planted hold-capacitor
mismatch instead; after layout that mismatch cannot be drawn (side m is side p's mirror image), so
`post_pedestal_diff_mv` is compared nowhere (its definition and code are the pre-layout row's). The oxide-stress
and junction rows read each device at its own terminals: after layout the extracted devices' (net.tN), so a
junction the schematic draws on one net (MBI's well and its source) is read across the well's extracted
resistance.
`tests/test_pinned.py` holds every limit, condition set, Monte Carlo seed count, simulator option and
extraction and DRC setting against values written in the test from the specification: an easing fails it.

Stack (pinned in `requirements.txt`; every package the brief names is served by PyPI here, none replaced):
Python 3.11, jinja2 3.1.6, numpy 2.4.6, scipy 1.17.1, pytest 9.2.0, spicelib 1.6.4, PyYAML 6.0.5,
matplotlib 3.11.2, and hypothesis 6.173.3 for the property tests. EDA tools on PATH: ngspice 45 (batch),
Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8. Process kit: `$PDK_ROOT/sky130A` (default `/opt/pdk`).

## Grading a student

```
.venv/bin/lodge grade lab2 student.yaml [--corners tt,ss,ff] [--short] [--out DIR] [--feedback student|instructor]
.venv/bin/lodge layout lab7 student.yaml [--short] [--out DIR]   # labs 7, 8, 9: layout, DRC, LVS, extraction
.venv/bin/lodge grade-class lab2 class_folder/ [--jobs N] [--roster roster.txt] [--feedback ...]
```

Exit status: 0 every row passes; 1 a row fails; 2 bad input (one line naming the file and key, nothing
written) or a tool failure. A tool failure (ngspice timed out, killed or not converging, a measurement
that could not read its waveforms, a layout check whose report or extraction lacks the section it reads:
a KLayout report without its items, Magic's DRC summary without its total, a .ext without node records or
with records shorter than the technology's resistance classes) is never a grade: the report's status is
ERROR (`report.json` `"status": "ERROR"`, `"pass": false`), the class summary says ERROR, and the next run
simulates it again. A well the block draws that its extraction does not hold fails `lvs_match`.
`--corners` takes any kit corner (tt ss ff sf fs) or `corner_VDDV_TEMPC` where the lab grades PVT.

**Operating conditions are data** (`lodge.conditions`, each lab's `spec.yaml` `conditions:`): a condition is
named by its corner alone at the lab's nominal supply and temperature (`tt`), else `ss_3.0V_125C`. Labs
1-3, 5 and 6 grade tt, ss and ff (lab 2 also sf and fs) at 3.3 V, 27 C. The block labs (4, 7, 8 at 3.0 /
3.3 / 3.6 V; 9 at 1.62 / 1.80 / 1.95 V; -40 / 27 / 125 C; tt ss ff sf fs) grade all 45 points in the full
form and, with `--short` (CI), tt plus the points measured worst for each row (the spec says which and why).
Progress of long runs (condition, deck, how far through the transient, time left) goes to stderr;
`--quiet` silences it. `LODGE_NGSPICE_JOBS` caps ngspice processes (default: the cores this process may use).

**Models.** Every deck loads `sky130.lib.spice` once: a run-time copy under `build/models/` (lodge.models)
that keeps the kit's continuous models where they lie in `$PDK_ROOT` and only the FET subcircuits the
project draws (0.6-0.9 s a parse against 4.2-5 s for the kit's file; tests/test_models.py proves the same
operating points and graded figures), with the kit's diode cards' rs/ik units corrected (hand analysis
section 11; without it a floating well junction stops ngspice). `LODGE_FULL_MODELS=1` keeps every include.

Reports: `DIR/report.md` and `DIR/report.json` record the parameter values graded, the spec's checksum
(sha256 of the lab's spec.yaml and spec/reference.yaml) and, per row, the figure, condition, measured value,
limit, the brief's figure and PASS/FAIL. `--feedback student` (the default) gives figure, limit and verdict
(lab 1's report hides the values: they would give the answer); `--feedback instructor` adds expected
values, each row's detail and the lab's notes. Plots sit beside the report.

Output folders: a run writes into a fresh folder beside DIR and moves its files in only when complete. It
replaces only what lodge wrote there before (listed in `DIR/.lodge-outputs`) and stops, replacing nothing,
if a file it would write is someone else's. A run that fails after starting leaves an ERROR report in
place of the previous one, never an older passing report. An internal failure prints one line and writes
its traceback to `build/crashes/crash-<time>-<pid>-<random>.txt` in this repository (never overwritten).

Parameter files are data: validated against the lab's schema (plain decimal numbers only, units, ranges,
no unknown or repeated keys) before anything is rendered, in a sandboxed Jinja2 environment. YAML 1.1
forms that would silently become other numbers (`012`, `0xA`, `1:30`, `1_000`), integers of more than 30
digits, nesting and folders are refused by name. Every in-range file of a circuit lab is graded: labs 4
and 9 take their well junctions from the block's layout writer, which draws them for any in-range file (a
switch too narrow for the default fingers gets fewer; the capacitors lie outside the wells and are drawn at
0.5 pF). A layout lab (`lodge layout`) draws what the kit allows and refuses the rest, before anything is
built, in one line naming the file and the key: a finger under 0.42 um (`switch_fingers`, lab 7); a MIM
under 2 um a side (9.3 fF drawn square, less at another aspect); an isolated well whose row of devices runs
more than 14.5 um past its one p-tap (latch-up LU.2.1: lab 7 `switch_fingers` x (`l_switch_um` + 0.3 um)
up to about 9 um, so no switch longer than about 5 um; lab 8 `w_switch_um` up to 20, 12, 6 and 2 um at
`l_switch_um` 0.5, 1, 2 and 5 um); lab 8's
`c_hold_m_pf` other than `c_hold_p_pf` (side m is drawn as side p's mirror image); lab 9's `bulk_mode` 1.
Each lab's handout says the same (tests/test_layout_range.py sweeps every key's range through the writers).

**Regrading when the spec moves.** Each condition's measurements are kept under `build/cache/sim/`, keyed
by the rendered bench decks, the text of every model file they load, the tool versions, the lab's
measurement code and the parameters (lodge.simcache; `simulate_corner` is the one place every lab and the
layout flow simulate). Limits are not part of the key: after a limit change `lodge grade` and `lodge
grade-class` regrade from the kept measurements without starting ngspice; a changed bench, model,
parameter or measurement code simulates again. `LODGE_SIM_CACHE=0` turns it off. Plots are kept by
their arguments the same way (`build/cache/plots/`).

**Class grading.** Every file ending in `.yaml` or `.yml` is graded into its own folder named after the whole
file name (`x.yaml/` and `x.yml/` are two submissions, flagged as such); every other entry (`X.YAML`,
`notes.txt`, folders) is listed as not graded, with the reason. Statuses: PASS, FAIL, INVALID (the file
is refused), ERROR (tools; retried), MISSING (on the roster, no file: `--roster` takes one name per line,
the file's stem). `class-summary.md` links each report and gives the spec checksum and each student's
parameters; `class-summary.csv` has every row; `gradebook.csv` one line per student (status, rows passed,
score) for a gradebook's import. A rerun skips students whose inputs did not change. Exit status 2 if a
student ended in ERROR, else 0 when everyone on the roster passed, else 1.

**Handouts and the student folder.** Each `labs/*/handout.md` holds a parameter table and a limits table
generated from the spec between `<!-- lodge:... -->` markers: `make handouts` rewrites them,
`make handouts-check` (and a test) fails on a stale one. `make student-pack` writes
`build/student-pack/`: the grader, the labs' benches, specs and handouts and the frozen spec, without
tests/cases, datasheets, the hand analysis or spec/unmet.yaml.

**Figures not yet met.** `spec/unmet.yaml` lists every figure of the specification or of a block's spec not
yet met, and every row, block, bench or fault of the specification not yet built (figure, block, the
specification's figure, limit, measured value, the work that should meet it). CI prints it
at the end of its summary; `make release TAG=vX.Y` refuses to tag while it holds an entry.

## The labs

| lab | folder | what is measured |
|---|---|---|
| 1 | `labs/lab1_budgets` | kT/C minimum capacitance and jitter bounds, recomputed; the lecture's 12-bit, 0.5 V entry (2.4 pF, really 3.34 pF) is flagged |
| 2 | `labs/lab2_switch` | NMOS switch against transmission gate: Ron(Vin), tracking bandwidth, settling, coherent-FFT SFDR |
| 3 | `labs/lab3_injection` | pedestal with and without half-width dummies, clock feedthrough, 30-seed Monte Carlo of a pseudo-differential pair |
| 4 | `labs/lab4_bootstrap` | the switched-bulk bootstrapped switch (block bootstrap33): SFDR, Ron flatness, settling, pedestal, hold feedthrough, oxide stress at 5.0 V, isolated-well forward bias, pseudo-differential Monte Carlo, 45 PVT points |
| 5 | `labs/lab5_ktc` | kT/C noise: `.noise` against kT/C, then a seeded transient noise source sized from it (TRRANDOM: `trnoise` cannot be seeded in ngspice 45), variance of held samples |
| 6 | `labs/lab6_jitter` | SNR with Gaussian clock-edge jitter from Python-generated PWL clocks against -20 log10(2 pi fin tau) |
| 7 | `labs/lab7_layout` | layout of block bootstrap33: Magic Tcl written by Python, DRC on both decks, LVS with sizes, port order and every well's net, guard rings and gate shield checked by connectivity, every lab-4 row after R+C extraction |
| 8 | `labs/lab8_bottomplate` | fully differential bottom-plate sampler (block bottomplate33, reusing block 1's switch macro): differential SFDR, pedestal and its Monte Carlo, pedestal CMRR, settling, gain error, feedthrough, kT/C of the pair, oxide stress; `lodge layout lab8` |
| 9 | `labs/lab9_thinox`, `labs/lab9_layout` | the 1.8 V thin-oxide bootstrapped sampler (block thinox18) on lab 4's benches: the same rows at its own design point and 1.95 V rating; `lodge layout lab9` |

## The blocks (`blocks/<name>/`: block.yaml, schematic macro, layout writer, generated datasheet)

Worst case over the 45 PVT points after R+C extraction (each block's `datasheet.md`, generated by
`lodge datasheet --block NAME`; `make signoff` regenerates all three, simulating only the conditions the
measurement cache does not already hold):

| block | area (um2) | SFDR (dB, >= 66) | Ron variation (%) | hold feedthrough (mV pk-pk) | worst oxide stress (V) / rating |
|---|---|---|---|---|---|
| bootstrap33, 3.3 V thick oxide, switched bulk (labs 4, 7) | 1318 | 69.95 (fs 3.0 V 125 C) | 4.82 (limit 10: met) | 0.056 | 4.21 / 5.0 |
| bottomplate33, 3.3 V fully differential bottom-plate (lab 8) | 4313 (limit 2500: unmet) | 68.35 differential (fs 3.0 V -40 C) | — (input switch as block 1) | 0.136 | 4.05 / 5.0 |
| thinox18, 1.8 V thin oxide (labs 9, 9_layout) | 1546 | 65.45 (fs 1.62 V 125 C: unmet) | 11.06 (ff 1.62 V 125 C; limit 10, 50 uA probe: unmet) | 0.282 | 1.891 at <= 1.80 V; 2.035 at 1.95 V (unmet) / 1.95 |

Figures a block does not meet are in `spec/unmet.yaml` with their measured values (the top-plate switches'
single-ended pedestal of both blocks, met only differentially by the bottom-plate block; the bottom-plate block's
area against 2500 um2 for the whole block; the 3.3 V booster's n-well forward bias; the isolated p-well's forward
bias of both 3.3 V blocks after layout, read at the extracted devices' own terminals (MBI's body a kilohm of well
from its source on the well's metal); the 1.8 V block at its 1.95 V supply, and its Ron variation and SFDR after
layout at the hot 1.62 V corners), and so is what is not built yet (the gate-shield check of the layouts of labs 8 and 9), and CI's 69 minutes on
two cores against the specification's 60. A listed figure that fails in a reference's report is printed as UNMET by CI; any
other failing row fails the build.

The frozen reference specification (brief's table, frozen limits, reasons) is `spec/reference.yaml`,
checked by `spec/reference.sha256`; the hand analysis behind it is `docs/hand-analysis.md`.

## How the grader works

`src/lodge/` is the shared machinery: `params` (validation), `render` (sandboxed Jinja2), `ngspice`
(batch runs with a time limit), `waves` (spicelib's raw reader), `measure` (pure functions on arrays,
each tested on synthetic signals), `spec` and `grade` (rows, limits, verdicts), `report`, `plots`, `simcache`
(kept measurements), `outdir` (output folders), `classgrade`, `handouts`, `unmet`, and one small module per
lab in `src/lodge/labs/`; `conditions` (PVT), `models` (the run-time model library), `blocks` (block.yaml
and layout writers loaded by path), `layout/` (drawing primitives, Magic writer, DRC, LVS, extraction,
connectivity checks, the block-generic flow). Every bench of one lab at one condition runs in one ngspice
process (one model load), except where a lab splits a condition into independent decks run side by side
(lab 5's noise runs, lab 6's samplers: measured faster than one long circuit, extra loads counted in
`make bench`) or sizes a second stage from the first one's results (lab 5's clocked noise decks; lab 9's
kT/C noise deck, sized from its static bench's Ron); conditions run in parallel. Generated files (decks, raw waveforms, GDS, extraction
netlists, reports) go under `build/`, which git ignores.

## Benchmark (`make bench`, writes `build/bench.md`)

One run of `make bench` (2026-12-16, this machine, 8 cores, 13.4 min in all). Each lab at its short form's
conditions, run in parallel: the grader (every bench of a condition in one ngspice process, one model load;
labs 5 and 6 split a condition into decks side by side) against one process per bench per condition. The
unit is one bare parse of the kit's full `sky130.lib.spice`, measured in the same run: 4.42 s (median of 3);
the run-time trimmed copy every deck loads parses in 0.67 s.

| lab | conditions | grouped (s) | naive (s) | naive / grouped | model loads grouped / naive | grouped, in full parses |
|---|---|---|---|---|---|---|
| lab2 | 5 | 10.7 | 13.6 | 1.26 | 5 / 15 | 2.4 |
| lab3 | 3 | 17.6 | 16.7 | 0.95 | 3 / 6 | 4.0 |
| lab4 | 6 | 49.2 | 47.6 | 0.97 | 6 / 24 | 11.1 |
| lab5 | 3 | 26.6 | 26.5 | 1.00 | 18 / 18 | 6.0 |
| lab6 | 3 | 51.1 | (one bench) | 1 | 15 / 15 | 11.6 |
| lab8 | 3 | 67.4 | 39.5 | 0.59 | 3 / 15 | 15.3 |
| lab9 | 8 | 42.3 | 48.4 | 1.15 | 8 / 32 | 9.6 |

With the trimmed library a model load costs 0.67 s, so grouping saves little and on 8 cores the naive split
can win where one condition's benches are long and few conditions run (lab 8: three processes for eight
cores); the brief's one load per condition is kept, and on CI's two cores the grouped form is not the bottleneck.

Issue 13's targets, full form at tt alone: **lab 5 13.0 s = 2.9 parses (target <= 10), lab 6 27.1 s = 6.1
parses (target <= 20)** (an earlier run of the same code: 9.9 s and 18.2 s); before issue 13 the same runs
took 175-189 s and 498-550 s (docs/hand-analysis-noise.md section 8). Class grading (lab 2, 6 students at
0.5 to 1.5 times the reference's widths, tt/ss/ff): 1 job 57.8 s, 2 jobs 35.6 s, 8 jobs 33.4 s.

`make demo` from a cold measurement cache (`time make demo` on a fresh clone, 8 cores): **9 min 45 s** (the labs'
benches side by side, then the three layout flows side by side; target 10 min; 6 min 03 s before the 1.8 V
block's larger booster). CI (`taskset -c 0,1 bash
.ci/run` on a fresh clone, every lab and all three blocks' layouts, short form): **3157 s (52.6 min) on two
cores**, 450 tests (1592 s on 8 cores, another 45-point sign-off running beside it). Lab 9's kT/C noise deck (a
second stage at each of its 12 conditions, before and after layout) is most of the growth: lab9_layout's short
form took 929 s of the two-core run, lab 9's 284 s (1751 s and 376 tests before it). Those times are from before the
suite gained its gate-edge, LVS-damage, independent-bench and patched-copy tests. Since then, one clean-clone run
(727 tests, every device terminal written after layout): **2340 s on 8 cores** with nothing else running (3161 s
with a 45-point sign-off of block thinox18 beside it, lab9_layout's short form 922 s of that). With the
independent benches of lab 8 before and after layout, the layout-range sweeps and the garbled-input gates (801
tests): **2545 s on 6 cores** (`taskset -c 0-5`, a two-core run beside it on the other two) and **4140 s (69 min)
on two cores** (`taskset -c 6,7`, 800 tests, the commit before the last test-only one): past the specification's
60 minutes, inside CI's 120.

Regrade after a limit change (`lodge.regrade`, the last table of `make bench`): 30 lab-2 students at tt, ss,
ff (short form) graded once in 159 s (90 ngspice runs), then regraded with a limit moved and no ngspice run
at all: 2.4 s (bandwidth_mhz moved) and 1.0 s (ron_max_ohm moved); target 5 s. `make bench` itself times
the simulations with the cache off (`LODGE_SIM_CACHE=0`).

## Repository map

```
labs/labN_name/        bench.sp.j2, spec.yaml, handout.md
blocks/NAME/           block.yaml (design point, fixed sizes), schematic macro, layout.py, datasheet.md
labs/common/           device, clock and accuracy macros shared by every bench
spec/                  frozen reference specification and its checksum; unmet.yaml (figures not yet met)
docs/                  hand analysis
src/lodge/             the grader (package), console command `lodge`
tests/cases/labN/      reference.yaml and planted wrong answers: parameter files (wrong_*.yaml) and deliberate bugs in the
                       product's own code (wrong_*.patch, applied by tests/patched.py to a copy, never a switch in the
                       product); planted.yaml lists the row each must fail
tests/fixtures/        files taken from elsewhere (none needed so far)
```
