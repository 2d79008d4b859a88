# Bench data files

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasError(Exception):
    """A measure that cannot be made from the data at hand."""


NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def run_folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise MeasError("SIGNOFF_DIR is not set, so there is no run folder to read")
    folder = Path(value)
    if not folder.is_dir():
        raise MeasError(f"run folder {folder} does not exist")
    return folder


def locate(name, folder=None):
    path = Path(name)
    if path.is_absolute():
        return path
    return Path(folder if folder is not None else run_folder()) / path


def environment_number(name):
    """Read a number that signoff passes in the environment (SIGNOFF_REFT, ...)."""
    value = os.environ.get(name)
    if value is None or value.strip() == "":
        raise MeasError(f"{name} is not set")
    try:
        number = float(value)
    except ValueError:
        raise MeasError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasError(f"{name} is not finite: {value!r}")
    return number


def _split(line):
    if "," in line:
        return [token.strip() for token in line.split(",")]
    return line.split()


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_rows(path):
    """Return (header or None, [(line number, tokens)]) of a text table.

    Fields are separated by commas or by white space. A first line of
    names only is the header (ngspice writes one under `set wr_vecnames`).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: file is missing")
    raw = path.read_bytes()
    if not raw.strip():
        raise MeasError(f"{path}: file is empty")
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise MeasError(f"{path}: not a text table") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.strip():
            rows.append((number, _split(line)))
    if not rows:
        raise MeasError(f"{path}: file is empty")

    # Take a first line of names only as the header
    header = None
    first = rows[0][1]
    if not any(_is_number(token) for token in first) and all(first):
        header = first
        rows = rows[1:]
    if not rows:
        raise MeasError(f"{path}: header but no data")

    # Reject ragged rows, a short last one as a cut-off write
    width = len(header) if header is not None else len(rows[0][1])
    for index, (number, tokens) in enumerate(rows):
        if len(tokens) != width:
            if index == len(rows) - 1 and len(tokens) < width:
                raise MeasError(f"{path}: truncated at line {number} ({len(tokens)} of {width} fields)")
            raise MeasError(f"{path}: line {number} has {len(tokens)} fields, expected {width}")
    return header, rows


def _number(path, line, token):
    try:
        value = float(token)
    except ValueError:
        raise MeasError(f"{path}: line {line}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasError(f"{path}: line {line}: value is {token}")
    return value


def read_table(path):
    """Return (header or None, 2-D float array) of an all-numeric table."""
    header, rows = read_rows(path)
    table = np.array([[_number(path, number, token) for token in tokens] for number, tokens in rows])
    return header, table


def read_columns(path, numeric, text=(), optional=()):
    """Return {column: values} from a table with a header line.

    Columns in `numeric` and `optional` become float arrays, those in
    `text` lists of strings. An optional column may be absent. Other
    columns are ignored.
    """
    header, rows = read_rows(path)
    if header is None:
        raise MeasError(f"{path}: no header line naming the columns")
    names = [name.strip().lower() for name in header]
    columns = {}
    for name in list(numeric) + list(text) + list(optional):
        if name not in names:
            if name in optional:
                continue
            raise MeasError(f"{path}: column {name!r} is missing (header: {', '.join(names)})")
        index = names.index(name)
        if name in text:
            values = [tokens[index] for _, tokens in rows]
            for (number, _), value in zip(rows, values):
                if not value:
                    raise MeasError(f"{path}: line {number}: {name} is empty")
            columns[name] = values
        else:
            columns[name] = np.array([_number(path, number, tokens[index]) for number, tokens in rows])
    return columns


def _check_scale(path, scale, what):
    if scale.size < 2:
        raise MeasError(f"{path}: only {scale.size} point(s)")
    if np.any(np.diff(scale) < 0):
        raise MeasError(f"{path}: {what} goes backwards")


def read_wave(path, count=None):
    """Return (t, [v1, v2, ...]) from a transient wrdata file.

    ngspice writes the pairs "t v1 t v2 ..." on each line, or
    "t v1 v2 ..." under `set wr_singlescale`; both are read. `count`,
    when given, is the number of vectors the file must hold.
    """
    header, table = read_table(path)
    width = table.shape[1]

    paired = width % 2 == 0 and all(np.array_equal(table[:, 0], table[:, k]) for k in range(0, width, 2))
    if header is not None and width > 2:
        paired = header[2] == header[0]
    if paired:
        for k in range(0, width, 2):
            if not np.array_equal(table[:, 0], table[:, k]):
                raise MeasError(f"{path}: time columns of the vectors differ")
        vectors = [table[:, k + 1] for k in range(0, width, 2)]
    else:
        if width < 2:
            raise MeasError(f"{path}: one column only, no vector")
        vectors = [table[:, k] for k in range(1, width)]

    if count is not None and len(vectors) != count:
        raise MeasError(f"{path}: {len(vectors)} vector(s), expected {count}")
    time = table[:, 0]
    _check_scale(path, time, "time")
    return time, vectors


def read_complex(path, count=None):
    """Return (f, [x1, x2, ...]) of complex vectors from an AC wrdata file.

    ngspice writes "f re1 im1 f re2 im2 ..." on each line, or
    "f re1 im1 re2 im2 ..." under `set wr_singlescale`.
    """
    header, table = read_table(path)
    width = table.shape[1]

    paired = width % 3 == 0 and all(np.array_equal(table[:, 0], table[:, k]) for k in range(0, width, 3))
    if header is not None and width > 3:
        paired = header[3] == header[0]
    if paired:
        for k in range(0, width, 3):
            if not np.array_equal(table[:, 0], table[:, k]):
                raise MeasError(f"{path}: frequency columns of the vectors differ")
        vectors = [table[:, k + 1] + 1j * table[:, k + 2] for k in range(0, width, 3)]
    elif width % 2 == 1 and width >= 3:
        vectors = [table[:, k] + 1j * table[:, k + 1] for k in range(1, width, 2)]
    else:
        raise MeasError(f"{path}: {width} columns is no layout of complex vectors")

    if count is not None and len(vectors) != count:
        raise MeasError(f"{path}: {len(vectors)} complex vector(s), expected {count}")
    frequency = table[:, 0]
    _check_scale(path, frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasError(f"{path}: frequency starts at {frequency[0]:g} Hz")
    if np.any(np.diff(frequency) == 0):
        raise MeasError(f"{path}: repeated frequency point")
    return frequency, vectors


def emit(name, value):
    """Print one figure as signoff reads it."""
    if not NAME.match(name):
        raise MeasError(f"figure name {name!r} is not an identifier")
    value = float(value)
    if not math.isfinite(value):
        raise MeasError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def run(program, main, argv=None):
    """Run a command-line tool, exit 1 with the reason when a measure fails."""
    try:
        main(argv)
    except MeasError as error:
        sys.stdout.flush()
        print(f"{program}: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
