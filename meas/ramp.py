# Illumination ramp

import argparse

import numpy as np

from meas.codes import code_error
from meas.data import MeasError, emit, environment_number, locate, read_columns, read_wave, run
from meas.inl import endpoint_inl

SAMPLE_COLUMNS = ["row", "col", "vdiff", "col_reset", "col_signal", "pix_reset", "pix_signal"]


def read_samples(path):
    """Read the ADC samples of a ramp run.

    The deck writes one line per ADC sample under a header line naming
    the columns, separated by commas or white space (echo ... >> file):

    | column     | meaning                                                  |
    |------------|----------------------------------------------------------|
    | row        | ROW_ID at the STROBE                                     |
    | col        | COL_ID at the STROBE                                     |
    | vdiff      | V(OUTP) - V(OUTN) at the STROBE edge (V)                 |
    | col_reset  | column level held at the end of SHR, reset (V)           |
    | col_signal | column level held at the end of SHS, signal (V)          |
    | pix_reset  | pixel node at the end of SHR (V)                         |
    | pix_signal | pixel node at the end of SHS (V)                         |

    The swings are reset minus signal, so light gives positive swings.
    Note that ngspice's echo prints 6 significant digits, which leaves
    10 uV steps at 1.6 V. Other columns may follow and are ignored.
    """
    columns = read_columns(path, SAMPLE_COLUMNS)
    for name in ("row", "col"):
        ids = columns[name]
        if np.any(ids != np.round(ids)) or np.any(ids < 0):
            raise MeasError(f"{path}: a {name} id is not a whole number")
    return columns


WAVE_VECTORS = ["strobe", "rowid1", "rowid0", "colid3", "colid2", "colid1", "colid0", "shs", "shr", "vdiff"]


