# Read noise

import argparse
import math
import os

import numpy as np

from meas.data import MeasError, emit, environment_number, locate, read_columns, read_rows, read_wave, run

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


def _segment_power(frequency, power):
    """Power in each interval of a density sampled on a rising frequency scale.

    Each interval is integrated as a power law between its end points, as
    ngspice integrates onoise_spectrum, and as a straight line where an end
    is zero.
    """
    f1, f2 = frequency[:-1], frequency[1:]
    p1, p2 = power[:-1], power[1:]
    linear = 0.5 * (p1 + p2) * (f2 - f1)
    segments = linear.copy()
    usable = (p1 > 0) & (p2 > 0) & (f1 > 0)
    if np.any(usable):
        ratio = f2[usable] / f1[usable]
        slope = np.log(p2[usable] / p1[usable]) / np.log(ratio)
        exponent = slope + 1.0
        near = np.abs(exponent) < 1e-9
        safe = np.where(near, 1.0, exponent)
        law = np.where(near, p1[usable] * f1[usable] * np.log(ratio),
                       p1[usable] * f1[usable] / safe * (ratio**safe - 1.0))
        segments[usable] = law
    return segments


def cds_weight(f1, f2, gap):
    """Mean of |1 - exp(-j 2 pi f gap)|^2 = 4 sin^2(pi f gap) over [f1, f2].

    This is the power transfer of the difference of two samples taken
    gap apart. The mean over each interval keeps the integral right where
    the sweep is coarser than the ripple of the weight.
    """
    f1 = np.asarray(f1, dtype=float)
    f2 = np.asarray(f2, dtype=float)
    omega = 2 * math.pi * gap
    width = f2 - f1
    mean = 2.0 - 2.0 * (np.sin(omega * f2) - np.sin(omega * f1)) / np.where(width > 0, omega * width, 1.0)
    point = 4.0 * np.sin(math.pi * f1 * gap) ** 2
    return np.where(width > 0, mean, point)


def spectrum_power(frequency, density, gap=None):
    """Return the power (V^2) of each interval of a noise density (V/sqrt(Hz)).

    With gap (s), the density is taken through correlated double sampling
    of two samples gap apart.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasError("frequency and density must be equal lists of at least 2 points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasError("frequency must rise from point to point")
    if frequency[0] <= 0:
        raise MeasError(f"frequency starts at {frequency[0]:g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasError("noise density must be finite and not negative")
    segments = _segment_power(frequency, density**2)
    if gap is not None:
        if not gap > 0:
            raise MeasError(f"sampling gap is {gap:g} s, must be positive")
        segments = segments * cds_weight(frequency[:-1], frequency[1:], gap)
    return segments


def edge_shares(frequency, segments):
    """Return the shares of the power in the lowest and the highest decade of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    total = float(np.sum(segments))
    if not total > 0:
        raise MeasError("the spectrum holds no noise")
    if frequency[-1] < 100 * frequency[0]:
        raise MeasError(f"a sweep of {frequency[0]:g} to {frequency[-1]:g} Hz is under two decades")
    low = frequency[1:] <= frequency[0] * 10 * (1 + 1e-9)
    high = frequency[:-1] >= frequency[-1] / 10 * (1 - 1e-9)
    return float(np.sum(segments[low])) / total, float(np.sum(segments[high])) / total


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


# Largest disagreement allowed between a table value and its spectrum
SPECTRUM_TOLERANCE = 0.03


def terms_from_table(names, kinds, values, gains, celsius, spectra=None):
    """Return [(name, V rms at the pixel node)] from the rows of a noise table.

    spectra, when given, holds for each row None or (frequency, density)
    of the term. A vrms row must agree with its spectrum, and a cds row
    (value: the gap between its two samples in s) is taken from it.
    """
    spectra = spectra if spectra is not None else [None] * len(names)
    terms = []
    for name, kind, value, gain, spectrum in zip(names, kinds, values, gains, spectra):
        if not name.isidentifier():
            raise MeasError(f"noise term name {name!r} is not an identifier")
        kind = kind.lower()
        if kind == "vrms":
            rms = value
            if spectrum is not None:
                found = math.sqrt(float(np.sum(spectrum_power(*spectrum))))
                if abs(found - value) > SPECTRUM_TOLERANCE * abs(value):
                    raise MeasError(
                        f"noise term {name}: its spectrum integrates to {found * 1e6:.4g} uV, "
                        f"the table says {value * 1e6:.4g} uV"
                    )
        elif kind == "ktc":
            if celsius is None:
                raise MeasError("a kT/C term needs the temperature (SIGNOFF_TEMP or --temp)")
            rms = ktc_rms(value, celsius)
        elif kind == "cds":
            if spectrum is None:
                raise MeasError(f"noise term {name}: a cds term needs a spectrum")
            rms = math.sqrt(float(np.sum(spectrum_power(*spectrum, gap=value))))
        else:
            raise MeasError(f"noise term {name}: kind {kind!r} is neither vrms, ktc nor cds")
        terms.append((name, refer(rms, gain)))
    return terms


def read_spectra(path, column):
    """Return [(frequency, density) or None] for the spectrum files named in a table."""
    spectra = []
    for entry in column:
        if entry in ("", "-"):
            spectra.append(None)
            continue
        frequency, (density,) = read_wave(locate(entry, path.parent), count=1)
        spectra.append((frequency, density))
    return spectra


def spectrum_column(path):
    """Return the table's spectrum column, or None when it has none."""
    header, rows = read_rows(path)
    names = [name.strip().lower() for name in header] if header else []
    if "spectrum" not in names:
        return None
    index = names.index("spectrum")
    return [tokens[index] for _, tokens in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meas.noise",
        description="Read noise at the pixel node from a table with the columns name, kind, value and gain. "
        "kind vrms: value is the noise in V rms where the gain is taken (onoise_total of a .noise run). "
        "kind ktc: value is a sampling capacitance in F, the noise sqrt(kT/C). "
        "kind cds: value is the gap in s between two samples whose difference is read; "
        "the noise is their spectrum through correlated double sampling. "
        "gain: from the pixel node to where the term is taken. An optional column spectrum "
        "names a wrdata density file (or -) for the term, which a vrms value must agree with; "
        "the shares of noise in the lowest and the highest decade of the sweeps are printed.",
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
    listed = spectrum_column(path)
    spectra = read_spectra(path, listed) if listed is not None else None
    terms = terms_from_table(columns["name"], columns["kind"], columns["value"], columns["gain"], celsius, spectra)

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

    # Report how much noise sits at the ends of the sweeps
    if spectra is not None and any(spectrum is not None for spectrum in spectra):
        low, high = [], []
        for name, kind, value, spectrum in zip(columns["name"], columns["kind"], columns["value"], spectra):
            if spectrum is None:
                continue
            gap = value if kind.lower() == "cds" else None
            shares = edge_shares(spectrum[0], spectrum_power(*spectrum, gap=gap))
            low.append((shares[0], name))
            high.append((shares[1], name))
        emit("noise_bottom_decade_pct", max(low)[0] * 100)
        emit("noise_top_decade_pct", max(high)[0] * 100)
        print(f"largest share in the lowest decade: {max(low)[1]}, in the highest: {max(high)[1]}")
    print("read noise is an estimate from .noise with each phase held static")


if __name__ == "__main__":
    run("meas.noise", main)
