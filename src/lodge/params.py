"""Student parameter files are untrusted data: validated against the lab's schema before anything renders.

Only finite numbers within the schema's range reach a template; strings, booleans, lists, unknown keys and
missing keys are refused with a message naming the file and the key.
"""
import math
import re
from pathlib import Path

import yaml

from .errors import LodgeError

MAX_FILE_BYTES = 64 * 1024


class _Loader(yaml.SafeLoader):
    """SafeLoader that reads 1e9 and 5e-1 as numbers (YAML 1.2), where YAML 1.1 would make them strings."""


_Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?(?:[0-9][0-9_]*)(?:\.[0-9_]*)?(?:[eE][-+]?[0-9]+)$"),
    list("-+0123456789"))


def load_yaml(path: Path, what: str = "file") -> dict:
    path = Path(path)
    if not path.is_file():
        raise LodgeError(f"{path}: {what} not found")
    if path.stat().st_size > MAX_FILE_BYTES:
        raise LodgeError(f"{path}: {what} larger than {MAX_FILE_BYTES} bytes")
    try:
        data = yaml.load(path.read_text(encoding="utf-8"), Loader=_Loader)  # noqa: S506 (safe loader)
    except (yaml.YAMLError, UnicodeDecodeError) as exc:
        first = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise LodgeError(f"{path}: malformed YAML ({first})") from None
    if not isinstance(data, dict):
        raise LodgeError(f"{path}: expected a mapping of key: number, got {type(data).__name__}")
    return data


def validate(schema: dict, data: dict, source: Path) -> dict:
    """Return {key: float or int} for every schema key, or raise LodgeError naming the key."""
    for key in data:
        if not isinstance(key, str) or key not in schema:
            raise LodgeError(f"{source}: key {key!r}: unknown parameter (allowed: {', '.join(sorted(schema))})")
    clean = {}
    for key, rule in schema.items():
        if key not in data:
            if "default" in rule:
                clean[key] = rule["default"]
                continue
            raise LodgeError(f"{source}: key {key!r}: missing ({rule.get('desc', '')}, {rule['unit']})")
        value = data[key]
        # bool is an int in Python; a switch width of True is not a number.
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LodgeError(f"{source}: key {key!r}: expected a number in {rule['unit']}, got {type(value).__name__}")
        if not math.isfinite(value):
            raise LodgeError(f"{source}: key {key!r}: {value} is not a finite number")
        if rule.get("integer"):
            if float(value) != int(value):
                raise LodgeError(f"{source}: key {key!r}: expected a whole number, got {value}")
            value = int(value)
        else:
            value = float(value)
        lo, hi = rule["min"], rule["max"]
        # allow_zero: 0 means "leave the device out" (e.g. no dummy switch); else the device's minimum holds.
        if not (lo <= value <= hi or (value == 0 and rule.get("allow_zero"))):
            raise LodgeError(
                f"{source}: key {key!r}: {value} {rule['unit']} outside the allowed range {lo} to {hi} {rule['unit']}")
        clean[key] = value
    return clean


def load_params(schema: dict, path: Path) -> dict:
    return validate(schema, load_yaml(path, "parameter file"), Path(path))
