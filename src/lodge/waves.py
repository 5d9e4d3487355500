"""Read ngspice binary raw files with spicelib's reader into plain numpy arrays keyed by lower-case name."""
import logging
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .errors import LodgeError

logging.getLogger("spicelib").setLevel(logging.WARNING)


def read(path: Path) -> dict[str, np.ndarray]:
    path = Path(path)
    if not path.is_file():
        raise LodgeError(f"{path}: simulator wrote no result file")
    raw = RawRead(str(path), dialect="ngspice", verbose=False)
    waves = {}
    for name in raw.get_trace_names():
        wave = np.asarray(raw.get_wave(name))
        key = name.lower()
        if key == "time":
            wave = np.abs(wave.real)  # ngspice marks some time points with a negative sign
        elif key == "frequency":
            wave = wave.real
        waves[key] = wave
    return waves
