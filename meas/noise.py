# Read noise

import argparse
import math
import os

import numpy as np

from meas.data import MeasError, emit, environment_number, locate, read_columns, read_wave, run

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def ktc_rms(capacitance, celsius):
    """Sampled thermal noise sqrt(kT/C) in V rms."""
    if not capacitance > 0:
        raise MeasError(f"capacitance is {capacitance:g} F, must be positive")
    kelvin = celsius + ZERO_CELSIUS
    if not kelvin > 0:
        raise MeasError(f"temperature is {celsius:g} C")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def integrated_rms(frequency, density):
    """Integrate a noise density (V/sqrt(Hz)) over frequency to V rms."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasError("frequency and density must be equal lists of at least 2 points")
    power = density**2
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def refer(rms, gain):
    """Refer a noise voltage to the pixel node through the gain from that node."""
    if gain == 0 or not math.isfinite(gain):
        raise MeasError(f"gain to the pixel node is {gain:g}")
    if rms < 0:
        raise MeasError(f"noise of {rms:g} V rms is negative")
    return abs(rms / gain)


def total_rms(terms):
    """Return sqrt(sum (v_i / g_i)^2) over [(v rms, gain)] in V rms."""
    if not terms:
        raise MeasError("no noise term")
    return math.sqrt(sum(refer(rms, gain) ** 2 for rms, gain in terms))


def terms_from_table(names, kinds, values, gains, celsius):
    """Return [(name, V rms at the pixel node)] from the rows of a noise table."""
    terms = []
    for name, kind, value, gain in zip(names, kinds, values, gains):
        if not name.isidentifier():
            raise MeasError(f"noise term name {name!r} is not an identifier")
        kind = kind.lower()
        if kind == "vrms":
            rms = value
        elif kind == "ktc":
            if celsius is None:
                raise MeasError("a kT/C term needs the temperature (SIGNOFF_TEMP or --temp)")
            rms = ktc_rms(value, celsius)
        else:
            raise MeasError(f"noise term {name}: kind {kind!r} is neither vrms nor ktc")
        terms.append((name, refer(rms, gain)))
    return terms


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meas.noise",
        description="Read noise at the pixel node from a table with the columns name, kind, value and gain. "
        "kind vrms: value is the noise in V rms where the gain is taken (onoise_total of a .noise run). "
        "kind ktc: value is a sampling capacitance in F, the noise sqrt(kT/C). "
        "gain: from the pixel node to where the term is taken.",
    )
    parser.add_argument("--file", default="noise.csv", help="table in the run folder (default noise.csv)")
    parser.add_argument("--temp", type=float, help="temperature in C, default SIGNOFF_TEMP")
    parser.add_argument(
        "--density", action="append", default=[], metavar="NAME=FILE:GAIN",
        help="also integrate a wrdata noise density (V/sqrt(Hz)) as a term",
    )
    args = parser.parse_args(argv)

    celsius = args.temp
    if celsius is None and os.environ.get("SIGNOFF_TEMP"):
        celsius = environment_number("SIGNOFF_TEMP")

    path = locate(args.file)
    columns = read_columns(path, ["value", "gain"], text=["name", "kind"])
    terms = terms_from_table(columns["name"], columns["kind"], columns["value"], columns["gain"], celsius)

    # Integrate density files
    for item in args.density:
        name, _, rest = item.partition("=")
        file_name, _, gain = rest.rpartition(":")
        if not name.isidentifier() or not file_name:
            raise MeasError(f"expected NAME=FILE:GAIN, got {item!r}")
        try:
            gain = float(gain)
        except ValueError:
            raise MeasError(f"gain {gain!r} of {name} is not a number") from None
        frequency, vectors = read_wave(locate(file_name), count=1)
        terms.append((name, refer(integrated_rms(frequency, vectors[0]), gain)))

    names = [name for name, _ in terms]
    if len(set(names)) != len(names):
        raise MeasError("two noise terms share a name")
    for name, rms in terms:
        emit(f"noise_{name}_uv", rms * 1e6)
    emit("read_noise_uv", math.sqrt(sum(rms**2 for _, rms in terms)) * 1e6)


if __name__ == "__main__":
    run("meas.noise", main)
