# Settling time

import argparse

import numpy as np

from meas.data import MeasError, emit, locate, read_columns, read_wave, run


def _window(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasError("a waveform needs equal t and v lists of at least 2 points")
    if np.any(np.diff(t) < 0):
        raise MeasError("time goes backwards")
    if stop is not None:
        if not t[0] < stop <= t[-1]:
            raise MeasError(f"stop {stop:g} s lies outside the waveform ({t[0]:g} to {t[-1]:g} s)")
        v_stop = float(np.interp(stop, t, v))
        keep = t < stop
        t = np.append(t[keep], stop)
        v = np.append(v[keep], v_stop)
    if not t[0] <= start < t[-1]:
        raise MeasError(f"start {start:g} s lies outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    return t, v


def settling_time(t, v, start, tolerance=1e-3, final=None, stop=None):
    """Return the time after `start` from which |v - final| stays within tolerance.

    final defaults to the last value. The band is entered for the last
    time, so a ringing waveform counts from its last excursion.
    """
    if not tolerance > 0:
        raise MeasError(f"tolerance is {tolerance:g}, must be positive")
    t, v = _window(t, v, start, stop)
    final = float(v[-1]) if final is None else float(final)

    # Find the last sample outside the band
    error = v - final
    after = np.nonzero(t >= start)[0]
    outside = after[np.abs(error[after]) > tolerance]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == t.size - 1:
        raise MeasError(f"still {abs(error[last]) * 1e3:.3g} mV off the final value at the end of the waveform")

    # Interpolate the entry into the band
    edge = final + np.sign(error[last]) * tolerance
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    entry = t[last] + fraction * (t[last + 1] - t[last])
    return float(max(entry, start) - start)


def error_at(t, v, instant, final=None, stop=None):
    """Return v(instant) - final (V), final defaulting to the last value."""
    t, v = _window(t, v, t[0], stop)
    if not t[0] <= instant <= t[-1]:
        raise MeasError(f"sampling instant {instant:g} s lies outside the waveform")
    final = float(v[-1]) if final is None else float(final)
    return float(np.interp(instant, t, v) - final)


def parse_sample(text):
    name, separator, value = text.partition("=")
    if not separator or not name.isidentifier():
        raise argparse.ArgumentTypeError(f"expected NAME=TIME, got {text!r}")
    try:
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{value!r} is not a time") from None


def read_windows(path):
    """Read a table of settling windows: name, file, start, stop, tolerance (s, s, V)."""
    columns = read_columns(path, ["start", "stop", "tolerance"], text=["name", "file"])
    windows = []
    for k in range(len(columns["name"])):
        name = columns["name"][k]
        if not name.isidentifier():
            raise MeasError(f"{path}: window name {name!r} is not an identifier")
        windows.append((name, columns["file"][k], float(columns["start"][k]), float(columns["stop"][k]),
                        float(columns["tolerance"][k])))
    if not windows:
        raise MeasError(f"{path}: no window")
    return windows


def differential(path):
    t, vectors = read_wave(path)
    if len(vectors) == 1:
        return t, vectors[0]
    if len(vectors) == 2:
        return t, vectors[0] - vectors[1]
    raise MeasError(f"{path}: {len(vectors)} vectors in the file, expected 1 or 2")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meas.settle",
        description="Settling time of a step from a transient wrdata file holding the output "
        "(one vector) or both output lines (two vectors, taken as the first minus the second).",
    )
    parser.add_argument("--file", default="settle.txt", help="wrdata file in the run folder (default settle.txt)")
    parser.add_argument("--start", type=float, help="time of the step (s)")
    parser.add_argument("--stop", type=float, help="end of the step's window (s), default the end of the file")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="band around the final value (V)")
    parser.add_argument("--final", type=float, help="final value (V), default the value at the end")
    parser.add_argument(
        "--sample", type=parse_sample, action="append", default=[], metavar="NAME=TIME",
        help="also print error_NAME_mv, the error at this instant",
    )
    parser.add_argument(
        "--windows",
        help="table of windows (name, file, start, stop, tolerance), each settled to the value at its stop; "
        "prints settle_NAME_ns for each and settle_ns, the longest",
    )
    args = parser.parse_args(argv)

    # Settle every window of a table, the figure is the slowest
    if args.windows:
        worst = None
        for name, file, start, stop, tolerance in read_windows(locate(args.windows)):
            t, v = differential(locate(file))
            settle = settling_time(t, v, start, tolerance, None, stop)
            emit(f"settle_{name}_ns", settle * 1e9)
            worst = settle if worst is None else max(worst, settle)
        emit("settle_ns", worst * 1e9)
        return

    if args.start is None:
        raise MeasError("give --start, or --windows")
    t, v = differential(locate(args.file))
    settle = settling_time(t, v, args.start, args.tolerance, args.final, args.stop)
    emit("settle_ns", settle * 1e9)
    for name, instant in args.sample:
        emit(f"error_{name}_mv", error_at(t, v, instant, args.final, args.stop) * 1e3)


if __name__ == "__main__":
    run("meas.settle", main)
