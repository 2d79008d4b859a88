# Model parameter files

import math
import re
from pathlib import Path

# Every parameter of model/readout_model_pkg.sv, in the order written
NAMES = [
    "responsivity", "i_dark", "v_reset", "r_reset", "pd1", "pd2", "pd3", "v_clamp",
    "v_reference_floor",
    "sf0", "sf1", "sf2", "sf3", "tau_col", "pedestal", "pedestal_level",
    "pga_gain0", "pga_gain1", "pga_gain2", "pga_gain3", "pga_offset",
    "pga_compress", "pga_compress_scale", "tau_pga",
    "sha_gain", "sha_offset", "tau_sha", "reft", "refb",
]

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    """A parameter file or model run that cannot be used."""


def read(path):
    """Return {name: value} of a parameter file, every name present once and finite."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: parameter file is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = LINE.match(text)
        if not match:
            raise ModelError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, token = match.groups()
        if name not in NAMES:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            value = float(token)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is not a number: {token!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is not finite: {token!r}")
        values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"{path}: missing parameters: {', '.join(missing)}")
    return values


def write(path, values, header=()):
    """Write a parameter file with a few comment lines on top."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"cannot write {path}: missing parameters: {', '.join(missing)}")
    lines = [f"# {text}" for text in header]
    lines += [f"{name} = {values[name]:.9g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def plusargs(values):
    """Icarus plusargs that the model's package reads."""
    return [f"+{name}={values[name]:.12g}" for name in NAMES]
