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
