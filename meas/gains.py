# Gain ratio error

import argparse
import itertools

import numpy as np

from meas.data import MeasError, emit, locate, read_columns, run

NOMINAL = {0: 0.5, 1: 1.0, 2: 1.5, 3: 2.0}


def two_point_gain(x1, y1, x2, y2):
    if x2 == x1:
        raise MeasError(f"both inputs are {x1:g} V, no slope")
    return (y2 - y1) / (x2 - x1)


def ratio_error(gain_i, gain_j, nominal_i, nominal_j):
    """|(Gi/Gj) / (Ni/Nj) - 1| in percent."""
    if gain_j == 0:
        raise MeasError("a measured gain is zero")
    return abs((gain_i / gain_j) / (nominal_i / nominal_j) - 1.0) * 100.0


def worst_ratio_error(gains, nominal=NOMINAL):
    """Return (worst ratio error %, (i, j)) over every ordered pair of codes.

    Both orders of each pair are taken, because |r - 1| and |1/r - 1|
    differ slightly, so the result does not depend on the order in
    which the codes come.
    """
    if len(gains) < 2:
        raise MeasError(f"{len(gains)} gain code(s), a ratio needs 2")
    for code in gains:
        if code not in nominal:
            raise MeasError(f"gain code {code} has no nominal gain")
    worst = None
    for i, j in itertools.permutations(sorted(gains), 2):
        error = ratio_error(gains[i], gains[j], nominal[i], nominal[j])
        if worst is None or error > worst[0]:
            worst = (error, (i, j))
    return worst


def gains_from_table(codes, inputs, outputs, span="full"):
    """Measure each code's gain from its rows, sorted by input.

    span "full" takes the slope from the smallest to the largest input,
    which holds the full-scale point; "low" takes the two smallest inputs.
    """
    if span not in ("full", "low"):
        raise MeasError(f"span {span!r} is neither full nor low")
    measured = {}
    for code in sorted(set(codes)):
        rows = sorted((inputs[k], outputs[k]) for k, value in enumerate(codes) if value == code)
        if len(rows) < 2:
            raise MeasError(f"gain code {code} has {len(rows)} row(s), expected at least 2")
        last = rows[1] if span == "low" else rows[-1]
        measured[code] = two_point_gain(*rows[0], *last)
    return measured


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meas.gains",
        description="Gain ratio error from a table with the columns code (0..3), vin and vout (V), "
        "at least two rows for each code. The codes are compared over their two smallest inputs and "
        "over their full range, and ratio_error_pct is the worse.",
    )
    parser.add_argument("--file", default="gains.csv", help="table in the run folder (default gains.csv)")
    parser.add_argument("--codes", type=int, default=4, help="number of gain codes that must be present")
    args = parser.parse_args(argv)

    columns = read_columns(locate(args.file), ["code", "vin", "vout"])
    codes = columns["code"]
    if np.any(codes != np.round(codes)):
        raise MeasError("a gain code is not an integer")
    codes = [int(code) for code in codes]

    # Compare the codes over their low inputs and over their full range
    worst = None
    for span in ("low", "full"):
        measured = gains_from_table(codes, columns["vin"], columns["vout"], span)
        if len(measured) != args.codes:
            raise MeasError(f"{len(measured)} gain code(s) in the table, expected {args.codes}")
        for code, gain in measured.items():
            emit(f"gain_code{code}_{span}", gain)
        error, pair = worst_ratio_error(measured)
        emit(f"ratio_error_{span}_pct", error)
        if worst is None or error > worst[0]:
            worst = (error, pair, span)

    error, (i, j), span = worst
    print(f"worst pair: codes {i} and {j}, {span} range")
    emit("ratio_error_pct", error)


if __name__ == "__main__":
    run("meas.gains", main)
