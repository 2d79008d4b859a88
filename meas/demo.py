# Ramp codes against light

import argparse
import sys
from pathlib import Path

import numpy as np

from meas.codes import adc_code, expected_code
from meas.data import MeasError, read_columns, run
from meas.ramp import SAMPLE_COLUMNS

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import ramp_light  # noqa: E402


def exposures(samples):
    """Light times integration time of each read, in nJ/cm^2, from the bench's light schedule.

    A read's frame is the last one whose row started before its STROBE.
    """
    current = ramp_light.schedule()
    values = []
    for row, column, time in zip(samples["row"].astype(int), samples["col"].astype(int), samples["time"]):
        frames = [f for f in range(ramp_light.FRAMES) if ramp_light.row_start(f, row) < time]
        if not frames:
            raise MeasError(f"a read of row {row} at {time:g} s comes before its first row")
        frame = frames[-1]
        light = current[(frame, row, column)] / ramp_light.RESPONSIVITY
        values.append(light * ramp_light.integration(frame, row) * 1e9)
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.demo", description="Print the ramp's codes and plot them against light.")
    parser.add_argument("run", help="run folder of the ramp bench (holds ramp.csv)")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--reft", type=float, default=1.8)
    parser.add_argument("--refb", type=float, default=0.8)
    parser.add_argument("--gain", type=float, default=2.0)
    args = parser.parse_args(argv)

    samples = read_columns(Path(args.run) / "ramp.csv", SAMPLE_COLUMNS + ["time"])
    codes, _ = adc_code(samples["vdiff"], args.reft, args.refb)
    swing = samples["col_reset"] - samples["col_signal"]
    expected = expected_code(swing, args.gain, args.reft, args.refb)
    exposure = exposures(samples)

    print(f"{'row':>3} {'col':>3} {'nJ/cm2':>8} {'swing mV':>9} {'code':>5} {'expected':>9}")
    for k in range(codes.size):
        print(f"{int(samples['row'][k]):>3} {int(samples['col'][k]):>3} {exposure[k]:>8.2f} "
              f"{swing[k] * 1e3:>9.1f} {int(codes[k]):>5} {expected[k]:>9.1f}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    order = np.argsort(exposure)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(exposure[order], codes[order], "o-", label="ADC code, transistors")
    axis.plot(exposure[order], np.clip(expected[order], 0, 4095), "x", label="expected from the column swing")
    axis.set_xlabel("exposure (nJ/cm$^2$)")
    axis.set_ylabel("12-bit code")
    axis.set_title("Illumination ramp at gain 2, tt")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    run("meas.demo", main)
