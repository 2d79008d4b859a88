# Column fixed-pattern offset

import numpy as np
import pytest

from conftest import figures
from meas.data import MeasError
from meas.fpn import fpn_figures, main, pixel_referred_sigma, reads_from_waves

HIGH = 1.2
STEP = 1e-9
COLUMNS = 16
OFFSETS = [0.004 * (-1) ** column * (1 + column % 3) + 0.001 * column for column in range(COLUMNS)]
DARK_SWING = 0.01
LIT_STEP = 0.2


def pulse(t, start, stop):
    return np.where((t >= start) & (t < stop), HIGH, 0.0)


def fpn_waves(offsets, gains, lit_columns=2, steps=None, dark_swings=None):
    """Row 1 read dark over every column, then row 2 lit and read over its first lit_columns.

    Column k reads -1 V + offsets[k] + gains[k] times its pixel swing. Dark
    pixel k moves dark_swings[k] (DARK_SWING unless given) between the
    samples of its dump, and lit pixel k moves steps[k] (LIT_STEP unless
    given) more.
    """
    columns = len(offsets)
    steps = steps or [LIT_STEP] * lit_columns
    dark_swings = dark_swings or [DARK_SWING] * columns
    t = np.arange(0.0, 4e-6, STEP)
    shs = pulse(t, 0.1e-6, 0.5e-6) + pulse(t, 2.1e-6, 2.5e-6)
    shr = pulse(t, 0.7e-6, 1.1e-6) + pulse(t, 2.7e-6, 3.1e-6)
    rowid1 = pulse(t, 2.0e-6, 1.0)
    rowid0 = pulse(t, 0.0, 2.0e-6)

    # Strobe, COL_ID and the held difference of each read
    strobe = np.zeros_like(t)
    ids = [np.zeros_like(t) for _ in range(4)]
    vdiff = np.full_like(t, -1.0)
    reads = [(1.2e-6, column, dark_swings[column]) for column in range(columns)]
    reads += [(3.2e-6, column, dark_swings[column] + steps[column]) for column in range(lit_columns)]
    for base, column, swing in reads:
        rise = base + column * 0.04e-6
        strobe += pulse(t, rise, rise + 0.01e-6)
        for bit in range(4):
            if column >> (3 - bit) & 1:
                ids[bit] += pulse(t, rise - 0.005e-6, rise + 0.02e-6)
        vdiff = np.where(t >= rise + 0.01e-6, -1.0 + offsets[column] + gains[column] * swing, vdiff)

    # Pixel nodes, dark row then lit row of each column
    pixels = []
    for column in range(columns):
        pixels.append(np.where(t < 0.6e-6, 2.8 - dark_swings[column], 2.8))
        lit_swing = dark_swings[column] + (steps[column] if column < lit_columns else LIT_STEP)
        pixels.append(np.where((t > 2.0e-6) & (t < 2.6e-6), 2.8 - lit_swing, 2.8))
    return t, [strobe, rowid1, rowid0, *ids, shs, shr, vdiff, *pixels]


def dark_levels(offsets, gains):
    return np.array([-1.0 + offset + gain * DARK_SWING for offset, gain in zip(offsets, gains)])


def write_waves(path, t, vectors):
    """Write the waves as ngspice wrdata does under wr_singlescale."""
    np.savetxt(path, np.column_stack([t, *vectors]), fmt="%.9e")


def test_sigma_over_every_dark_column_gain_from_the_lit_ones():
    gains = [4.0] * COLUMNS
    t, vectors = fpn_waves(OFFSETS, gains)
    reads = reads_from_waves(t, vectors, COLUMNS, HIGH)
    assert len(reads) == COLUMNS + 2
    sigma, mean, gain, swing = fpn_figures(reads, COLUMNS, 2)
    assert gain == pytest.approx(4.0, rel=1e-6)
    assert sigma == pytest.approx(np.std(OFFSETS, ddof=1) / 4.0, rel=1e-6)
    assert mean == pytest.approx(-1.0 + np.mean(OFFSETS) + 4.0 * DARK_SWING, abs=1e-9)
    assert swing == pytest.approx(LIT_STEP, rel=1e-6)


def test_gain_is_the_mean_over_the_lit_columns():
    # Columns 2 and up read with a gain of 9 in the dark row only, which must not enter the gain
    gains = [3.6, 4.4] + [9.0] * (COLUMNS - 2)
    t, vectors = fpn_waves(OFFSETS, gains, steps=[0.2, 0.1])
    sigma, mean, gain, swing = fpn_figures(reads_from_waves(t, vectors, COLUMNS, HIGH), COLUMNS, 2)
    assert gain == pytest.approx(4.0, rel=1e-6)
    assert swing == pytest.approx(0.15, rel=1e-6)
    dark = dark_levels(OFFSETS, gains)
    assert sigma == pytest.approx(np.std(dark, ddof=1) / 4.0, rel=1e-6)
    assert mean == pytest.approx(np.mean(dark), abs=1e-9)


def test_sigma_follows_the_gain():
    t, vectors = fpn_waves(OFFSETS, [2.0] * COLUMNS)
    sigma, _, gain, _ = fpn_figures(reads_from_waves(t, vectors, COLUMNS, HIGH), COLUMNS, 2)
    assert gain == pytest.approx(2.0, rel=1e-6)
    assert sigma == pytest.approx(np.std(OFFSETS, ddof=1) / 2.0, rel=1e-6)


