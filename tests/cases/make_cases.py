# Known-answer cases

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# Two-pole loop
LOOP_A0 = 1000.0
LOOP_F1 = 1e4
LOOP_F2 = 2e7

# Ringing step, vertices as (ns, mV off the final value)
STEP_FINAL = 0.9
STEP_VERTICES = [(0, -1800), (100, -1800), (130, 6.0), (150, -3.0), (170, 1.6), (190, -0.6), (210, 0.3), (230, 0), (400, 0)]

# Ramp pixels: row, follower gain, bow (V), offset (V)
RAMP_PIXELS = [(0, 0.85, 0.002, 0.0), (1, 0.84, 0.006, 0.0), (2, 0.86, 0.004, 0.0), (3, 0.85, 0.001, -0.010)]
RAMP_SWINGS = [k / 16 for k in range(9)]
RAMP_OVEREXPOSED = (0, 0.6, 1.05)

# Supply power, vertices as (ns, mW)
POWER_VERTICES = [(0, 5.0), (100, 5.0), (101, 10.0), (1000, 10.0)]
POWER_SHARE_VDDA = 0.9

# Measured gains of codes 0..3
GAINS = {3: 2.0 * 1.003, 0: 0.5 * 1.001, 2: 1.5 * 0.998, 1: 1.0}
GAIN_INPUTS = (0.05, 0.45)


def number(value):
    return f"{value: .8e}"


def write_pairs(path, scale, vectors):
    """Write real vectors as ngspice wrdata does: t v1 t v2 ... on each line."""
    with open(path, "w") as handle:
        for k in range(scale.size):
            handle.write(" ".join(f"{number(scale[k])} {number(vector[k])}" for vector in vectors) + " \n")


def write_complex(path, frequency, vectors):
    """Write complex vectors as ngspice wrdata does: f re1 im1 f re2 im2 ..."""
    with open(path, "w") as handle:
        for k in range(frequency.size):
            fields = [f"{number(frequency[k])} {number(v[k].real)} {number(v[k].imag)}" for v in vectors]
            handle.write(" ".join(fields) + " \n")


def field(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)):
        return str(value)
    return f"{float(value):.10g}"


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(field(value) for value in row) + "\n")


def two_pole_loop(frequency):
    s = 1j * frequency
    return LOOP_A0 / ((1 + s / LOOP_F1) * (1 + s / LOOP_F2))


def bow(swing, depth):
    return depth * 16 * swing * (0.5 - swing)


# Start-up: 4 MHz clocks, P2 falls at 162.5 ns and P1 at 250 ns of each period, supply 3.3 V after 10 us
STARTUP_PERIOD = 250e-9
STARTUP_OFFSETS = [0.0, 1.0, 12.5, 13.5, 161.0, 162.5, 163.5, 175.0, 176.0, 248.5]
STARTUP_PERIODS = 80
STARTUP_RING_MV = [40, -30, 22, -15, 12, -8, 5, -2]


def startup_clock(time, rise, width):
    """Unit clock of the start-up cases: 1 ns edges, first rise at rise (ns), high for width (ns)."""
    phase = (time * 1e9 - rise) % 250.0
    level = np.clip(phase, 0.0, 1.0) - np.clip(phase - width, 0.0, 1.0)
    return np.where(time * 1e9 < rise, 0.0, level)


def startup_wave(path, pga_cm, sha_cm, currents, extra=()):
    """Write a start-up waveform as ngspice wrdata does under wr_singlescale and wr_vecnames."""
    offsets = np.array(STARTUP_OFFSETS) * 1e-9
    time = (np.arange(STARTUP_PERIODS)[:, None] * STARTUP_PERIOD + offsets[None, :]).ravel()
    clk_p1 = startup_clock(time, 175.0, 75.0)
    clk_p2 = startup_clock(time, 12.5, 150.0)
    columns = [
        ("supply", 3.3 * np.minimum(time / 10e-6, 1.0)),
        ("clk_p1", clk_p1),
        ("clk_p2", clk_p2),
        ("v(pgap)", pga_cm(time) + 0.05),
        ("v(pgan)", pga_cm(time) - 0.05),
        ("v(outp)", sha_cm(time) - 0.5),
        ("v(outn)", sha_cm(time) + 0.5),
    ]
    columns += [(name, function(time)) for name, function in list(currents) + list(extra)]
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in ["time"] + [name for name, _ in columns]) + "\n")
        for k in range(time.size):
            handle.write(" ".join(number(value) for value in [time[k]] + [vector[k] for _, vector in columns]) + " \n")


