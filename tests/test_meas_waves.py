# Samples taken from the slice benches' waveforms

import numpy as np
import pytest

from meas.data import MeasError
from meas.loopgain import main as loopgain_main
from meas.ramp import samples_from_waves
from meas.settle import main as settle_main

HIGH = 1.2
STEP = 1e-9


def pulse(t, start, stop):
    return np.where((t >= start) & (t < stop), HIGH, 0.0)


def ramp_waves():
    """One dump of row 2 then two strobes, columns 0 and 1, with known levels."""
    t = np.arange(0.0, 3e-6, STEP)
    shs = pulse(t, 0.1e-6, 0.5e-6)
    shr = pulse(t, 0.7e-6, 1.1e-6)
    strobe = pulse(t, 1.5e-6, 1.51e-6) + pulse(t, 2.0e-6, 2.01e-6)
    rowid1 = np.full_like(t, HIGH)
    rowid0 = np.zeros_like(t)
    colid0 = pulse(t, 1.9e-6, 3e-6)
    # The ADC holds 0.3 V after the first strobe and -0.2 V after the second
    vdiff = np.where(t < 1.51e-6, 0.9, np.where(t < 2.01e-6, 0.3, -0.2))
    # Column 1 signal 1.2 V, reset 1.6 V; column 0 signal 1.5 V, reset 1.6 V
    col0 = np.where(t < 0.6e-6, 1.5, 1.6)
    col1 = np.where(t < 0.6e-6, 1.2, 1.6)
    pixels = [np.full_like(t, 2.8) for _ in range(8)]
    pixels[2] = np.where(t < 0.6e-6, 2.7, 2.8)    # column 0, row 2
    pixels[6] = np.where(t < 0.6e-6, 2.3, 2.8)    # column 1, row 2
    zero = np.zeros_like(t)
    return t, [strobe, rowid1, rowid0, zero, zero, zero, colid0, shs, shr, vdiff, col0, col1, *pixels]


def test_ramp_samples_from_waves():
    t, vectors = ramp_waves()
    samples = samples_from_waves(t, vectors, 2, HIGH)
    assert list(samples["row"]) == [2, 2]
    assert list(samples["col"]) == [0, 1]
    assert samples["vdiff"] == pytest.approx([0.3, -0.2])
    assert samples["col_reset"] - samples["col_signal"] == pytest.approx([0.1, 0.4])
    assert samples["pix_reset"] - samples["pix_signal"] == pytest.approx([0.1, 0.5])


def test_ramp_samples_leave_out_warmup_columns_and_early_strobes():
    t, vectors = ramp_waves()
    vectors[5] = pulse(t, 1.9e-6, 3e-6)        # the second strobe now reads COL_ID 3
    samples = samples_from_waves(t, vectors, 2, HIGH)
    assert list(samples["col"]) == [0]
    samples = samples_from_waves(t, ramp_waves()[1], 2, HIGH, start=1.8e-6)
    assert list(samples["col"]) == [1] and samples["vdiff"] == pytest.approx([-0.2])


def test_ramp_samples_need_every_wave():
    t, vectors = ramp_waves()
    with pytest.raises(MeasError, match="waveform"):
        samples_from_waves(t, vectors[:-1], 2, HIGH)


def test_ramp_samples_need_a_dump():
    t, vectors = ramp_waves()
    vectors[7] = np.zeros_like(t)
    with pytest.raises(MeasError, match="dump"):
        samples_from_waves(t, vectors, 2, HIGH)


def write_pairs(path, t, v):
    path.write_text("".join(f"{a:.12e} {b:.12e}\n" for a, b in zip(t, v)))


def test_settle_windows_take_the_slower(run_folder, capsys):
    t = np.arange(0.0, 1e-6, 0.1e-9)
    fast = 1.0 - np.exp(-np.clip(t - 0.1e-6, 0, None) / 5e-9) * (t >= 0.1e-6) - (t < 0.1e-6)
    slow = 1.0 - np.exp(-np.clip(t - 0.2e-6, 0, None) / 10e-9) * (t >= 0.2e-6) - (t < 0.2e-6)
    write_pairs(run_folder / "fast.txt", t, fast)
    write_pairs(run_folder / "slow.txt", t, slow)
    (run_folder / "windows.csv").write_text(
        "name file start stop tolerance\nfast fast.txt 1e-7 9e-7 1e-3\nslow slow.txt 2e-7 9e-7 1e-3\n")
    settle_main(["--windows", "windows.csv"])
    out = capsys.readouterr().out
    assert f"settle_fast_ns = {5 * np.log(1000):.3g}"[:18] in out
    assert "settle_ns = 69." in out


def test_settle_windows_missing_file_fails(run_folder):
    (run_folder / "windows.csv").write_text("name file start stop tolerance\npga none.txt 0 1e-6 1e-3\n")
    with pytest.raises(MeasError, match="missing"):
        settle_main(["--windows", "windows.csv"])


GAIN = 1e4
P1 = 2 * np.pi * 1e3


def two_pole_margin(p2):
    """Exact margin of GAIN / ((1 + s/P1)(1 + s/p2)), by bisection on |T(jw)| = 1."""
    low, high = P1, 1e13
    for _ in range(200):
        middle = np.sqrt(low * high)
        magnitude = GAIN / abs((1 + 1j * middle / P1) * (1 + 1j * middle / p2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - np.degrees(np.arctan(low / P1) + np.arctan(low / p2))


def write_loop(path, p2):
    f = np.logspace(3, 10, 2001)
    s = 2j * np.pi * f
    loop = GAIN / ((1 + s / P1) * (1 + s / p2))
    path.write_text("".join(f"{a:.12e} {b.real:.12e} {b.imag:.12e}\n" for a, b in zip(f, loop)))


def test_loopgain_worst_of_a_group(run_folder, capsys):
    write_loop(run_folder / "a.txt", 2 * np.pi * 30e6)
    write_loop(run_folder / "b.txt", 2 * np.pi * 6e6)
    worst = two_pole_margin(2 * np.pi * 6e6)
    assert worst < two_pole_margin(2 * np.pi * 30e6) - 10
    loopgain_main(["cmfb_a=a.txt", "cmfb_b=b.txt", "--worst", "cmfb"])
    first = capsys.readouterr().out
    loopgain_main(["cmfb_b=b.txt", "cmfb_a=a.txt", "--worst", "cmfb"])
    second = capsys.readouterr().out
    for out in (first, second):
        line = [row for row in out.splitlines() if row.startswith("pm_cmfb_deg")][0]
        assert float(line.split("=")[1]) == pytest.approx(worst, abs=0.2)


def test_loopgain_worst_of_no_loop_fails(run_folder):
    write_loop(run_folder / "a.txt", 2 * np.pi * 30e6)
    with pytest.raises(MeasError, match="no loop"):
        loopgain_main(["pga=a.txt", "--worst", "cmfb"])