def test_one_lit_column():
    t, vectors = fpn_waves(OFFSETS[:4], [3.0, 5.0, 5.0, 5.0], lit_columns=1)
    sigma, _, gain, _ = fpn_figures(reads_from_waves(t, vectors, 4, HIGH), 4, 1)
    assert gain == pytest.approx(3.0, rel=1e-6)


def test_pixel_referred_sigma_takes_out_the_pixel_spread():
    # The dark pixels moved 250 to 290 mV, which the plain sigma counts as column offset
    dark_swings = [0.25 + 0.04 * ((7 * column) % COLUMNS) / (COLUMNS - 1) for column in range(COLUMNS)]
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS, dark_swings=dark_swings)
    reads = reads_from_waves(t, vectors, COLUMNS, HIGH)
    sigma, _, gain, swing = fpn_figures(reads, COLUMNS, 2)
    assert gain == pytest.approx(4.0, rel=1e-6) and swing == pytest.approx(LIT_STEP, rel=1e-6)
    plain = np.std(np.array(OFFSETS) + 4.0 * np.array(dark_swings), ddof=1) / 4.0
    assert sigma == pytest.approx(plain, rel=1e-6)
    assert pixel_referred_sigma(reads, COLUMNS, gain) == pytest.approx(np.std(OFFSETS, ddof=1) / 4.0, rel=1e-5)


def test_output_falling_with_light_fails():
    t, vectors = fpn_waves(OFFSETS, [-4.0] * COLUMNS)
    reads = reads_from_waves(t, vectors, COLUMNS, HIGH)
    with pytest.raises(MeasError, match="gain from the pixel node"):
        fpn_figures(reads, COLUMNS, 2)


def test_pixel_rising_with_light_fails():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS, steps=[0.2, -0.2])
    reads = reads_from_waves(t, vectors, COLUMNS, HIGH)
    with pytest.raises(MeasError, match="column 1 by -200 mV"):
        fpn_figures(reads, COLUMNS, 2)


def test_missing_dark_read_fails():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS)
    reads = reads_from_waves(t, vectors, COLUMNS, HIGH)
    del reads[(1, 9)]
    with pytest.raises(MeasError, match=r"no read of row, column \(1, 9\)"):
        fpn_figures(reads, COLUMNS, 2)


def test_missing_lit_read_fails():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS, lit_columns=1)
    reads = reads_from_waves(t, vectors, COLUMNS, HIGH)
    with pytest.raises(MeasError, match=r"no read of row, column \(2, 1\)"):
        fpn_figures(reads, COLUMNS, 2)


def test_more_lit_reads_than_expected_fail():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS, lit_columns=3, steps=[0.2] * 3)
    reads = reads_from_waves(t, vectors, COLUMNS, HIGH)
    with pytest.raises(MeasError, match="lit column 2"):
        fpn_figures(reads, COLUMNS, 2)


def test_column_beyond_the_real_ones_fails():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS)
    with pytest.raises(MeasError, match="no real column"):
        reads_from_waves(t, vectors[:10] + vectors[10:18], 4, HIGH)


def test_missing_waveform_fails():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS)
    with pytest.raises(MeasError, match="waveform"):
        reads_from_waves(t, vectors[:-1], COLUMNS, HIGH)


@pytest.fixture
def fpn_run(run_folder, monkeypatch):
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS)
    write_waves(run_folder / "fpn_wave.txt", t, vectors)
    monkeypatch.setenv("SIGNOFF_VDDD", str(HIGH))
    return run_folder


def test_cli(fpn_run, capsys):
    main([])
    out = capsys.readouterr().out
    assert "16 dark and 2 lit reads" in out
    assert f"sigma less each pixel's own swing {np.std(OFFSETS, ddof=1) / 4.0 * 1e3:.4g} mV" in out
    assert figures(out) == {
        "fpn_gain": pytest.approx(4.0, rel=1e-5),
        "dark_mean_mv": pytest.approx((np.mean(OFFSETS) + 4.0 * DARK_SWING - 1.0) * 1e3, abs=1e-3),
        "column_sigma_mv": pytest.approx(np.std(OFFSETS, ddof=1) / 4.0 * 1e3, rel=1e-5),
    }


def test_cli_lit_columns_must_match(fpn_run):
    with pytest.raises(MeasError, match=r"no read of row, column \(2, 2\)"):
        main(["--lit-columns", "3"])


def test_cli_needs_the_logic_high(fpn_run, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD")
    with pytest.raises(MeasError, match="SIGNOFF_VDDD"):
        main([])


def test_cli_missing_waves_fail(fpn_run):
    (fpn_run / "fpn_wave.txt").unlink()
    with pytest.raises(MeasError, match="missing"):
        main([])


def test_cli_truncated_waves_fail(fpn_run, meas_tool):
    text = (fpn_run / "fpn_wave.txt").read_text()
    (fpn_run / "fpn_wave.txt").write_text(text[: len(text) - 40])
    result = meas_tool("fpn", folder=fpn_run, env={"SIGNOFF_VDDD": str(HIGH)})
    assert result.returncode == 1 and "truncated" in result.stderr
    assert figures(result.stdout) == {}


def test_cli_garbled_value_fails(fpn_run, meas_tool):
    lines = (fpn_run / "fpn_wave.txt").read_text().splitlines()
    fields = lines[1500].split()
    fields[9] = "1.2.3e-1"
    lines[1500] = " ".join(fields)
    (fpn_run / "fpn_wave.txt").write_text("\n".join(lines) + "\n")
    result = meas_tool("fpn", folder=fpn_run, env={"SIGNOFF_VDDD": str(HIGH)})
    assert result.returncode == 1 and "not a number" in result.stderr
    assert figures(result.stdout) == {}
