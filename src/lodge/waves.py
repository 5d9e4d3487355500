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
    # Every trace in one pass over the file: read one by one, spicelib reads the whole data section again for
    # each trace and each trace keeps that copy alive, so memory grows as traces x file size (an extracted
    # block's bench that writes every device terminal, 220 traces of a 100 MB file, took 24 GB).
    raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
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
