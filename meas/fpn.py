# Column fixed-pattern offset

import argparse

import numpy as np

from meas.data import MeasError, emit, environment_number, locate, read_wave, run
from meas.ramp import _edges

ID_BITS = 4


DARK_ROW = 1
LIT_ROW = 2


def reads_from_waves(time, vectors, columns, logic_high, settle=5e-9):
    """Return {(row, column): (vdiff, pixel swing)} from the fpn deck's waveforms.

    vectors holds, in order, STROBE, ROW_ID[1:0], COL_ID[3:0], SHS, SHR, the
    ADC front end's held difference, then the pixel nodes of the dark and
    the lit row of each column. Each STROBE belongs to the last dump before
    it; the pixel swing is the node at the end of SHR less the node at the
    end of SHS.
    """
    expected = 10 + 2 * columns
    if len(vectors) != expected:
        raise MeasError(f"{len(vectors)} waveform(s), the fpn deck writes {expected}")
    strobe, rowid1, rowid0 = vectors[0], vectors[1], vectors[2]
    colid = vectors[3:3 + ID_BITS]
    shs, shr, vdiff = vectors[7], vectors[8], vectors[9]
    pixels = vectors[10:]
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
        if row not in (DARK_ROW, LIT_ROW):
            continue
        column = 0
        for bit in colid:
            column = 2 * column + int(np.interp(middle, time, bit) > level)
        if column >= columns:
            raise MeasError(f"COL_ID {column} at {rise:g} s is no real column")
        dumps = reference_end[reference_end < rise]
        if dumps.size == 0:
            raise MeasError(f"STROBE at {rise:g} s comes before any dump")
        signals = signal_end[signal_end < dumps[-1]]
        if signals.size == 0:
            raise MeasError(f"dump ending at {dumps[-1]:g} s has no signal sample")
        pixel = pixels[2 * column + (row == LIT_ROW)]
        swing = np.interp(dumps[-1] - settle, time, pixel) - np.interp(signals[-1] - settle, time, pixel)
        reads[(row, column)] = (float(np.interp(after[0] + settle, time, vdiff)), float(swing))
    return reads


def fpn_figures(reads, columns, lit_columns):
    """Return (sigma at the pixel node V, mean dark output V, gain, lit pixel swing V).

    The sigma and the mean come from the dark row over every column. The
    lit row runs only its first lit_columns columns, and the gain is the
    mean over them of each column's output step against its pixel step.
    """
    if not 1 <= lit_columns <= columns:
        raise MeasError(f"{lit_columns} lit column(s) for {columns} columns")
    extra = sorted(column for row, column in reads if row == LIT_ROW and column >= lit_columns)
    if extra:
        raise MeasError(f"read of lit column {extra[0]}, the lit row runs {lit_columns} column(s)")
    wanted = [(DARK_ROW, column) for column in range(columns)] + [(LIT_ROW, column) for column in range(lit_columns)]
    missing = [key for key in wanted if key not in reads]
    if missing:
        raise MeasError(f"no read of row, column {missing[0]} (and {len(missing) - 1} more)")

    dark = np.array([reads[(DARK_ROW, column)][0] for column in range(columns)])

    # Gain of each lit column, from its own dark read
    gains, steps = [], []
    for column in range(lit_columns):
        dark_level, dark_swing = reads[(DARK_ROW, column)]
        lit_level, lit_swing = reads[(LIT_ROW, column)]
        step = lit_swing - dark_swing
        if not step > 0.05:
            raise MeasError(f"the lit row moved the pixel node of column {column} by {step * 1e3:.3g} mV, too little for a gain")
        gains.append((lit_level - dark_level) / step)
        steps.append(step)
    gain = float(np.mean(gains))
    if not gain > 0:
        raise MeasError(f"gain from the pixel node to the output is {gain:g}")
    return float(np.std(dark, ddof=1)) / gain, float(np.mean(dark)), gain, float(np.mean(steps))


def pixel_referred_sigma(reads, columns, gain):
    """Sigma over the dark row of each read referred to the pixel node, less its own pixel swing.

    This takes out the spread of the pixel nodes themselves, which the
    plain sigma counts as column offset.
    """
    offsets = [reads[(DARK_ROW, column)][0] / gain - reads[(DARK_ROW, column)][1] for column in range(columns)]
    return float(np.std(offsets, ddof=1))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meas.fpn",
        description="Column offset sigma at the pixel node, from the dark row 1 and the lit row 2 of the fpn deck.",
    )
    parser.add_argument("--waves", default="fpn_wave.txt", help="waveform file in the run folder")
    parser.add_argument("--columns", type=int, default=16, help="real columns, all read in the dark row (default 16)")
    parser.add_argument("--lit-columns", type=int, default=2, help="columns read in the lit row (default 2)")
    parser.add_argument("--vddd", type=float, help="logic high of the waveforms, default: SIGNOFF_VDDD")
    args = parser.parse_args(argv)

    vddd = args.vddd if args.vddd is not None else environment_number("SIGNOFF_VDDD")
    time, vectors = read_wave(locate(args.waves))
    print(f"meas.fpn: {len(time)} points to {time[-1] * 1e6:.4g} us in {args.waves}")
    reads = reads_from_waves(time, vectors, args.columns, vddd)
    dark = sum(1 for row, _ in reads if row == DARK_ROW)
    print(f"meas.fpn: {dark} dark and {len(reads) - dark} lit reads")
    sigma, mean, gain, swing = fpn_figures(reads, args.columns, args.lit_columns)
    print(f"meas.fpn: the lit row moved the pixel nodes by {swing * 1e3:.4g} mV, gain from the pixel node to the output {gain:.4g}")
    swings = [reads[(DARK_ROW, column)][1] for column in range(args.columns)]
    print(f"meas.fpn: the dark row's pixel nodes moved {min(swings) * 1e3:.4g} to {max(swings) * 1e3:.4g} mV, "
          f"sigma less each pixel's own swing {pixel_referred_sigma(reads, args.columns, gain) * 1e3:.4g} mV")
    emit("fpn_gain", gain)
    emit("dark_mean_mv", mean * 1e3)
    emit("column_sigma_mv", sigma * 1e3)


if __name__ == "__main__":
    run("meas.fpn", main)