def _edges(time, wave, level, rising):
    """Times where wave crosses level, interpolated, in one direction."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def samples_from_waves(time, vectors, columns, logic_high, settle=5e-9, start=0.0):
    """Build the samples table from the ramp deck's waveforms.

    vectors holds, in order, STROBE, ROW_ID[1], ROW_ID[0], COL_ID[3:0], SHS,
    SHR (core-supply logic levels), the ADC front end's held difference,
    the column line of each real column, and the pixel node of each pixel,
    column by column and row by row within a column. Each STROBE belongs
    to the last dump before it. The ADC holds its sample after P1 falls,
    which is the STROBE's falling edge, so vdiff is read settle after it;
    the column and pixel levels are read settle before SHS and SHR fall.
    Strobes before start, and strobes of columns beyond the real ones
    (a longer warm-up line), are left out.
    """
    rows = 4
    expected = len(WAVE_VECTORS) + columns + rows * columns
    if len(vectors) != expected:
        raise MeasError(f"{len(vectors)} waveform(s), the ramp deck writes {expected}")
    head = len(WAVE_VECTORS)
    strobe, rowid1, rowid0 = vectors[:3]
    colid = vectors[3:7]
    shs, shr, vdiff = vectors[7:10]
    column_lines = vectors[head:head + columns]
    pixels = vectors[head + columns:]
    level = logic_high / 2

    strobe_rise = _edges(time, strobe, level, True)
    strobe_fall = _edges(time, strobe, level, False)
    signal_end = _edges(time, shs, level, False)
    reference_end = _edges(time, shr, level, False)
    if strobe_rise.size == 0:
        raise MeasError("no STROBE in the ramp")
    if signal_end.size == 0 or reference_end.size == 0:
        raise MeasError("no dump in the ramp")

    table = {name: [] for name in SAMPLE_COLUMNS + ["time"]}
    for rise in strobe_rise[strobe_rise >= start]:
        after = strobe_fall[strobe_fall > rise]
        if after.size == 0:
            continue
        fall = after[0]
        middle = 0.5 * (rise + fall)
        dumps = reference_end[reference_end < rise]
        if dumps.size == 0:
            raise MeasError(f"STROBE at {rise:g} s comes before any dump")
        reference = dumps[-1]
        signals = signal_end[signal_end < reference]
        if signals.size == 0:
            raise MeasError(f"dump ending at {reference:g} s has no signal sample")
        signal = signals[-1]
        row = 2 * int(np.interp(middle, time, rowid1) > level) + int(np.interp(middle, time, rowid0) > level)
        column = 0
        for bit in colid:
            column = 2 * column + int(np.interp(middle, time, bit) > level)
        if column >= columns:
            continue
        line = column_lines[column]
        pixel = pixels[column * rows + row]
        table["time"].append(rise)
        table["row"].append(row)
        table["col"].append(column)
        table["vdiff"].append(np.interp(fall + settle, time, vdiff))
        table["col_reset"].append(np.interp(reference - settle, time, line))
        table["col_signal"].append(np.interp(signal - settle, time, line))
        table["pix_reset"].append(np.interp(reference - settle, time, pixel))
        table["pix_signal"].append(np.interp(signal - settle, time, pixel))
    if not table["row"]:
        raise MeasError("no complete STROBE in the ramp")
    return {name: np.asarray(values, dtype=float) for name, values in table.items()}


def write_samples(path, samples):
    """Write the samples table, one line a STROBE, for reading back by hand."""
    with open(path, "w") as stream:
        names = SAMPLE_COLUMNS + ["time"]
        stream.write(",".join(names) + "\n")
        for k in range(samples["row"].size):
            stream.write(",".join(f"{samples[name][k]:.9g}" for name in names) + "\n")


def ramp_figures(samples, gain, reft, refb, swing_max=None, low=0.0, high=0.5):
    """Return (code error LSB, worst sample index, INL %, notes)."""
    notes = []
    swing = samples["col_reset"] - samples["col_signal"]
    node_swing = samples["pix_reset"] - samples["pix_signal"]

    # Leave out overexposed samples when asked
    use = np.ones(swing.size, dtype=bool)
    if swing_max is not None:
        use = swing <= swing_max
        if not np.any(use):
            raise MeasError(f"every sample has a swing above {swing_max:g} V")
        if not np.all(use):
            notes.append(f"left {int(np.sum(~use))} sample(s) with a swing above {swing_max:g} V out of the code error")
    error, worst = code_error(samples["vdiff"][use], swing[use], gain, reft, refb)
    worst = int(np.nonzero(use)[0][worst])

    # Take the INL over the whole ramp, every pixel on one line
    inl = endpoint_inl(node_swing, samples["vdiff"], swing, low=low, high=high)
    return error, worst, inl, notes


def mean_power(time, vectors, start=None, stop=None):
    """Time-weighted mean of the summed power vectors (W) over start..stop.

    The transient's steps are uneven, so the samples are integrated by
    the trapezoid rule, not averaged.
    """
    power = np.sum(vectors, axis=0)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasError(f"power window {start:g}..{stop:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    mean = float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(t)) / (stop - start))
    if not mean > 0:
        raise MeasError(f"mean supply power is {mean:g} W; the deck must write power drawn as positive")
    return mean


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meas.ramp",
        description="Code error, INL and power of the ramp bench. Reads the samples table (see "
        "meas.ramp.read_samples), or builds it from the deck's waveforms (see "
        "meas.ramp.samples_from_waves), and a transient wrdata file of the supply power drawn from "
        "VDDA and VRST (W, one or more vectors, summed).",
    )
    parser.add_argument("--samples", default="ramp.csv", help="samples table in the run folder (default ramp.csv)")
    parser.add_argument("--waves", help="waveform file of the deck; the samples table is built from it and written")
    parser.add_argument("--columns", type=int, default=2, help="real columns in the waveform file (default 2)")
    parser.add_argument("--samples-from", type=float, default=0.0, help="leave out strobes before this time (s)")
    parser.add_argument("--power", default="power.txt", help="power wrdata file in the run folder (default power.txt)")
    parser.add_argument("--gain", type=float, required=True, help="nominal PGA gain of the ramp")
    parser.add_argument("--reft", type=float, help="default: SIGNOFF_REFT")
    parser.add_argument("--refb", type=float, help="default: SIGNOFF_REFB")
    parser.add_argument("--vddd", type=float, help="logic high of the waveforms, default: SIGNOFF_VDDD")
    parser.add_argument("--swing-max", type=float, help="leave samples with a larger column swing (V) out of the code error")
    parser.add_argument("--from", dest="start", type=float, help="start of the power window (s)")
    parser.add_argument("--to", dest="stop", type=float, help="end of the power window (s)")
    args = parser.parse_args(argv)

    reft = args.reft if args.reft is not None else environment_number("SIGNOFF_REFT")
    refb = args.refb if args.refb is not None else environment_number("SIGNOFF_REFB")

    # Read or build the samples
    if args.waves:
        print(f"reading waveforms {args.waves}")
        vddd = args.vddd if args.vddd is not None else environment_number("SIGNOFF_VDDD")
        time, vectors = read_wave(locate(args.waves))
        samples = samples_from_waves(time, vectors, args.columns, vddd, start=args.samples_from)
        write_samples(locate(args.samples), samples)
        print(f"wrote {args.samples}")
    else:
        samples = read_samples(locate(args.samples))

    error, worst, inl, notes = ramp_figures(samples, args.gain, reft, refb, args.swing_max)
    time, vectors = read_wave(locate(args.power))
    power = mean_power(time, vectors, args.start, args.stop)

    for note in notes:
        print(note)
    print(
        f"{samples['vdiff'].size} samples; worst code at sample {worst + 1} "
        f"(row {int(samples['row'][worst])} col {int(samples['col'][worst])})"
    )
    emit("code_error_lsb", error)
    emit("inl_pct", inl)
    emit("power_mw", power * 1e3)


if __name__ == "__main__":
    run("meas.ramp", main)
