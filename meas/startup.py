# Start-up time

import argparse
import re

import numpy as np

from meas.data import MeasError, emit, locate, read_table, run

# Output pairs of the two stages and the clock whose falling edge samples them
STAGES = {"pga": ("pgap", "pgan", "clk_p2"), "sha": ("outp", "outn", "clk_p1")}
CURRENT_CLOCK = "clk_p2"


def load(path):
    """Return {column name: values} of a wrdata file written with its vector names.

    A name v(node) is also reachable as node.
    """
    header, table = read_table(path)
    if header is None:
        raise MeasError(f"{path}: no header line naming the vectors (set wr_vecnames)")
    columns = {}
    for index, name in enumerate(header):
        name = name.strip().lower()
        columns[re.sub(r"^v\((.+)\)$", r"\1", name)] = table[:, index]
    time = table[:, 0]
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasError(f"{path}: time must rise over at least 2 points")
    columns["time"] = time
    return columns


def need(columns, name):
    if name not in columns:
        raise MeasError(f"column {name!r} is missing")
    return columns[name]


def crossings(t, x, level, rising):
    """Return the interpolated times where x crosses level upwards (rising) or downwards."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    before, after = x[:-1] - level, x[1:] - level
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def ramp_time(t, supply, level):
    """Return the first time the supply reaches level (V)."""
    if supply[0] >= level:
        return float(t[0])
    found = crossings(t, supply, level, rising=True)
    if found.size == 0:
        raise MeasError(f"the supply never reaches {level:g} V (largest {np.max(supply):.4g} V)")
    return float(found[0])


def sample_instants(t, clock, guard):
    """Return the instants guard (s) ahead of each falling edge of a clock."""
    top = float(np.max(clock))
    if not top > 0:
        raise MeasError("the clock never rises")
    instants = crossings(t, clock, 0.5 * top, rising=False) - guard
    instants = instants[instants >= t[0]]
    if instants.size < 2:
        raise MeasError("fewer than 2 clock periods in the waveform")
    return instants


def entry_time(times, values, band, hold, final=None):
    """Return the time from which sampled values stay within band of their final value.

    final defaults to the last sample. The band is entered for the last
    time, interpolated between the last sample outside it and the next, so
    a ringing signal counts from its last excursion. The values must then
    stay in band for at least hold (s) before the end, or they never settled.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or times.shape != values.shape:
        raise MeasError("a settling series needs equal times and values of at least 2 samples")
    if not np.all(np.isfinite(values)):
        raise MeasError("a sampled value is not finite")
    if not band > 0:
        raise MeasError(f"band is {band:g}, must be positive")
    final = float(values[-1]) if final is None else float(final)

    error = values - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        entry = float(times[0])
    else:
        last = int(outside[-1])
        if last == times.size - 1:
            raise MeasError(f"still {abs(error[last]):.3g} off the final value at the end")
        edge = final + np.sign(error[last]) * band
        fraction = (values[last] - edge) / (values[last] - values[last + 1])
        entry = float(times[last] + fraction * (times[last + 1] - times[last]))
    if times[-1] - entry < hold:
        raise MeasError(
            f"in band only for the last {(times[-1] - entry) * 1e6:.3g} us, less than {hold * 1e6:.3g} us, "
            "so it never settled"
        )
    return entry


def series(columns, guard):
    """Return {name: (sample times, values, kind)} of every quantity that must settle."""
    t = columns["time"]
    found = {}
    for stage, (positive, negative, clock) in STAGES.items():
        instants = sample_instants(t, need(columns, clock), guard)
        common = 0.5 * (need(columns, positive) + need(columns, negative))
        found[f"{stage}_cm"] = (instants, np.interp(instants, t, common), "cm")
    instants = sample_instants(t, need(columns, CURRENT_CLOCK), guard)
    currents = [name for name in columns if name.startswith("ib_")]
    if not currents:
        raise MeasError("no bias current column (ib_...)")
    for name in currents:
        found[name] = (instants, np.interp(instants, t, columns[name]), "current")
    return found


def ready_time(columns, level=3.0, current_band=0.01, cm_band=0.010, hold=5e-6, guard=2e-9):
    """Return (ready time in s, {name: entry time in s}) from the start-up waveforms."""
    t = columns["time"]
    start = ramp_time(t, need(columns, "supply"), level)
    entries = {}
    for name, (instants, values, kind) in series(columns, guard).items():
        if kind == "current":
            final = float(values[-1])
            if not abs(final) > 0:
                raise MeasError(f"{name} ends at zero")
            band = current_band * abs(final)
        else:
            band = cm_band
        try:
            entries[name] = entry_time(instants, values, band, hold)
        except MeasError as error:
            raise MeasError(f"{name}: {error}") from None
    return max(0.0, max(entries.values()) - start), entries


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meas.startup",
        description="Start-up time from a transient wrdata file (set wr_vecnames) with the columns "
        "supply, clk_p1, clk_p2, pgap, pgan, outp, outn and the bias currents ib_...: the time from the "
        "supply reaching --level until every bias current is within --current-band of its final value and "
        "both output common modes within --cm-band, and stay there. The PGA and the currents are sampled "
        "at the end of each P2, the SHA at the end of each P1. Columns peak_NAME print NAME_peak_ma, "
        "their largest magnitude, and fwd_NAME print NAME_junction_peak_ma, their largest forward current "
        "(negative where the junction stayed reverse-biased throughout).",
    )
    parser.add_argument("--file", default="startup.txt", help="wrdata file in the run folder (default startup.txt)")
    parser.add_argument("--level", type=float, default=3.0, help="supply level that starts the count (V)")
    parser.add_argument("--current-band", type=float, default=0.01, help="band of the currents, share of final")
    parser.add_argument("--cm-band", type=float, default=0.010, help="band of the common modes (V)")
    parser.add_argument("--hold", type=float, default=5e-6, help="time in band needed before the end (s)")
    parser.add_argument("--guard", type=float, default=2e-9, help="sample this long before each falling edge (s)")
    args = parser.parse_args(argv)

    columns = load(locate(args.file))
    ready, entries = ready_time(columns, args.level, args.current_band, args.cm_band, args.hold, args.guard)
    emit("ready_us", ready * 1e6)
    start = ramp_time(columns["time"], columns["supply"], args.level)
    for name, entry in sorted(entries.items(), key=lambda item: item[1]):
        print(f"{name} settled {(entry - start) * 1e6:.3f} us after the supply reached {args.level:g} V")

    # Print the peak currents
    for name, values in columns.items():
        if name.startswith("peak_") and len(name) > 5:
            emit(f"{name[5:]}_peak_ma", float(np.max(np.abs(values))) * 1e3)
        elif name.startswith("fwd_") and len(name) > 4:
            # Signed, so that a junction that never conducts prints its reverse leakage, not a zero
            emit(f"{name[4:]}_junction_peak_ma", float(np.max(values)) * 1e3)


if __name__ == "__main__":
    run("meas.startup", main)
