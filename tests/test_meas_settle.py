# Settling time

import numpy as np
import pytest

from conftest import copy_case, figures
from meas.data import MeasError, read_wave
from meas.settle import error_at, main, settling_time

# Last exit of the band is the 1.6 mV peak at 170 ns, back in 1 mV at 175.4545 ns
RING_SETTLE_NS = 70.0 + 20.0 * 0.6 / 2.2


def ring(cases, name):
    t, (outp, outn) = read_wave(cases / name, count=2)
    return t, outp - outn


def test_ringing_step_counts_the_last_entry(cases):
    t, v = ring(cases, "settle_ring.txt")
    assert settling_time(t, v, 100e-9) * 1e9 == pytest.approx(RING_SETTLE_NS, abs=1e-3)


def test_falling_step(cases):
    t, v = ring(cases, "settle_ring_falling.txt")
    assert settling_time(t, v, 100e-9) * 1e9 == pytest.approx(RING_SETTLE_NS, abs=1e-3)


def test_given_final_value(cases):
    t, v = ring(cases, "settle_ring.txt")
    assert settling_time(t, v, 100e-9, final=0.9) * 1e9 == pytest.approx(RING_SETTLE_NS, abs=1e-3)
    # 0.5 mV higher, the -0.6 mV dip at 190 ns leaves the band and is back in at 192.22 ns
    assert settling_time(t, v, 100e-9, final=0.9005) * 1e9 == pytest.approx(90 + 20 * 0.1 / 0.9, abs=1e-3)


def test_wider_band_settles_sooner(cases):
    t, v = ring(cases, "settle_ring.txt")
    # 2 mV band: last exit is the -3 mV dip at 150 ns, back in at 150 + 20/4.6 ns
    assert settling_time(t, v, 100e-9, tolerance=2e-3) * 1e9 == pytest.approx(50 + 20 / 4.6, abs=1e-3)


def test_error_at_sampling_instant_keeps_sign(cases):
    t, v = ring(cases, "settle_ring.txt")
    assert error_at(t, v, 160e-9) * 1e3 == pytest.approx(-0.7, abs=1e-6)
    t, v = ring(cases, "settle_ring_falling.txt")
    assert error_at(t, v, 160e-9) * 1e3 == pytest.approx(0.7, abs=1e-6)


def test_first_order_step(cases):
    t, (v,) = read_wave(cases / "settle_exp.txt", count=1)
    assert settling_time(t, v, 50e-9) * 1e9 == pytest.approx(10 * np.log(1000), abs=0.02)


def test_unsettled_waveform_fails(cases):
    t, (v,) = read_wave(cases / "settle_exp.txt")
    with pytest.raises(MeasError, match="at the end"):
        settling_time(t, v, 50e-9, final=1.21)


def test_start_outside_waveform_fails(cases):
    t, (v,) = read_wave(cases / "settle_exp.txt")
    with pytest.raises(MeasError, match="outside"):
        settling_time(t, v, 1e-6)


def test_stop_cuts_the_window(cases):
    t, (v,) = read_wave(cases / "settle_exp.txt")
    # Held to 100 ns the final value is exp(-5) short of 1.2 V
    expected = -10 * np.log(np.exp(-5.0) + 1e-3)
    assert settling_time(t, v, 50e-9, stop=100e-9) * 1e9 == pytest.approx(expected, abs=0.02)
    assert error_at(t, v, 60e-9, stop=100e-9) == pytest.approx(np.exp(-5.0) - np.exp(-1.0), abs=1e-5)


def test_cli(run_folder, capsys):
    copy_case("settle_ring.txt", run_folder, "settle.txt")
    main(["--start", "100e-9", "--sample", "p1=160e-9"])
    found = figures(capsys.readouterr().out)
    assert found["settle_ns"] == pytest.approx(RING_SETTLE_NS, abs=1e-3)
    assert found["error_p1_mv"] == pytest.approx(-0.7, abs=1e-5)


