# Column fixed-pattern offset

import numpy as np
import pytest

from conftest import figures
from meas.data import MeasError
from meas.fpn import ID_BITS, fpn_figures, main, pixel_referred_sigma, reads_from_waves

HIGH = 1.2
STEP = 1e-9
COLUMNS = 16
OFFSETS = [0.004 * (-1) ** column * (1 + column % 3) + 0.001 * column for column in range(COLUMNS)]
DARK_SWING = 0.01
LIT_STEP = 0.2
LIT_OFFSET = 0.002


def pulse(t, start, stop):
    return np.where((t >= start) & (t < stop), HIGH, 0.0)


def fpn_waves(offsets, gains, lit_gain=None, lit_step=LIT_STEP, dark_swings=None, row=1, repeat=None):
    """Row 1 read over the dark columns and then the one lit column.

    Dark column k reads -1 V + offsets[k] + gains[k] times its pixel swing
    (dark_swings[k], DARK_SWING unless given); the lit column reads
    -1 V + LIT_OFFSET + lit_gain times DARK_SWING + lit_step. The reads
    carry ROW_ID row, and repeat, when given, reads that column once more.
    """
    columns = len(offsets)
    lit_gain = gains[0] if lit_gain is None else lit_gain
    dark_swings = dark_swings or [DARK_SWING] * columns
    t = np.arange(0.0, 2.5e-6, STEP)
    shs = pulse(t, 0.1e-6, 0.5e-6)
    shr = pulse(t, 0.7e-6, 1.1e-6)
    rowid1 = np.full_like(t, HIGH if row & 2 else 0.0)
    rowid0 = np.full_like(t, HIGH if row & 1 else 0.0)

    # Strobe, COL_ID and the held difference of each read
    strobe = np.zeros_like(t)
    ids = [np.zeros_like(t) for _ in range(ID_BITS)]
    vdiff = np.full_like(t, -1.0)
    levels = [-1.0 + offsets[column] + gains[column] * dark_swings[column] for column in range(columns)]
    levels.append(-1.0 + LIT_OFFSET + lit_gain * (DARK_SWING + lit_step))
    order = list(range(columns + 1)) + ([repeat] if repeat is not None else [])
    for index, column in enumerate(order):
        rise = 1.2e-6 + index * 0.04e-6
        strobe += pulse(t, rise, rise + 0.01e-6)
        for bit in range(ID_BITS):
            if column >> (ID_BITS - 1 - bit) & 1:
                ids[bit] += pulse(t, rise - 0.005e-6, rise + 0.02e-6)
        vdiff = np.where(t >= rise + 0.01e-6, levels[column], vdiff)

    # Pixel nodes of the read row, the dark columns then the lit one
    pixels = [np.where(t < 0.6e-6, 2.8 - swing, 2.8) for swing in dark_swings]
    pixels.append(np.where(t < 0.6e-6, 2.8 - DARK_SWING - lit_step, 2.8))
    return t, [strobe, rowid1, rowid0, *ids, shs, shr, vdiff, *pixels]


def dark_levels(offsets, gains):
    return np.array([-1.0 + offset + gain * DARK_SWING for offset, gain in zip(offsets, gains)])


def write_waves(path, t, vectors):
    """Write the waves as ngspice wrdata does under wr_singlescale."""
    np.savetxt(path, np.column_stack([t, *vectors]), fmt="%.9e")


def test_sigma_over_the_dark_columns_gain_from_the_lit_one():
    gains = [4.0] * COLUMNS
    t, vectors = fpn_waves(OFFSETS, gains)
    reads = reads_from_waves(t, vectors, COLUMNS + 1, HIGH)
    assert len(reads) == COLUMNS + 1
    sigma, mean, gain, step = fpn_figures(reads, COLUMNS)
    # the lit column's own offset, less the dark mean, enters the gain as its share of the step
    expected = 4.0 + (LIT_OFFSET - np.mean(OFFSETS)) / LIT_STEP
    assert gain == pytest.approx(expected, rel=1e-6)
    assert sigma == pytest.approx(np.std(OFFSETS, ddof=1) / expected, rel=1e-6)
    assert mean == pytest.approx(-1.0 + np.mean(OFFSETS) + 4.0 * DARK_SWING, abs=1e-9)
    assert step == pytest.approx(LIT_STEP, rel=1e-6)


def test_gain_is_the_lit_column_s():
    # The dark columns read with a gain of 9, which must not enter the gain
    offsets = [0.0] * COLUMNS
    t, vectors = fpn_waves(offsets, [9.0] * COLUMNS, lit_gain=4.0)
    sigma, mean, gain, _ = fpn_figures(reads_from_waves(t, vectors, COLUMNS + 1, HIGH), COLUMNS)
    lit = -1.0 + LIT_OFFSET + 4.0 * (DARK_SWING + LIT_STEP)
    assert gain == pytest.approx((lit - (-1.0 + 9.0 * DARK_SWING)) / LIT_STEP, rel=1e-6)
    assert sigma == pytest.approx(0.0, abs=1e-12)


