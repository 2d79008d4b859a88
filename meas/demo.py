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
    """Net exposure of each read, in nJ/cm^2, from the bench's light schedule.

    A read belongs to the last line that started before its STROBE. The
    reference sample after the reset already sees the light of the pixel's
    next read, which the CDS difference takes off.
    """
    current = ramp_light.schedule()
    values = []
    for row, column, time in zip(samples["row"].astype(int), samples["col"].astype(int), samples["time"]):
        lines = [index for index in range(ramp_light.FIRST_READ, len(ramp_light.LINES)) if ramp_light.row_start(index) < time]
        if not lines:
            raise MeasError(f"a read of row {row} at {time:g} s comes before the first read line")
        index = lines[-1]
        if ramp_light.row_of(index) != row:
            raise MeasError(f"a read at {time:g} s gives row {row}, the schedule has row {ramp_light.row_of(index)} there")
        light = current[(index, column)] / ramp_light.RESPONSIVITY
        exposure = light * ramp_light.integration(index)
        later = [k for k in range(index + 1, len(ramp_light.LINES)) if ramp_light.row_of(k) == row]
        if later:
            reference_time = ramp_light.REFERENCE_END - ramp_light.RESET_END
            exposure -= current[(later[0], column)] / ramp_light.RESPONSIVITY * reference_time
        values.append(exposure * 1e9)
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.demo", description="Print the ramp's codes and plot them against light.")
    parser.add_argument("run", help="run folder of the ramp bench (holds ramp.csv)")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--reft", type=float, default=1.8)
    parser.add_argument("--refb", type=float, default=0.8)
    parser.add_argument("--gain", type=float, default=2.0)
    parser.add_argument("--swing-max", type=float, default=0.55, help="largest column swing plotted (V)")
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

    # Plot the in-range reads; the overexposed read is only listed above
    shown = swing <= args.swing_max
    order = np.argsort(exposure[shown])
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(exposure[shown][order], codes[shown][order], "o-", label="ADC code, transistors")
    axis.plot(exposure[shown][order], np.clip(expected[shown][order], 0, 4095), "x",
              label="expected from the column swing")
    axis.set_xlabel("exposure (nJ/cm$^2$)")
    axis.set_ylabel("12-bit code")
    axis.set_title(f"Illumination ramp at gain 2, tt ({int(np.sum(~shown))} overexposed read not shown)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    run("meas.demo", main)
