# Column fixed-pattern offset

import argparse

import numpy as np

from meas.data import MeasError, emit, environment_number, locate, read_wave, run
from meas.ramp import _edges

ID_BITS = 5
READ_ROW = 1


def reads_from_waves(time, vectors, columns, logic_high, settle=5e-9):
    """Return {column: (vdiff, pixel swing)} of the read row from the fpn deck's waveforms.

    vectors holds, in order, STROBE, ROW_ID[1:0], COL_ID[4:0], SHS, SHR, the
    ADC front end's held difference, then the read row's pixel node of each
    of the columns real columns. Each STROBE belongs to the last dump before
    it; the pixel swing is the node at the end of SHR less the node at the
    end of SHS. A STROBE of another row is an error, because the deck reads
    only its one row.
    """
    expected = 3 + ID_BITS + 3 + columns
    if len(vectors) != expected:
        raise MeasError(f"{len(vectors)} waveform(s), the fpn deck writes {expected}")
    strobe, rowid1, rowid0 = vectors[0], vectors[1], vectors[2]
    colid = vectors[3:3 + ID_BITS]
    shs, shr, vdiff = vectors[3 + ID_BITS:6 + ID_BITS]
    pixels = vectors[6 + ID_BITS:]
    level = logic_high / 2
    rises = _edges(time, strobe, level, True)
    falls = _edges(time, strobe, level, False)
    signal_end = _edges(time, shs, level, False)
    reference_end = _edges(time, shr, level, False)
    reads = {}
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            continue
        middle = 0.5 * (rise + after[0])
        row = 2 * int(np.interp(middle, time, rowid1) > level) + int(np.interp(middle, time, rowid0) > level)
        if row != READ_ROW:
            raise MeasError(f"STROBE at {rise:g} s reads row {row}, the fpn deck reads only row {READ_ROW}")
        column = 0
        for bit in colid:
            column = 2 * column + int(np.interp(middle, time, bit) > level)
        if column >= columns:
            raise MeasError(f"COL_ID {column} at {rise:g} s is no real column")
        if column in reads:
            raise MeasError(f"column {column} read twice, again at {rise:g} s")
        dumps = reference_end[reference_end < rise]
        if dumps.size == 0:
            raise MeasError(f"STROBE at {rise:g} s comes before any dump")
        signals = signal_end[signal_end < dumps[-1]]
        if signals.size == 0:
            raise MeasError(f"dump ending at {dumps[-1]:g} s has no signal sample")
        pixel = pixels[column]
        swing = np.interp(dumps[-1] - settle, time, pixel) - np.interp(signals[-1] - settle, time, pixel)
        reads[column] = (float(np.interp(after[0] + settle, time, vdiff)), float(swing))
    return reads


def fpn_figures(reads, dark_columns):
    """Return (sigma at the pixel node V, mean dark output V, gain, lit pixel step V).

    Columns 0 to dark_columns - 1 are dark and give the sigma and the mean;
    column dark_columns is lit. The gain is the lit column's output less the
    dark mean, over its pixel swing less the dark columns' mean swing, so the
    lit column's own offset enters the gain as its share of the step (1 mV of
    offset on a 0.4 V output step is 0.25% of the gain).
    """
    if dark_columns < 2:
        raise MeasError(f"{dark_columns} dark column(s), a sigma needs two or more")
    wanted = list(range(dark_columns + 1))
    missing = [column for column in wanted if column not in reads]
    if missing:
        raise MeasError(f"no read of column {missing[0]} (and {len(missing) - 1} more)")
    extra = sorted(column for column in reads if column > dark_columns)
    if extra:
        raise MeasError(f"read of column {extra[0]}, the deck reads {dark_columns + 1} columns")
    dark = np.array([reads[column][0] for column in range(dark_columns)])
    dark_swing = float(np.mean([reads[column][1] for column in range(dark_columns)]))
    lit_level, lit_swing = reads[dark_columns]
    step = lit_swing - dark_swing
    if not step > 0.05:
        raise MeasError(f"the lit pixel moved {step * 1e3:.3g} mV more than the dark ones, too little for a gain")
    gain = (lit_level - float(np.mean(dark))) / step
    if not gain > 0:
        raise MeasError(f"gain from the pixel node to the output is {gain:g}")
    return float(np.std(dark, ddof=1)) / gain, float(np.mean(dark)), gain, step


def pixel_referred_sigma(reads, dark_columns, gain):
    """Sigma over the dark columns referred to the pixel node, less each pixel's own swing.

    This takes out the spread of the pixel nodes themselves, which the
    plain sigma counts as column offset.
    """
    offsets = [reads[column][0] / gain - reads[column][1] for column in range(dark_columns)]
    return float(np.std(offsets, ddof=1))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meas.fpn",
        description="Column offset sigma at the pixel node, from the dark columns of the fpn deck's read row "
        "and the gain of its one lit column.",
    )
    parser.add_argument("--waves", default="fpn_wave.txt", help="waveform file in the run folder")
    parser.add_argument("--columns", type=int, default=16,
                        help="dark columns, read before the one lit column (default 16)")
    parser.add_argument("--vddd", type=float, help="logic high of the waveforms, default: SIGNOFF_VDDD")
    args = parser.parse_args(argv)
    vddd = args.vddd if args.vddd is not None else environment_number("SIGNOFF_VDDD")
    time, vectors = read_wave(locate(args.waves))
    print(f"meas.fpn: {len(time)} points to {time[-1] * 1e6:.4g} us in {args.waves}")
    reads = reads_from_waves(time, vectors, args.columns + 1, vddd)
    print(f"meas.fpn: {len(reads)} reads of row {READ_ROW}")
    sigma, mean, gain, step = fpn_figures(reads, args.columns)
    print(f"meas.fpn: the lit pixel moved {step * 1e3:.4g} mV more than the dark ones, "
          f"gain from the pixel node to the output {gain:.4g}")
    swings = [reads[column][1] for column in range(args.columns)]
    print(f"meas.fpn: the dark pixel nodes moved {min(swings) * 1e3:.4g} to {max(swings) * 1e3:.4g} mV, "
          f"sigma less each pixel's own swing {pixel_referred_sigma(reads, args.columns, gain) * 1e3:.4g} mV")
    emit("fpn_gain", gain)
    emit("dark_mean_mv", mean * 1e3)
    emit("column_sigma_mv", sigma * 1e3)


if __name__ == "__main__":
    run("meas.fpn", main)
