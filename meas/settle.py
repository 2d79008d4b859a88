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


def settling_time(t, v, start, tolerance=1e-3, final=None, stop=None, expected=None, initial=None):
    """Return the time after `start` from which |v - final| stays within tolerance.

    final defaults to the last value. The band is entered for the last
    time, so a ringing waveform counts from its last excursion. With
    `expected`, the step from v(initial) to final, initial defaulting to
    start, must match it within 1 %.
    """
    if not tolerance > 0:
        raise MeasError(f"tolerance is {tolerance:g}, must be positive")
    if expected is not None:
        level = error_at(t, v, start if initial is None else initial, final=0.0)
    t, v = _window(t, v, start, stop)
    final = float(v[-1]) if final is None else float(final)
    if expected is not None:
        check_step(level, final, expected)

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


def check_step(initial, final, expected, share=0.01):
    """Fail unless final - initial lies within `share` of the expected step."""
    if expected == 0:
        raise MeasError("expected step is zero, no settling time can be taken")
    step = final - initial
    if abs(step - expected) > share * abs(expected):
        raise MeasError(f"step is {step * 1e3:.4g} mV against {expected * 1e3:.4g} mV expected, "
                        f"off by more than {share:.0%}, so it gives no settling time")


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


def _names(path, columns):
    for name in columns["name"]:
        if not name.isidentifier():
            raise MeasError(f"{path}: name {name!r} is not an identifier")
    if not columns["name"]:
        raise MeasError(f"{path}: no row")
    return columns["name"]


def read_windows(path):
    """Read a table of settling windows: name, file, start, stop, tolerance (s, s, V).

    Optional columns: expected, the step (V), and initial, the instant of
    the level that the step starts from (s, default start).
    """
    columns = read_columns(path, ["start", "stop", "tolerance"], text=["name", "file"],
                           optional=["expected", "initial"])
    windows = []
    for k, name in enumerate(_names(path, columns)):
        expected = float(columns["expected"][k]) if "expected" in columns else None
        initial = float(columns["initial"][k]) if "initial" in columns else None
        windows.append((name, columns["file"][k], float(columns["start"][k]), float(columns["stop"][k]),
                        float(columns["tolerance"][k]), expected, initial))
    return windows


def read_samples(path):
    """Read a table of sampling instants: name, file, instant, reference (s)."""
    columns = read_columns(path, ["instant", "reference"], text=["name", "file"])
    return [(name, columns["file"][k], float(columns["instant"][k]), float(columns["reference"][k]))
            for k, name in enumerate(_names(path, columns))]


def read_lags(path):
    """Read a table of delays: name, lag (s)."""
    columns = read_columns(path, ["lag"], text=["name"])
    return [(name, float(columns["lag"][k])) for k, name in enumerate(_names(path, columns))]


def worst(values, key=abs):
    """Return the value of the largest key, the first one on a tie."""
    if not values:
        raise MeasError("no value to choose from")
    return max(values, key=key)


def differential(path):
    t, vectors = read_wave(path)
    if len(vectors) == 1:
        return t, vectors[0]
    if len(vectors) == 2:
        return t, vectors[0] - vectors[1]
    raise MeasError(f"{path}: {len(vectors)} vectors in the file, expected 1 or 2")


def tables(windows, samples, lags):
    waves = {}

    def wave(file):
        if file not in waves:
            waves[file] = differential(locate(file))
        return waves[file]

    # Settle every window, the figure is the slowest
    if windows:
        times = []
        for name, file, start, stop, tolerance, expected, initial in read_windows(locate(windows)):
            t, v = wave(file)
            settle = settling_time(t, v, start, tolerance, None, stop, expected, initial)
            emit(f"settle_{name}_ns", settle * 1e9)
            times.append(settle)
        emit("settle_ns", worst(times, key=float) * 1e9)

    # Compare each sample with its reference, the figure is the largest magnitude
    if samples:
        errors = []
        for name, file, instant, reference in read_samples(locate(samples)):
            t, v = wave(file)
            error = error_at(t, v, instant, final=error_at(t, v, reference, final=0.0))
            emit(f"error_{name}_mv", error * 1e3)
            errors.append(error)
        emit("edge_error_mv", abs(worst(errors)) * 1e3)

    # Take the longest delay
    if lags:
        delays = []
        for name, lag in read_lags(locate(lags)):
            emit(f"lag_{name}_ns", lag * 1e9)
            delays.append(lag)
        emit("far_lag_ns", worst(delays, key=float) * 1e9)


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
        help="table of windows (name, file, start, stop, tolerance, optional expected step), each settled "
        "to the value at its stop; prints settle_NAME_ns for each and settle_ns, the longest",
    )
    parser.add_argument(
        "--samples",
        help="table of sampling instants (name, file, instant, reference); prints error_NAME_mv, "
        "v(instant) - v(reference), for each and edge_error_mv, the largest in magnitude",
    )
    parser.add_argument(
        "--lags",
        help="table of delays (name, lag); prints lag_NAME_ns for each and far_lag_ns, the longest",
    )
    args = parser.parse_args(argv)

    if args.windows or args.samples or args.lags:
        tables(args.windows, args.samples, args.lags)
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
