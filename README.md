# lodge-sampler

A graded lab set on sampling switches (track-and-hold) in SkyWater SKY130, for a mixed-signal course.
Each lab is a Jinja2 SPICE bench, a specification of limits (YAML) and a handout; a student hands in a
parameter file (sizes, capacitors, clock edges) and gets a report of every measured figure beside its
limit and the brief's figure, at tt, ss and ff. Marks come only from measurements: a bench that does not
simulate, or a figure that could not be measured, fails.

## Set-up: two commands

```
make demo    # creates .venv, installs the pinned stack, grades every lab's reference at tt, ss, ff -> build/demo/
make test    # the test suite (every measurement on synthetic signals, every reference, every planted wrong answer)
```

`make demo` needs no argument: it grades `tests/cases/labN/reference.yaml` for every lab and writes
`build/demo/summary.md` with a report per lab. `.ci/run` runs `make test` and prints a one-screen summary.

Stack (pinned in `requirements.txt`; every package the brief names is served by PyPI here, none replaced):
Python 3.11, jinja2 3.1.6, numpy 2.4.6, scipy 1.17.1, pytest 9.2.0, spicelib 1.6.4, PyYAML 6.0.5,
matplotlib 3.11.2, and hypothesis 6.173.3 for the property tests. EDA tools on PATH: ngspice 45 (batch),
Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8. Process kit: `$PDK_ROOT/sky130A` (default `/opt/pdk`).

## Grading a student

```
.venv/bin/lodge grade lab2 student.yaml [--corners tt,ss,ff] [--short] [--out DIR]
.venv/bin/lodge layout lab7 student.yaml [--out DIR]             # lab 7: layout, DRC, LVS, extraction
.venv/bin/lodge grade-class lab2 class_folder/ [--jobs N]        # a whole class, one report each + summary
```

Exit status: 0 every row passes, 1 a row fails, 2 bad input or a tool failure (one line naming the file
and key). Reports: `DIR/report.md` (figure, corner, measured, limit, brief's figure, PASS/FAIL, plots) and
`DIR/report.json`. A parameter file is data: it is validated against the lab's schema (numbers only,
units, ranges, no unknown keys) before anything is rendered, in a sandboxed Jinja2 environment.

## The labs

| lab | folder | what is measured |
|---|---|---|
| 1 | `labs/lab1_budgets` | kT/C minimum capacitance and jitter bounds, recomputed; the lecture's 12-bit, 0.5 V entry (2.4 pF, really 3.34 pF) is flagged |
| 2 | `labs/lab2_switch` | NMOS switch against transmission gate: Ron(Vin), tracking bandwidth, settling, coherent-FFT SFDR |
| 3 | `labs/lab3_injection` | pedestal with and without half-width dummies, clock feedthrough, 30-seed Monte Carlo of a pseudo-differential pair |
| 4 | `labs/lab4_bootstrap` | the bootstrapped switch (transistor level): SFDR, Ron flatness, settling, pedestal, gate-oxide stress; datasheet |
| 5 | `labs/lab5_ktc` | kT/C noise: `.noise` against kT/C, then a seeded transient noise source sized from it (TRRANDOM: `trnoise` cannot be seeded in ngspice 45), variance of held samples |
| 6 | `labs/lab6_jitter` | SNR with Gaussian clock-edge jitter from Python-generated PWL clocks against -20 log10(2 pi fin tau) |
| 7 | `labs/lab7_layout` | least-area layout of the lab-4 sampler: Magic Tcl written by Python, DRC, LVS, extraction, post-layout figures |

The frozen reference specification (brief's table, frozen limits, reasons) is `spec/reference.yaml`,
checked by `spec/reference.sha256`; the hand analysis behind it is `docs/hand-analysis.md`.

## How the grader works

`src/lodge/` is the shared machinery: `params` (validation), `render` (sandboxed Jinja2), `ngspice`
(batch runs with a time limit), `waves` (spicelib's raw reader), `measure` (pure functions on arrays,
each tested on synthetic signals), `spec` and `grade` (rows, limits, verdicts), `report`, `plots`, and one
small module per lab in `src/lodge/labs/`. Every bench of one lab at one corner runs in one ngspice
process (the models, `libs.tech/combined/sky130.lib.spice`, load once per corner: about 4 s); the three
corners run in parallel. Generated files (decks, raw waveforms, GDS, extraction netlists, reports) go
under `build/`, which git ignores.

## Benchmark (`make bench`, writes `build/bench.md`)

Measured 2026-12-16 on this machine (8 cores, full form, tt/ss/ff in parallel). Running every bench of a
corner in one ngspice process (one model load per corner) against one process per bench per corner:

| lab | grouped (s) | naive (s) | naive / grouped | model loads grouped / naive |
|---|---|---|---|---|
| lab2 | 19.4 | 29.9 | 1.54 | 3 / 9 |
| lab3 | 22.2 | 30.3 | 1.37 | 3 / 6 |
| lab4 | 22.6 | 31.0 | 1.37 | 3 / 6 |
| lab5 | 189.4 | 240.3 | 1.27 | 3 / 6 |
| lab6 | 581.8 | (one bench) | 1 | 3 / 3 |

Class grading (lab 2, 6 students): 1 job 90.7 s, 2 jobs 41.9 s (2.2x), 8 jobs 29.3 s (3.1x).
CI (`taskset -c 0,1 bash .ci/run` on a fresh clone): 1037 s on two cores.

## Repository map

```
labs/labN_name/        bench.sp.j2, spec.yaml, handout.md (lab 4 also sampler.sp.j2 and datasheet.md)
labs/common/           device, clock and accuracy macros shared by every bench
spec/                  frozen reference specification and its checksum
docs/                  hand analysis
src/lodge/             the grader (package), console command `lodge`
tests/cases/labN/      reference.yaml and planted wrong answers (wrong_*.yaml); planted.yaml lists the row each must fail
tests/fixtures/        files taken from elsewhere (none needed so far)
```
