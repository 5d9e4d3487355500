"""One module per lab: what its bench needs (context), what it measures, what it plots.

Everything else (validation, rendering, running ngspice per corner, grading, reports) is shared in
lodge.grade, so a lab module holds only what is particular to that lab.
"""
import copy
import importlib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import yaml

from .. import netlist
from ..conditions import ConditionSet
from ..errors import LodgeError
from ..paths import LABS

BENCH_DECK = "bench.sp"  # the first stage's deck of a lab that does not split it (Lab.decks)
LAB_IDS = ("lab1", "lab2", "lab3", "lab4", "lab5", "lab6", "lab7", "lab8", "lab9", "lab9_layout")


@dataclass
class CornerResult:
    """What one corner's simulation gave: figures by row name, and arrays kept for plots and notes."""
    figures: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)
    extras: dict = field(default_factory=dict)
    data: dict = field(default_factory=dict)
    tool_error: str | None = None  # the condition could not be measured (tool failure): an ERROR, not a grade


@lru_cache(maxsize=32)
def _read_spec(path: str, mtime_ns: int) -> dict:
    """spec.yaml parsed once per version of the file (a grade reads it several times)."""
    with open(path, encoding="utf-8") as fh:
        return yaml.safe_load(fh)


@dataclass
class Deck:
    """One ngspice process of a corner: its file name, the template's bench blocks it runs, values that
    override the lab's context for this deck alone, a label for progress lines, and the stop time of its
    transient (seconds) when it runs one long transient, so progress can say how far through it is."""
    name: str
    benches: tuple
    context: dict = field(default_factory=dict)
    label: str = ""
    tran_stop_s: float | None = None


class BenchError(LodgeError):
    """The bench could not measure to its own accuracy (a sweep that did not converge, a read-out that
    missed the hold phase): a fault of the bench or the tool, never of the student's design. It ends the
    grade as a tool error (exit 2), never as a FAIL row."""


class Lab:
    id: str = ""
    folder: str = ""
    title: str = ""
    simulated: bool = True
    timeout_s: float = 1800.0

    @property
    def path(self) -> Path:
        return LABS / self.folder

    @property
    def spec(self) -> dict:
        path = self.path / "spec.yaml"
        return copy.deepcopy(_read_spec(str(path), path.stat().st_mtime_ns))

    @property
    def conditions(self) -> ConditionSet:
        """The PVT conditions this lab grades (spec.yaml `conditions:`; lodge.conditions)."""
        return ConditionSet.from_spec(self.spec)

    template: str = "bench.sp.j2"
    benches: tuple = ()  # the bench blocks of the template, run in turn by one ngspice process per corner
    stages: int = 1  # decks() is asked once per stage; a stage may read the raw files of the one before

    def decks(self, params: dict, corner: str, short: bool, run_dir: Path, stage: int) -> list[Deck]:
        """The ngspice decks of one stage of a corner, run in parallel. Default: one deck with every bench
        (one model load per corner). A lab overrides this to split a long transient into processes that run
        side by side, or to size a second stage from the first one's results in run_dir."""
        return [Deck(BENCH_DECK, tuple(self.benches))]

    def param_schema(self) -> dict:
        return self.spec["params"]

    def row_data(self) -> list[dict]:
        return self.spec["rows"]

    def context(self, params: dict, corner: str, short: bool) -> dict:
        """Numbers the template needs beyond the validated parameters and the condition (the engine gives
        every template `corner` (the condition's name), `process` (the model section), `vdd` and `temp_c`)."""
        raise NotImplementedError

    def measure(self, run_dir: Path, params: dict, corner: str, short: bool) -> CornerResult:
        raise NotImplementedError

    def plots(self, params: dict, results: dict, out_dir: Path) -> list[Path]:
        return []

    def notes_md(self, params: dict, results: dict) -> str:
        return ""


class SamplerLab(Lab):
    """A lab whose first-stage deck (BENCH_DECK) simulates one block subcircuit as X1, the schematic's or, after
    layout, the extraction's (labs 4, 8, 9: lodge.layout.flow puts extraction_context in its template). Its
    oxide-stress and junction rows read every FET of the subcircuit as that deck simulated it, at the FET's own
    terminal nodes: after layout those are the extracted terminals (net.tN), not the nets' label points, so a
    junction whose two sides are one net in the schematic (a well tied to a diffusion in it) but part of a
    resistive well apart in the layout is read across that resistance."""
    sampler_subckt: str = ""
    probe_skip: tuple = ()  # ports the bench does not write (lab 8: vss is its ground node)

    def sampler_text(self, params: dict) -> str:
        raise NotImplementedError

    def saved_nodes(self, params: dict, extracted: str | None = None) -> list[str]:
        """The bench's ports and every node a device of the schematic touches (x1.*), then, after layout, every
        device terminal of the extracted subcircuit: each figure reads the terminals of the devices simulated,
        and the plots and the well junctions read the label points, which the extraction keeps."""
        nodes = netlist.probe_nodes(self.sampler_text(params), self.sampler_subckt, skip=self.probe_skip)
        if extracted:
            nodes += [n for n in netlist.probe_nodes(extracted, self.sampler_subckt, skip=self.probe_skip)
                      if n not in nodes]
        return nodes

    def saved_text(self, params: dict, extracted: str | None = None) -> str:
        return " ".join(f"v({n})" for n in self.saved_nodes(params, extracted))

    def extraction_context(self, params: dict, extracted: str) -> dict:
        """Template values that put the extracted subcircuit in the place of the schematic, and write its nodes."""
        return {f"{self.sampler_subckt}_netlist": extracted, "saved": self.saved_text(params, extracted)}

    def simulated_devices(self, run_dir: Path, params: dict) -> tuple[list, list, dict]:
        """(ports, devices, {FET name: schematic FET name}) of the subcircuit as run_dir's first deck simulated
        it (the junction lines the bench adds included)."""
        ports, devices = netlist.subckt_devices((run_dir / BENCH_DECK).read_text(), self.sampler_subckt)
        _, schematic = netlist.subckt_devices(self.sampler_text(params), self.sampler_subckt)
        return ports, devices, netlist.schematic_names(devices, schematic)


def get(lab_id: str) -> Lab:
    if lab_id not in LAB_IDS:
        raise LodgeError(f"{lab_id}: unknown lab (choose one of {', '.join(LAB_IDS)})")
    try:
        module = importlib.import_module(f".{lab_id}", __name__)
    except ModuleNotFoundError:
        raise LodgeError(f"{lab_id}: this lab is not built yet") from None
    return module.LAB