def test_cli_nan(tmp_path, meas_tool):
    (tmp_path / "settle.txt").write_text(" 0 0 \n 1e-9 nan \n 2e-9 1 \n")
    result = meas_tool("settle", "--start", "0", folder=tmp_path)
    assert result.returncode == 1 and "nan" in result.stderr


def test_ngspice_rc_step(ngspice):
    # 1 kOhm and 10 pF: 10 ns, so 1 V settles to 1 mV in 69.08 ns
    folder = ngspice(
        "rc step\n"
        "V1 in 0 PULSE(0 1 10n 1p 1p 1u 2u)\n"
        "R1 in out 1k\n"
        "C1 out 0 10p\n"
        ".control\n"
        "tran 0.05n 300n\n"
        "wrdata paired.txt v(out) v(in)\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "wrdata single.txt v(out) v(in)\n"
        ".endc\n"
        ".end\n"
    )
    for name in ("paired.txt", "single.txt"):
        t, (out, source) = read_wave(folder / name, count=2)
        assert source[-1] == pytest.approx(1.0)
        assert settling_time(t, out, 10e-9, final=1.0) * 1e9 == pytest.approx(10 * np.log(1000), abs=0.2)


# First-order step of settle_exp.txt: 1 mV band at 10 ln 1000 ns, 2 mV band at 10 ln 500 ns
EXP_1MV_NS = 10 * np.log(1000)
EXP_2MV_NS = 10 * np.log(500)


