# ADC codes

import argparse

import numpy as np

from meas.data import MeasError, emit, environment_number, locate, read_columns, run

BITS = 12
LEVELS = 2**BITS


def reference_span(reft, refb):
    span = float(reft) - float(refb)
    if not span > 0:
        raise MeasError(f"REFT - REFB is {span:g} V, must be positive")
    return span


def adc_code(vdiff, reft, refb):
    """Return (clipped, unclipped) 12-bit codes of sampled differential voltages.

    The ADC spans -(REFT - REFB) to +(REFT - REFB), so 0 V lands on
    code 2048.
    """
    span = reference_span(reft, refb)
    raw = np.floor((np.asarray(vdiff, dtype=float) + span) / (2 * span) * LEVELS)
    return np.clip(raw, 0, LEVELS - 1), raw


def expected_code(swing, gain, reft, refb):
    """Code expected from a measured pixel output swing (column volts)."""
    span = reference_span(reft, refb)
    if not gain > 0:
        raise MeasError(f"gain is {gain:g}, must be positive")
    return LEVELS * gain * np.asarray(swing, dtype=float) / span


def code_error(vdiff, swing, gain, reft, refb):
    """Return (largest |code - expected| in LSB, index of that sample), unclipped."""
    vdiff = np.asarray(vdiff, dtype=float)
    swing = np.asarray(swing, dtype=float)
    if vdiff.shape != swing.shape or vdiff.ndim != 1:
        raise MeasError("sampled voltages and swings must be two equal lists")
    if vdiff.size == 0:
        raise MeasError("no samples")
    _, raw = adc_code(vdiff, reft, refb)
    error = np.abs(raw - expected_code(swing, gain, reft, refb))
    worst = int(np.argmax(error))
    return float(error[worst]), worst


def references(args):
    reft = args.reft if args.reft is not None else environment_number("SIGNOFF_REFT")
    refb = args.refb if args.refb is not None else environment_number("SIGNOFF_REFB")
    return reft, refb


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meas.codes",
        description="Code error of sampled outputs against the codes expected from the column swings. "
        "Reads a table with the columns vdiff (V, at the ADC sample) and swing (V, pixel output swing).",
    )
    parser.add_argument("--file", default="codes.csv", help="table in the run folder (default codes.csv)")
    parser.add_argument("--gain", type=float, required=True, help="nominal PGA gain")
    parser.add_argument("--reft", type=float, help="default: SIGNOFF_REFT")
    parser.add_argument("--refb", type=float, help="default: SIGNOFF_REFB")
    args = parser.parse_args(argv)

    reft, refb = references(args)
    path = locate(args.file)
    columns = read_columns(path, ["vdiff", "swing"])
    error, worst = code_error(columns["vdiff"], columns["swing"], args.gain, reft, refb)
    print(f"worst code at sample {worst + 1} of {columns['vdiff'].size}")
    emit("code_error_lsb", error)


if __name__ == "__main__":
    run("meas.codes", main)
