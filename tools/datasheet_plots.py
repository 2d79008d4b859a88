#!/usr/bin/env python3
# Datasheet plots

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas.data import MeasError, read_columns, read_wave  # noqa: E402
from meas.noise import read_spectra, spectrum_column, terms_from_table  # noqa: E402
from meas.settle import read_windows, settling_time  # noqa: E402

LEVELS = 4096
SPAN = 1.0
GAIN = 2.0
FULL_SCALE = 2.0
SWING_LOW, SWING_HIGH = 0.0, 0.5
SETTLE_LIMIT_NS = 110.0
NOISE_LIMIT_UV, NOISE_STRETCH_UV = 400.0, 250.0
SIZE, DPI = (6, 4), 100
AGREEMENT_COLUMNS = ["read", "transistor_v", "model_v", "error_mv", "swing_v"]
TEMPERATURE = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.MULTILINE)


class PlotError(Exception):
    """An input that cannot be plotted."""


def say(text):
    print(f"datasheet_plots: {text}", flush=True)


def existing(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def corner_of(folder):
    """Corner of a signoff run folder, named CORNER or CORNER_temp_T."""
    return Path(folder).name.split("_temp_")[0]


def codes(volts):
    """12-bit codes of differential outputs, the ADC spanning -SPAN to +SPAN, clipped."""
    raw = np.floor((np.asarray(volts, dtype=float) + SPAN) / (2 * SPAN) * LEVELS)
    return np.clip(raw, 0, LEVELS - 1)


def endpoint_residual(swing, output):
    """Residual of each in-range point against the line through the first and last, in % of 2 V."""
    keep = (swing >= SWING_LOW) & (swing <= SWING_HIGH)
    if np.count_nonzero(keep) < 3:
        raise PlotError(f"{np.count_nonzero(keep)} read(s) with a swing in "
                        f"{SWING_LOW:g}..{SWING_HIGH:g} V, an endpoint line needs 3")
    x, y = swing[keep], output[keep]
    order = np.lexsort((y, x))
    x, y = x[order], y[order]
    if x[-1] <= x[0]:
        raise PlotError("the in-range reads span no swing")
    line = y[0] + (y[-1] - y[0]) / (x[-1] - x[0]) * (x - x[0])
    return x, (y - line) / FULL_SCALE * 100.0


def figure():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed, so no plot can be drawn") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plot, canvas, path):
    canvas.tight_layout()
    canvas.savefig(path, dpi=DPI)
    plot.close(canvas)
    say(f"wrote {path}")


# Codes and INL from the model bench
def read_agreement(folder):
    path = existing(folder, "agreement.csv")
    columns = read_columns(path, AGREEMENT_COLUMNS)
    if columns["read"].size < 3:
        raise PlotError(f"{path}: {columns['read'].size} read(s), need at least 3")

    # Check the error column against the two outputs, written to 1 uV
    error = (columns["model_v"] - columns["transistor_v"]) * 1e3
    worst = float(np.max(np.abs(error - columns["error_mv"])))
    if worst > 5e-3:
        raise PlotError(f"{path}: error_mv differs from model_v - transistor_v by up to {worst:.4f} mV")
    return columns


def plot_model(folder, out):
    folder = Path(folder)
    say(f"reading the model bench run in {folder}")
    columns = read_agreement(folder)
    swing = columns["swing_v"]
    transistors, model = columns["transistor_v"], columns["model_v"]
    corner = corner_of(folder)
    plot = figure()

    # Draw the codes
    order = np.argsort(swing)
    canvas, axis = plot.subplots(figsize=SIZE)
    line = np.linspace(0.0, max(SWING_HIGH, float(swing.max())), 50)
    axis.plot(line, np.clip(LEVELS * GAIN * line / SPAN, 0, LEVELS - 1), "--", color="0.6",
              label="4096 G swing / (REFT - REFB)")
    axis.plot(swing[order], codes(transistors)[order], "o", label="transistors")
    axis.plot(swing[order], codes(model)[order], "x", label="model")
    axis.set_xlabel("pixel output swing (V)")
    axis.set_ylabel("12-bit code")
    axis.set_title(f"Codes over the light ramp at gain 2, {corner}")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(plot, canvas, out / "datasheet_codes.png")

    # Draw the INL
    canvas, axis = plot.subplots(figsize=SIZE)
    for values, marker, name in ((transistors, "o-", "transistors"), (model, "x--", "model")):
        x, residual = endpoint_residual(swing, values)
        inl = float(np.max(np.abs(residual)))
        say(f"{name}: largest residual to the endpoint line {inl:.3f} % of 2 V over {x.size} reads")
        axis.plot(x, residual, marker, label=f"{name}, largest {inl:.3f} %")
    axis.axhline(0.0, color="0.6", linewidth=0.8)
    axis.set_xlabel("pixel output swing (V)")
    axis.set_ylabel("residual to endpoint line (% of 2 V)")
    axis.set_title(f"Residual to the endpoint line at gain 2, {corner}")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(plot, canvas, out / "datasheet_inl.png")
    say(f"largest model error: {float(np.max(np.abs(columns['error_mv']))):.4f} mV")


# Full-scale step from the settle bench
def plot_settle(folder, out):
    folder = Path(folder)
    say(f"reading the settle bench run in {folder}")
    try:
        windows = {row[0]: row for row in read_windows(existing(folder, "windows.csv"))}
    except MeasError as error:
        raise PlotError(str(error)) from None
    missing = [name for name in ("pga", "sha") if name not in windows]
    if missing:
        raise PlotError(f"{folder / 'windows.csv'}: no window for {', '.join(missing)}")
    corner = corner_of(folder)
    plot = figure()
    canvas, (upper, lower) = plot.subplots(2, 1, figsize=SIZE, sharex=True)

    # Settle each window to its value at the window's end
    labels = {"pga": "PGA from P2", "sha": "SHA from P1"}
    for name in ("pga", "sha"):
        _, file, start, stop, tolerance, expected, initial = windows[name]
        time, (volts,) = read_wave(existing(folder, file), count=1)
        settle = settling_time(time, volts, start, tolerance, None, stop, expected, initial)
        final = float(np.interp(stop, time, volts))
        say(f"{name}: settles to {tolerance * 1e3:g} mV in {settle * 1e9:.1f} ns, final {final:.4f} V")
        keep = (time >= start) & (time <= stop)
        after = (time[keep] - start) * 1e9
        label = f"{labels[name]}, {settle * 1e9:.1f} ns to {tolerance * 1e3:g} mV"
        drawn = upper.plot(after, volts[keep], label=label)
        error = np.maximum(np.abs(volts[keep] - final) * 1e3, 1e-3)
        lower.semilogy(after, error, color=drawn[0].get_color())
        lower.axhline(tolerance * 1e3, color=drawn[0].get_color(), linestyle=":", linewidth=1)

    # Mark the limit
    for axis in (upper, lower):
        axis.axvline(SETTLE_LIMIT_NS, color="0.4", linestyle="--", linewidth=1)
        axis.grid(True, alpha=0.3)
    lower.text(SETTLE_LIMIT_NS + 3, 300, "limit", color="0.3", fontsize="small")
    upper.set_ylabel("differential (V)")
    upper.set_title(f"Full-scale step at gain 2, {corner}")
    upper.legend(fontsize="small")
    lower.set_ylabel("|error| (mV)")
    lower.set_xlabel("time after the phase edge (ns)")
    lower.set_xlim(0, 2 * SETTLE_LIMIT_NS)
    lower.set_ylim(1e-3, 2e3)
    save(plot, canvas, out / "datasheet_settle.png")


# Noise terms from the noise bench
def run_temperature(folder):
    text = existing(folder, "run.log").read_text(errors="replace")
    found = TEMPERATURE.findall(text)
    if not found:
        raise PlotError(f"{Path(folder) / 'run.log'}: no analysis temperature printed")
    try:
        return float(found[-1])
    except ValueError:
        raise PlotError(f"{Path(folder) / 'run.log'}: temperature {found[-1]!r} "
                        "is not a number") from None


def plot_noise(folder, out):
    folder = Path(folder)
    say(f"reading the noise bench run in {folder}")
    path = existing(folder, "noise.csv")
    celsius = run_temperature(folder)
    try:
        columns = read_columns(path, ["value", "gain"], text=["name", "kind"])
        listed = spectrum_column(path)
        spectra = read_spectra(path, listed) if listed is not None else None
        terms = terms_from_table(columns["name"], columns["kind"], columns["value"], columns["gain"],
                                 celsius, spectra)
    except MeasError as error:
        raise PlotError(str(error)) from None
    total = math.sqrt(sum(rms**2 for _, rms in terms))
    for name, rms in terms:
        say(f"noise term {name}: {rms * 1e6:.1f} uV rms at the pixel node")
    say(f"read noise: {total * 1e6:.1f} uV rms at {celsius:g} C")

    # Compare with the figure that the bench's post printed
    post = folder / "post.log"
    if post.is_file():
        printed = dict(FIGURE.findall(post.read_text(errors="replace")))
        if "read_noise_uv" in printed:
            try:
                value = float(printed["read_noise_uv"])
            except ValueError:
                raise PlotError(f"{post}: read_noise_uv is not a number") from None
            if abs(value - total * 1e6) > 1e-3 * value:
                raise PlotError(f"{post}: read_noise_uv = {value:g}, the terms give {total * 1e6:.4g}")
            say(f"agrees with read_noise_uv = {value:g} in {post.name}")
    corner = corner_of(folder)
    plot = figure()

    # Draw the terms and their sum
    names = [name.replace("_", " ") for name, _ in terms] + ["total"]
    values = [rms * 1e6 for _, rms in terms] + [total * 1e6]
    canvas, axis = plot.subplots(figsize=SIZE)
    colours = ["tab:blue"] * len(terms) + ["tab:orange"]
    axis.barh(range(len(values)), values, color=colours)
    for index, value in enumerate(values):
        axis.text(value + 4, index, f"{value:.0f}", va="center", fontsize="small")
    axis.set_yticks(range(len(values)), names)
    axis.invert_yaxis()
    axis.axvline(NOISE_STRETCH_UV, color="0.5", linestyle=":", label=f"stretch {NOISE_STRETCH_UV:g} uV")
    axis.axvline(NOISE_LIMIT_UV, color="0.3", linestyle="--", label=f"limit {NOISE_LIMIT_UV:g} uV")
    axis.set_xlim(0, NOISE_LIMIT_UV * 1.1)
    axis.set_xlabel("uV rms at the pixel node (estimate from .noise)")
    axis.set_title(f"Read noise terms at gain 2, {corner}, {celsius:g} C")
    axis.legend(loc="lower right", fontsize="small")
    save(plot, canvas, out / "datasheet_noise.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots",
                                     description="Draw the datasheet's plots from bench run folders.")
    parser.add_argument("--model", type=Path, help="model bench run folder (agreement.csv)")
    parser.add_argument("--settle", type=Path, help="settle bench run folder (windows.csv and its waveforms)")
    parser.add_argument("--noise", type=Path, help="noise bench run folder (noise.csv, spectra, run.log)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNGs (default doc/)")
    args = parser.parse_args(argv)
    if not (args.model or args.settle or args.noise):
        parser.error("give at least one of --model, --settle and --noise")

    # Check every folder before drawing
    for folder in (args.model, args.settle, args.noise):
        if folder is not None and not folder.is_dir():
            raise PlotError(f"run folder {folder} does not exist")
    args.out.mkdir(parents=True, exist_ok=True)

    # Draw each run's plots
    if args.model:
        plot_model(args.model, args.out)
    if args.settle:
        plot_settle(args.settle, args.out)
    if args.noise:
        plot_noise(args.noise, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, MeasError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        sys.exit(1)