def write_table(folder, name, header, rows):
    lines = [header] + [" ".join(str(field) for field in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_windows_give_the_slowest(run_folder, capsys, order):
    copy_case("settle_exp.txt", run_folder)
    rows = [("fast", "settle_exp.txt", 50e-9, 300e-9, 2e-3, 1.0), ("slow", "settle_exp.txt", 50e-9, 300e-9, 1e-3, 1.0)]
    write_table(run_folder, "windows.csv", "name file start stop tolerance expected", rows[::order])
    main(["--windows", "windows.csv"])
    found = figures(capsys.readouterr().out)
    assert found["settle_fast_ns"] == pytest.approx(EXP_2MV_NS, abs=0.02)
    assert found["settle_slow_ns"] == pytest.approx(EXP_1MV_NS, abs=0.02)
    assert found["settle_ns"] == pytest.approx(EXP_1MV_NS, abs=0.02)


def test_windows_without_expected_step(run_folder, capsys):
    copy_case("settle_exp.txt", run_folder)
    write_table(run_folder, "windows.csv", "name file start stop tolerance", [("pga", "settle_exp.txt", 50e-9, 300e-9, 1e-3)])
    main(["--windows", "windows.csv"])
    assert figures(capsys.readouterr().out)["settle_ns"] == pytest.approx(EXP_1MV_NS, abs=0.02)


@pytest.mark.parametrize("expected", [0.995, 1.009, -0.995])
def test_step_within_one_percent(cases, expected):
    t, (v,) = read_wave(cases / "settle_exp.txt")
    if expected < 0:
        # a falling step is checked by its sign as well
        with pytest.raises(MeasError, match="expected"):
            settling_time(t, v, 50e-9, expected=expected)
    else:
        assert settling_time(t, v, 50e-9, expected=expected) * 1e9 == pytest.approx(EXP_1MV_NS, abs=0.02)


@pytest.mark.parametrize("expected", [1.011, 0.989, 2.0, 0.5])
def test_step_off_by_more_than_one_percent_gives_no_figure(run_folder, meas_tool, expected):
    copy_case("settle_exp.txt", run_folder)
    rows = [("sha", "settle_exp.txt", 50e-9, 300e-9, 1e-3, 1.0), ("pga", "settle_exp.txt", 50e-9, 300e-9, 1e-3, expected)]
    write_table(run_folder, "windows.csv", "name file start stop tolerance expected", rows)
    result = meas_tool("settle", "--windows", "windows.csv", folder=run_folder)
    assert result.returncode == 1
    assert "off by more than 1%" in result.stderr
    assert "settle_ns" not in figures(result.stdout)


def test_clipped_step_gives_no_figure(run_folder, meas_tool):
    # the step clips at 0.7 V, settles at once and would report an early time
    t = np.arange(0, 1501) * 0.2e-9
    v = np.where(t < 50e-9, 0.2, np.minimum(1.2 - np.exp(-(t - 50e-9) / 10e-9), 0.7))
    np.savetxt(run_folder / "clipped.txt", np.column_stack([t, v]))
    write_table(run_folder, "windows.csv", "name file start stop tolerance expected", [("pga", "clipped.txt", 50e-9, 300e-9, 1e-3, 1.0)])
    result = meas_tool("settle", "--windows", "windows.csv", folder=run_folder)
    assert result.returncode == 1 and "settle_ns" not in figures(result.stdout)


@pytest.mark.parametrize("order", [1, -1])
def test_samples_give_the_largest_magnitude(run_folder, capsys, order):
    copy_case("settle_exp.txt", run_folder)
    # 60 ns against 200 ns is about -368 mV, 200 ns against 80 ns about +49.8 mV
    large = -np.exp(-1.0) + np.exp(-15.0)
    small = np.exp(-3.0) - np.exp(-15.0)
    rows = [("full", "settle_exp.txt", 60e-9, 200e-9), ("dark", "settle_exp.txt", 200e-9, 80e-9)]
    write_table(run_folder, "samples.csv", "name file instant reference", rows[::order])
    main(["--samples", "samples.csv"])
    found = figures(capsys.readouterr().out)
    assert found["error_full_mv"] == pytest.approx(large * 1e3, abs=0.05)
    assert found["error_dark_mv"] == pytest.approx(small * 1e3, abs=0.05)
    assert found["edge_error_mv"] == pytest.approx(-large * 1e3, abs=0.05)


def test_sample_outside_waveform_fails(run_folder, meas_tool):
    copy_case("settle_exp.txt", run_folder)
    write_table(run_folder, "samples.csv", "name file instant reference", [("full", "settle_exp.txt", 60e-9, 1e-6)])
    result = meas_tool("settle", "--samples", "samples.csv", folder=run_folder)
    assert result.returncode == 1 and "outside" in result.stderr


@pytest.mark.parametrize("order", [1, -1])
def test_lags_give_the_longest(run_folder, capsys, order):
    rows = [("rise", 2.47e-9), ("fall", 1.85e-9)]
    write_table(run_folder, "lags.csv", "name lag", rows[::order])
    main(["--lags", "lags.csv"])
    found = figures(capsys.readouterr().out)
    assert found["lag_rise_ns"] == pytest.approx(2.47)
    assert found["lag_fall_ns"] == pytest.approx(1.85)
    assert found["far_lag_ns"] == pytest.approx(2.47)


def test_all_tables_at_once(run_folder, capsys):
    copy_case("settle_exp.txt", run_folder)
    write_table(run_folder, "windows.csv", "name file start stop tolerance expected", [("pga", "settle_exp.txt", 50e-9, 300e-9, 1e-3, 1.0)])
    write_table(run_folder, "samples.csv", "name file instant reference", [("full", "settle_exp.txt", 300e-9, 250e-9)])
    write_table(run_folder, "lags.csv", "name lag", [("rise", 3e-9)])
    main(["--windows", "windows.csv", "--samples", "samples.csv", "--lags", "lags.csv"])
    found = figures(capsys.readouterr().out)
    assert set(found) >= {"settle_ns", "edge_error_mv", "far_lag_ns"}
    assert found["edge_error_mv"] == pytest.approx(0.0, abs=1e-3)


def test_step_counts_from_its_initial_instant(cases):
    t, (v,) = read_wave(cases / "settle_exp.txt")
    # from 60 ns the step is only exp(-1) of 1 V, from 20 ns the whole volt
    with pytest.raises(MeasError, match="off by more than"):
        settling_time(t, v, 50e-9, expected=1.0, initial=60e-9)
    assert settling_time(t, v, 60e-9, expected=1.0, initial=20e-9) * 1e9 == pytest.approx(EXP_1MV_NS - 10, abs=0.02)
