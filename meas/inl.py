# Endpoint INL

import argparse

import numpy as np

from meas.data import MeasError, emit, locate, read_columns, run

FULL_SCALE = 2.0


def endpoint_inl(x, y, swing=None, low=0.0, high=0.5, full_scale=FULL_SCALE):
    """Return the endpoint INL in percent of full scale.

    x is the pixel-node swing and y the output (V). Only points whose
    pixel output swing (`swing`, or x itself when not given) lies in
    low..high count. The line runs through the first and last of them
    by x, and the INL is the largest |y - line| over full_scale.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    swing = x if swing is None else np.asarray(swing, dtype=float)
    if not (x.ndim == 1 and x.shape == y.shape == swing.shape):
        raise MeasError("x, y and swing must be equal lists")

    # Keep the points inside the swing window
    keep = (swing >= low) & (swing <= high)
    x, y = x[keep], y[keep]
    if x.size < 3:
        raise MeasError(f"{x.size} point(s) with a swing in {low:g}..{high:g} V, an INL needs 3")

    # Draw the endpoint line
    # Order by x, and by y where x ties, so the order of the input never matters
    order = np.lexsort((y, x))
    x, y = x[order], y[order]
    if x[-1] - x[0] <= 0:
        raise MeasError("the points span no range of x")
    slope = (y[-1] - y[0]) / (x[-1] - x[0])
    line = y[0] + slope * (x - x[0])

    return float(np.max(np.abs(y - line)) / full_scale * 100.0)


def worst_inl(groups, low=0.0, high=0.5, full_scale=FULL_SCALE):
    """Return (worst INL %, its key) over {key: (x, y, swing)}."""
    if not groups:
        raise MeasError("no pixel to take an INL of")
    results = {key: endpoint_inl(x, y, swing, low, high, full_scale) for key, (x, y, swing) in groups.items()}
    key = max(results, key=results.get)
    return results[key], key


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meas.inl",
        description="Endpoint INL from a table with the columns x (pixel-node swing, V), y (output, V) "
        "and, optionally, swing (pixel output swing, V, used to pick the points).",
    )
    parser.add_argument("--file", default="inl.csv", help="table in the run folder (default inl.csv)")
    parser.add_argument("--low", type=float, default=0.0, help="lowest pixel output swing kept (V)")
    parser.add_argument("--high", type=float, default=0.5, help="highest pixel output swing kept (V)")
    args = parser.parse_args(argv)

    path = locate(args.file)
    columns = read_columns(path, ["x", "y"], optional=["swing"])
    inl = endpoint_inl(columns["x"], columns["y"], columns.get("swing"), args.low, args.high)
    emit("inl_pct", inl)


if __name__ == "__main__":
    run("meas.inl", main)