def startup_cases(folder):
    def after(start, level, tau):
        return lambda t: 1.3 + level * np.exp(-np.maximum(t - start, 0.0) / tau)

    def current(final, step, start, tau):
        return lambda t: final + step * np.exp(-np.maximum(t - start, 0.0) / tau)

    # Write exponential settling: PGA common mode last, 10 + ln(50) us
    startup_wave(
        folder / "startup_exp.txt",
        after(10e-6, 0.5, 1e-6),
        after(10e-6, -0.3, 0.5e-6),
        [("ib_pga", current(10e-6, 2e-6, 0.0, 1.5e-6)), ("ib_sha", current(10e-6, -3e-6, 8e-6, 1e-6))],
        [
            ("peak_vrst", lambda t: -4.2e-3 * np.exp(-(((t - 2e-6) / 0.3e-6) ** 2))),
            ("fwd_reft", lambda t: 1.5e-3 * np.maximum(1.0 - t / 4e-6, 0.0) - 1e-12),
            ("fwd_pixel", lambda t: np.full(t.shape, -1e-15)),
        ],
    )

    # Write a ringing SHA common mode, sampled at the end of each P1 from 10.2485 us
    samples = 10.2485e-6 + STARTUP_PERIOD * np.arange(len(STARTUP_RING_MV) + 1)
    ring = np.array(STARTUP_RING_MV + [0]) * 1e-3

    def sha_ring(t):
        return 1.3 + np.interp(t, samples, ring, left=ring[0], right=0.0)

    startup_wave(
        folder / "startup_ring.txt",
        after(10e-6, 0.1, 0.3e-6),
        sha_ring,
        [("ib_pga", current(10e-6, 2e-6, 0.0, 1.5e-6)), ("ib_sha", current(10e-6, -3e-6, 6e-6, 1e-6))],
    )

    # Write a SHA common mode that never settles: 30 mV limit cycle from 8 us
    def sha_cycle(t):
        return 1.3 + 0.03 * np.sign(np.sin(2 * np.pi * t / 1.3e-6)) * (t > 8e-6)

    startup_wave(
        folder / "startup_never.txt",
        after(10e-6, 0.1, 0.3e-6),
        sha_cycle,
        [("ib_pga", current(10e-6, 2e-6, 0.0, 1.5e-6))],
    )
    return ["startup_exp.txt", "startup_ring.txt", "startup_never.txt"]