def test_sigma_follows_the_gain():
    t, vectors = fpn_waves(OFFSETS, [2.0] * COLUMNS)
    sigma, _, gain, _ = fpn_figures(reads_from_waves(t, vectors, COLUMNS + 1, HIGH), COLUMNS)
    expected = 2.0 + (LIT_OFFSET - np.mean(OFFSETS)) / LIT_STEP
    assert gain == pytest.approx(expected, rel=1e-6)
    assert sigma == pytest.approx(np.std(OFFSETS, ddof=1) / expected, rel=1e-6)


def test_pixel_referred_sigma_takes_out_the_pixel_spread():
    # The dark pixels moved 250 to 290 mV, which the plain sigma counts as column offset
    dark_swings = [0.25 + 0.04 * ((7 * column) % COLUMNS) / (COLUMNS - 1) for column in range(COLUMNS)]
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS, dark_swings=dark_swings, lit_step=0.5)
    reads = reads_from_waves(t, vectors, COLUMNS + 1, HIGH)
    sigma, _, gain, _ = fpn_figures(reads, COLUMNS)
    plain = np.std(np.array(OFFSETS) + 4.0 * np.array(dark_swings), ddof=1) / gain
    assert sigma == pytest.approx(plain, rel=1e-6)
    referred = [reads[column][0] / gain - reads[column][1] for column in range(COLUMNS)]
    assert pixel_referred_sigma(reads, COLUMNS, gain) == pytest.approx(np.std(referred, ddof=1), rel=1e-9)
    assert pixel_referred_sigma(reads, COLUMNS, gain) < 0.5 * sigma


def test_output_falling_with_light_fails():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS, lit_gain=-4.0)
    reads = reads_from_waves(t, vectors, COLUMNS + 1, HIGH)
    with pytest.raises(MeasError, match="gain from the pixel node"):
        fpn_figures(reads, COLUMNS)


def test_pixel_rising_with_light_fails():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS, lit_step=-0.2)
    reads = reads_from_waves(t, vectors, COLUMNS + 1, HIGH)
    with pytest.raises(MeasError, match="moved -200 mV more than the dark ones"):
        fpn_figures(reads, COLUMNS)


def test_missing_dark_read_fails():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS)
    reads = reads_from_waves(t, vectors, COLUMNS + 1, HIGH)
    del reads[9]
    with pytest.raises(MeasError, match="no read of column 9"):
        fpn_figures(reads, COLUMNS)


def test_missing_lit_read_fails():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS)
    reads = reads_from_waves(t, vectors, COLUMNS + 1, HIGH)
    del reads[COLUMNS]
    with pytest.raises(MeasError, match=f"no read of column {COLUMNS}"):
        fpn_figures(reads, COLUMNS)


def test_more_reads_than_expected_fail():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS)
    reads = reads_from_waves(t, vectors, COLUMNS + 1, HIGH)
    with pytest.raises(MeasError, match=f"read of column {COLUMNS - 1}, the deck reads {COLUMNS - 1} columns"):
        fpn_figures(reads, COLUMNS - 2)


def test_read_of_another_row_fails():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS, row=2)
    with pytest.raises(MeasError, match="reads row 2"):
        reads_from_waves(t, vectors, COLUMNS + 1, HIGH)


def test_column_read_twice_fails():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS, repeat=3)
    with pytest.raises(MeasError, match="column 3 read twice"):
        reads_from_waves(t, vectors, COLUMNS + 1, HIGH)


def test_one_dark_column_fails():
    t, vectors = fpn_waves(OFFSETS[:1], [4.0])
    with pytest.raises(MeasError, match="a sigma needs two or more"):
        fpn_figures(reads_from_waves(t, vectors, 2, HIGH), 1)


def test_column_beyond_the_real_ones_fails():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS)
    first = 3 + ID_BITS + 3
    with pytest.raises(MeasError, match="no real column"):
        reads_from_waves(t, vectors[:first] + vectors[first:first + 4], 4, HIGH)


def test_missing_waveform_fails():
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS)
    with pytest.raises(MeasError, match="waveform"):
        reads_from_waves(t, vectors[:-1], COLUMNS + 1, HIGH)


@pytest.fixture
def fpn_run(run_folder, monkeypatch):
    t, vectors = fpn_waves(OFFSETS, [4.0] * COLUMNS)
    write_waves(run_folder / "fpn_wave.txt", t, vectors)
    monkeypatch.setenv("SIGNOFF_VDDD", str(HIGH))
    return run_folder


def test_cli(fpn_run, capsys):
    main([])
    out = capsys.readouterr().out
    gain = 4.0 + (LIT_OFFSET - np.mean(OFFSETS)) / LIT_STEP
    assert "17 reads of row 1" in out
    assert figures(out) == {
        "fpn_gain": pytest.approx(gain, rel=1e-5),
        "dark_mean_mv": pytest.approx((np.mean(OFFSETS) + 4.0 * DARK_SWING - 1.0) * 1e3, abs=1e-3),
        "column_sigma_mv": pytest.approx(np.std(OFFSETS, ddof=1) / gain * 1e3, rel=1e-5),
    }


def test_cli_columns_must_match(fpn_run):
    with pytest.raises(MeasError, match="28 waveform"):
        main(["--columns", "8"])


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
