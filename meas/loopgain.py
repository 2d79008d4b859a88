# Loop gain and phase margin

import argparse

import numpy as np

from meas.data import MeasError, emit, locate, read_complex, run

# Phase of the return ratio at the lowest frequency, beyond which the
# loop is taken to be the wrong sign or swept from too high a frequency.
START_PHASE_LIMIT = 100.0


def tian(voltage_ratio, current_ratio):
    """Combine the two injection runs of Tian's method into the loop gain.

    M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for
    small-signal stability", IEEE Circuits and Devices Magazine, 2001.

    The probe is a series voltage source Vinj and a shunt current source
    Iinj at one break in the loop. Vinj has its positive node on the
    forward side (the amplifier input, node R) and its negative node on
    the return side (node L). Then

        Tv = -v(L) / v(R)              Vinj ac 1, Iinj ac 0
        Ti = i(Vinj) / (1 - i(Vinj))   Vinj ac 0, Iinj ac 1 into node R

    that is Ti = -i(L) / i(R) with i(L) the current from the return side
    into the break and i(R) the current from the break into the forward
    side. T = (Tv Ti - 1) / (Tv + Ti + 2) is then exact for a single
    loop, whatever the impedances on either side of the break.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    denominator = tv + ti + 2.0
    if np.any(denominator == 0):
        raise MeasError("Tv + Ti + 2 is zero, the injection runs do not fit together")
    return (tv * ti - 1.0) / denominator


def phase_margin(frequency, loop_gain):
    """Return (phase margin in degrees, unity-gain frequency in Hz).

    loop_gain is the return ratio T of the loop, signed so that the
    closed loop is A / (1 + T): a negative-feedback loop has T > 0 at
    low frequency, with a phase near 0 deg that falls with frequency.
    The margin is 180 deg plus the phase of T, unwrapped from the lowest
    frequency, where |T| first falls through 1. Both |T| and the phase
    are interpolated linearly in log f.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 2:
        raise MeasError("frequency and loop gain must be equal lists of at least 2 points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasError("frequency must be positive and rising")
    if np.any(loop_gain == 0):
        raise MeasError("loop gain is zero at some frequency")

    magnitude = np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > START_PHASE_LIMIT:
        raise MeasError(
            f"loop gain phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, expected near 0: "
            "the vector is not the return ratio of a negative-feedback loop, or starts too high"
        )

    # Find the first fall through unity
    crossings = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if magnitude[0] < 0:
        raise MeasError(f"|T| is below 1 already at {frequency[0]:g} Hz")
    if crossings.size == 0:
        raise MeasError(f"|T| stays above 1 up to {frequency[-1]:g} Hz")
    k = int(crossings[0])

    # Interpolate in log f
    log_f = np.log10(frequency)
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    unity = 10 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
    phase_at_unity = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(180.0 + phase_at_unity), float(unity)


def loop_gain_from_file(path):
    """Read a loop gain file: one vector T, or the two vectors Tv and Ti."""
    frequency, vectors = read_complex(path)
    if len(vectors) == 1:
        return frequency, vectors[0]
    if len(vectors) == 2:
        return frequency, tian(vectors[0], vectors[1])
    raise MeasError(f"{path}: {len(vectors)} complex vectors, expected T, or Tv and Ti")


def parse_loop(text):
    name, separator, path = text.partition("=")
    if not separator or not name.isidentifier() or not path:
        raise argparse.ArgumentTypeError(f"expected NAME=FILE, got {text!r}")
    return name, path


def parse_group(text):
    """GROUP takes every loop named GROUP_*; GROUP=NAME,NAME takes the loops named."""
    group, separator, listed = text.partition("=")
    members = tuple(listed.split(",")) if separator else None
    if not group.isidentifier() or (members is not None and not all(name.isidentifier() for name in members)):
        raise argparse.ArgumentTypeError(f"expected GROUP or GROUP=NAME,NAME, got {text!r}")
    return group, members


def worst_margin(margins, group, members=None):
    """Return (loop, margin) of the least phase margin in a group of loops.

    The group is the loops named in members, or, without members, every
    loop whose name starts with GROUP_.
    """
    if members is None:
        names = [name for name in margins if name.startswith(group + "_")]
    else:
        missing = [name for name in members if name not in margins]
        if missing:
            raise MeasError(f"--worst {group}: no loop named {', '.join(missing)}")
        names = list(members)
    if not names:
        raise MeasError(f"no loop named {group}_* for --worst {group}")
    worst = min(names, key=lambda name: margins[name])
    return worst, margins[worst]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meas.loopgain",
        description="Phase margin and unity-gain frequency of each loop, from AC wrdata files that hold "
        "either T, or Tv and Ti of Tian's method (in that order). Prints pm_NAME_deg and ugf_NAME_mhz.",
    )
    parser.add_argument("loops", nargs="+", type=parse_loop, metavar="NAME=FILE")
    parser.add_argument(
        "--worst", action="append", default=[], type=parse_group, metavar="GROUP[=NAME,NAME]",
        help="also print pm_GROUP_deg, the least margin of the loops named, or of every loop named GROUP_*",
    )
    args = parser.parse_args(argv)

    margins = {}
    for name, path in args.loops:
        if name in margins:
            raise MeasError(f"loop {name} is given twice")
        frequency, loop_gain = loop_gain_from_file(locate(path))
        margin, unity = phase_margin(frequency, loop_gain)
        margins[name] = margin
        emit(f"pm_{name}_deg", margin)
        emit(f"ugf_{name}_mhz", unity / 1e6)

    # Take the worst of each group
    for group, members in args.worst:
        if group in margins:
            raise MeasError(f"--worst {group} would print pm_{group}_deg a second time, rename the loop")
        worst, margin = worst_margin(margins, group, members)
        print(f"worst of {group}: {worst}")
        emit(f"pm_{group}_deg", margin)


if __name__ == "__main__":
    run("meas.loopgain", main)
