# Start-up time

import math

import numpy as np
import pytest

from conftest import copy_case, figures
from meas.data import MeasError
from meas.startup import entry_time, load, main, ready_time

# The supply reaches 3.0 V of its 3.3 V ramp over 10 us at 100/11 us
RAMP_US = 100 / 11
# PGA common mode 0.5 V off with 1 us from 10 us: in 10 mV after ln(50) us
EXP_READY_US = 10 + math.log(50) - RAMP_US
# Last exit of the ringing SHA common mode: +12 mV sampled at 11.2485 us, next -8 mV
RING_READY_US = 10.2485 + 1.0 + 0.25 * 2 / 20 - RAMP_US


def case(cases, name):
    return load(cases / name)


def test_exponential_settling(cases):
    ready, entries = ready_time(case(cases, "startup_exp.txt"))
    assert ready * 1e6 == pytest.approx(EXP_READY_US, abs=0.01)
    assert max(entries, key=entries.get) == "pga_cm"
    assert entries["sha_cm"] * 1e6 == pytest.approx(10 + 0.5 * math.log(30), abs=0.01)


def test_half_the_band_settles_later(cases):
    # 20 mV: ln(25) us after the step instead of ln(50)
    ready, _ = ready_time(case(cases, "startup_exp.txt"), cm_band=0.020)
    assert ready * 1e6 == pytest.approx(10 + math.log(25) - RAMP_US, abs=0.01)


def test_ringing_counts_the_last_excursion(cases):
    ready, entries = ready_time(case(cases, "startup_ring.txt"))
    assert ready * 1e6 == pytest.approx(RING_READY_US, abs=1e-4)
    assert max(entries, key=entries.get) == "sha_cm"


def test_worst_signal_in_both_orders(cases):
    # A wide band leaves the SHA current last: 3 uA off with 1 us from 8 us, in 1 % after ln(30) us
    ready, entries = ready_time(case(cases, "startup_exp.txt"), cm_band=0.5)
    assert max(entries, key=entries.get) == "ib_sha"
    assert ready * 1e6 == pytest.approx(8 + math.log(30) - RAMP_US, abs=0.01)


def test_limit_cycle_never_settles(cases):
    with pytest.raises(MeasError, match="never settled"):
        ready_time(case(cases, "startup_never.txt"))


def test_drifting_current_never_settles(cases):
    columns = case(cases, "startup_exp.txt")
    columns["ib_pga"] = columns["ib_pga"] + 0.05e-6 * columns["time"] / 1e-6
    with pytest.raises(MeasError, match="ib_pga"):
        ready_time(columns)


def test_supply_short_of_the_level_fails(cases):
    columns = case(cases, "startup_exp.txt")
    columns["supply"] = columns["supply"] * 0.85
    with pytest.raises(MeasError, match="never reaches"):
        ready_time(columns)


def test_entry_needs_time_in_band():
    times = np.arange(10) * 1e-6
    with pytest.raises(MeasError, match="at the end"):
        entry_time(times, np.full(10, 5.0), 1.0, 0.0, final=0.0)
    values = np.array([5, 5, 5, 5, 5, 5, 5, 5, 5, 0.0])
    with pytest.raises(MeasError, match="never settled"):
        entry_time(times, values, 1.0, 1e-6)
    values = np.array([5, 0, 0, 0, 0, 0, 0, 0, 0, 0.0])
    assert entry_time(times, values, 1.0, 5e-6) == pytest.approx(0.8e-6)


def test_cli(run_folder, capsys):
    copy_case("startup_exp.txt", run_folder, "startup.txt")
    main([])
    found = figures(capsys.readouterr().out)
    assert found["ready_us"] == pytest.approx(EXP_READY_US, abs=0.01)
    assert found["vrst_peak_ma"] == pytest.approx(4.2, abs=1e-6)
    assert found["reft_junction_peak_ma"] == pytest.approx(1.5, abs=1e-6)
    # a junction held in reverse prints its (negative) leakage, not a clipped zero
    assert found["pixel_junction_peak_ma"] == pytest.approx(-1e-12, rel=1e-3)


def test_cli_missing_file(tmp_path, meas_tool):
    result = meas_tool("startup", folder=tmp_path)
    assert result.returncode == 1 and "missing" in result.stderr
    assert "ready_us" not in result.stdout


def test_cli_garbled_file(tmp_path, meas_tool):
    (tmp_path / "startup.txt").write_text("time supply clk_p1\n0 0 0\n1e-9 x 0\n")
    result = meas_tool("startup", folder=tmp_path)
    assert result.returncode == 1 and "not a number" in result.stderr
    assert "ready_us" not in result.stdout


def test_cli_missing_column(tmp_path, meas_tool, cases):
    lines = (cases / "startup_exp.txt").read_text().splitlines()
    # Drop the SHA outputs, columns 7 and 8
    kept = [" ".join(line.split()[:6] + line.split()[8:]) for line in lines]
    (tmp_path / "startup.txt").write_text("\n".join(kept) + "\n")
    result = meas_tool("startup", folder=tmp_path)
    assert result.returncode == 1 and "outp" in result.stderr


def test_ngspice_rc_startup(ngspice, monkeypatch, capsys):
    # CM steps of 0.5 V (1 us) and 0.3 V (0.5 us) at 10 us, as in the exponential case
    folder = ngspice(
        "rc start-up\n"
        "vs supply 0 pwl(0 0 10u 3.3)\n"
        "vu1 u1 0 pulse(0 1 175n 1n 1n 74n 250n)\n"
        "vu2 u2 0 pulse(0 1 12.5n 1n 1n 149n 250n)\n"
        "vstep s 0 pwl(0 0 10u 0 10.001u 1)\n"
        "rp s pgap 1k\n"
        "cp pgap 0 1n\n"
        "vn pgan 0 2.6\n"
        "bo so 0 v = -0.6 * v(s)\n"
        "ro so outp 1k\n"
        "co outp 0 0.5n\n"
        "vo outn 0 3.2\n"
        "vb b 0 1\n"
        "vsense b c 0\n"
        "rb c 0 100k\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 10n 22u\n"
        "let supply = v(supply)\n"
        "let clk_p1 = v(u1)\n"
        "let clk_p2 = v(u2)\n"
        "let ib_one = i(vsense)\n"
        "wrdata startup.txt supply clk_p1 clk_p2 v(pgap) v(pgan) v(outp) v(outn) ib_one\n"
        ".endc\n"
        ".end\n"
    )
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    main([])
    found = figures(capsys.readouterr().out)
    assert found["ready_us"] == pytest.approx(EXP_READY_US, abs=0.02)