def make(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []

    # Write the two-pole loop, direct and as Tian's two runs
    frequency = np.logspace(0, 10, 201)
    loop = two_pole_loop(frequency)
    write_complex(folder / "loop_two_pole.txt", frequency, [loop])
    ratio = (1 + 0.5j * frequency / 1e6) / (3.0 + frequency / 5e7)
    forward = loop * (1 + ratio) / ratio
    write_complex(folder / "loop_tian_runs.txt", frequency, [forward + 1 / ratio, (1 + forward) * ratio])
    written += ["loop_two_pole.txt", "loop_tian_runs.txt"]

    # Write the ringing step as both output lines
    times = sorted(set(np.arange(0.0, 400.5, 1.0)) | {t for t, _ in STEP_VERTICES})
    times = np.array(times)
    error = np.interp(times, [t for t, _ in STEP_VERTICES], [e for _, e in STEP_VERTICES]) * 1e-3
    rising = STEP_FINAL + error
    write_pairs(folder / "settle_ring.txt", times * 1e-9, [1.3 + rising / 2, 1.3 - rising / 2])
    write_pairs(folder / "settle_ring_falling.txt", times * 1e-9, [1.3 - rising / 2, 1.3 + rising / 2])
    written += ["settle_ring.txt", "settle_ring_falling.txt"]

    # Write the first-order step
    times = np.arange(0, 1501) * 0.2
    level = np.where(times < 50, 0.2, 1.2 - 1.0 * np.exp(-(times - 50) / 10.0))
    write_pairs(folder / "settle_exp.txt", times * 1e-9, [level])
    written.append("settle_exp.txt")

    # Write endpoint INL points, shuffled, with two compressed points past the window
    swings = np.arange(0, 13) * 0.05
    node = swings / 0.85
    output = -1.0 + 4.0 * swings + bow(swings, 0.01)
    output = np.where(swings > 0.5, np.minimum(output, 0.95), output)
    order = np.random.default_rng(7).permutation(swings.size)
    write_csv(folder / "inl_bowed.csv", ["x", "y", "swing"], [(node[k], output[k], swings[k]) for k in order])
    written.append("inl_bowed.csv")

    # Write the gain table, codes out of order
    rows = []
    for code, gain in GAINS.items():
        for vin in GAIN_INPUTS:
            rows.append((code, vin, 0.02 + gain * vin))
    write_csv(folder / "gains.csv", ["code", "vin", "vout"], rows)
    written.append("gains.csv")

    # Write the noise terms
    write_csv(
        folder / "noise.csv",
        ["name", "kind", "value", "gain"],
        [
            ("pixel_reset", "ktc", 4.8e-12, 1.0),
            ("column_sample", "ktc", 4e-12, 0.85),
            ("pga_amplify", "vrms", 500e-6, 3.4),
            ("sha", "vrms", 170e-6, 3.4),
        ],
    )
    written.append("noise.csv")

    # Write the ramp samples, pixels interleaved
    rows = []
    for swing in RAMP_SWINGS:
        for row, follower, depth, offset in RAMP_PIXELS:
            vdiff = -1.0 + 4.0 * swing + bow(swing, depth) + offset
            rows.append((row, 0, vdiff, 1.6, 1.6 - swing, 2.8, 2.8 - swing / follower))
    row, swing, vdiff = RAMP_OVEREXPOSED
    rows.append((row, 0, vdiff, 1.6, 1.6 - swing, 2.8, 2.8 - swing / 0.85))
    write_csv(folder / "ramp.csv", ["row", "col", "vdiff", "col_reset", "col_signal", "pix_reset", "pix_signal"], rows)
    written.append("ramp.csv")

    # Write the supply power on uneven steps
    times = np.concatenate((np.arange(0.0, 102.0, 1.0), np.arange(200.0, 1001.0, 100.0)))
    power = np.interp(times, [t for t, _ in POWER_VERTICES], [p for _, p in POWER_VERTICES]) * 1e-3
    write_pairs(folder / "power.txt", times * 1e-9, [power * POWER_SHARE_VDDA, power * (1 - POWER_SHARE_VDDA)])
    written.append("power.txt")

    # Write ngspice logs
    (folder / "run_elapsed.log").write_text(
        "Circuit: ramp\n\nNo. of Data Rows : 4210\n"
        "Total elapsed time (seconds) = 3.250 \n"
        "Total DRAM available = 24103.859 MB.\n"
        "No. of Data Rows : 9120\n"
        "Total elapsed time (seconds) = 754.125 \n"
        "Total analysis time (seconds) = 750.5\n"
        "Note: Simulation executed from .control section \n"
    )
    (folder / "run_cpu.log").write_text(
        "Total CPU time (seconds) = 61.500 \nTotal analysis time (seconds) = 60.2\n"
    )
    (folder / "run_plain.log").write_text(
        "Circuit: ramp\nNo. of Data Rows : 4210\nNote: Simulation executed from .control section \n"
    )
    written += ["run_elapsed.log", "run_cpu.log", "run_plain.log"]

    # Write the start-up waveforms
    written += startup_cases(folder)
    return written


def main():
    parser = argparse.ArgumentParser(description="Write the known-answer cases of the measurement tests.")
    parser.add_argument("folder", nargs="?", default=str(HERE))
    args = parser.parse_args()
    for name in make(args.folder):
        print(f"make_cases: generated {Path(args.folder) / name}")
    sys.stdout.flush()


if __name__ == "__main__":
    main()
