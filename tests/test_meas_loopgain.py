# Loop gain and phase margin

import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import NGSPICE, copy_case, figures
from meas.data import MeasError, read_complex
from meas.loopgain import loop_gain_from_file, main, phase_margin, tian, worst_margin

A0, F1, F2 = 1000.0, 1e4, 2e7


def two_pole_margin():
    """Closed form: |T| = 1 solves a quadratic in f^2, then PM = 180 - atan(fu/f1) - atan(fu/f2)."""
    a = 1 / (F1**2 * F2**2)
    b = 1 / F1**2 + 1 / F2**2
    c = 1 - A0**2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / F1) + np.arctan(unity / F2))
    return margin, unity


def test_two_pole_closed_form(cases):
    margin, unity = two_pole_margin()
    assert margin == pytest.approx(65.593, abs=1e-3)
    frequency, (loop,) = read_complex(cases / "loop_two_pole.txt", count=1)
    measured, measured_unity = phase_margin(frequency, loop)
    assert measured == pytest.approx(margin, abs=0.05)
    assert measured_unity == pytest.approx(unity, rel=1e-3)


def test_tian_runs_combine_to_the_loop(cases):
    margin, unity = two_pole_margin()
    frequency, loop = loop_gain_from_file(cases / "loop_tian_runs.txt")
    _, (direct,) = read_complex(cases / "loop_two_pole.txt")
    assert np.allclose(loop, direct, rtol=1e-6)
    measured, measured_unity = phase_margin(frequency, loop)
    assert measured == pytest.approx(margin, abs=0.05)
    assert measured_unity == pytest.approx(unity, rel=1e-3)


def test_tian_formula():
    assert tian(3.0, 2.0) == pytest.approx((6 - 1) / (3 + 2 + 2))
    with pytest.raises(MeasError):
        tian(-1.0, -1.0)


def test_inverted_loop_fails(cases):
    frequency, (loop,) = read_complex(cases / "loop_two_pole.txt")
    with pytest.raises(MeasError, match="near 0"):
        phase_margin(frequency, -loop)


def test_phase_lead_is_not_lag(cases):
    frequency, (loop,) = read_complex(cases / "loop_two_pole.txt")
    measured, _ = phase_margin(frequency, np.conj(loop))
    assert measured == pytest.approx(360 - two_pole_margin()[0], abs=0.05)


def test_first_crossing_counts():
    # A notch dips below unity before the main crossing
    f = np.logspace(3, 9, 601)
    s = 1j * f
    loop = 100 / (1 + s / 1e4) * (1 + (s / 3e5) ** 2 + s / 3e5 / 50) / (1 + (s / 3e5) ** 2 + s / 3e5 / 0.5)
    magnitude = np.abs(loop)
    first = f[np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]]
    _, unity = phase_margin(f, loop)
    assert unity == pytest.approx(first, rel=0.02)
    assert unity < 4e5


def test_no_crossing_fails():
    f = np.logspace(0, 3, 31)
    with pytest.raises(MeasError, match="stays above"):
        phase_margin(f, 1000 / (1 + 1j * f / 1e6))
    with pytest.raises(MeasError, match="below 1"):
        phase_margin(f, 0.5 / (1 + 1j * f / 10))


def test_cli_several_loops(run_folder, capsys):
    copy_case("loop_two_pole.txt", run_folder, "loop_a.txt")
    copy_case("loop_tian_runs.txt", run_folder, "loop_b.txt")
    main(["pga=loop_a.txt", "sha=loop_b.txt"])
    found = figures(capsys.readouterr().out)
    margin, unity = two_pole_margin()
    assert found["pm_pga_deg"] == pytest.approx(margin, abs=0.05)
    assert found["pm_sha_deg"] == pytest.approx(margin, abs=0.05)
    assert found["ugf_sha_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)


def test_cli_missing_loop_file(tmp_path, meas_tool):
    copy_case("loop_two_pole.txt", tmp_path, "loop_a.txt")
    result = meas_tool("loopgain", "pga=loop_a.txt", "cmfb=loop_c.txt", folder=tmp_path)
    assert result.returncode == 1 and "missing" in result.stderr


def deck_parameters(text):
    line = next(line for line in text.splitlines() if line.startswith(".param"))
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


def transconductor_loop(frequency, p):
    """Return ratio of the deck's G1: gm (Zo || (Rf + Zin)) Zin / (Zin + Rf)."""
    s = 2j * np.pi * frequency
    zin = 1 / (1 / p["rin"] + s * p["cin"])
    zo = 1 / (1 / p["ro"] + s * p["co"])
    load = 1 / (1 / zo + 1 / (p["rf"] + zin))
    return p["gm"] * load * zin / (zin + p["rf"])


def bisect_unity(p):
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(transconductor_loop(np.array([middle]), p)[0]) > 1:
            low = middle
        else:
            high = middle
    return low


def test_tian_on_ngspice(cases, tmp_path):
    assert shutil.which(NGSPICE), f"{NGSPICE} is missing"
    deck = cases / "tian_loop.sp"
    shutil.copy(deck, tmp_path)
    result = subprocess.run([NGSPICE, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    parameters = deck_parameters(deck.read_text())

    # Tian's combination matches the closed form at every frequency
    frequency, loop = loop_gain_from_file(tmp_path / "loop.txt")
    expected = transconductor_loop(frequency, parameters)
    assert np.max(np.abs(loop / expected - 1)) < 1e-5

    # Voltage injection alone is far off at this break
    _, (voltage_only,) = read_complex(tmp_path / "loop_tv.txt")
    assert abs(voltage_only[0] / expected[0] - 1) > 0.1

    # Margin against a bisection of the closed form
    unity = bisect_unity(parameters)
    phase = np.degrees(np.angle(transconductor_loop(np.array([unity]), parameters)[0]))
    margin, measured_unity = phase_margin(frequency, loop)
    assert measured_unity == pytest.approx(unity, rel=2e-3)
    assert margin == pytest.approx(180 + phase, abs=0.1)


def write_two_pole(path, second_pole):
    """Write T of the two-pole loop with its second pole at second_pole, and return its margin."""
    f = np.logspace(3, 9, 121)
    s = 1j * f
    loop = A0 / ((1 + s / F1) * (1 + s / second_pole))
    np.savetxt(path, np.column_stack([f, loop.real, loop.imag]))
    margin, _ = phase_margin(f, loop)
    return margin


def test_worst_margin_in_both_orders():
    for margins in ({"pga_column": 70.0, "pga_idle": 60.0}, {"pga_idle": 60.0, "pga_column": 70.0}):
        assert worst_margin(margins, "pga", ("pga_column", "pga_idle")) == ("pga_idle", 60.0)
        assert worst_margin(margins, "pga", ("pga_idle", "pga_column")) == ("pga_idle", 60.0)
        assert worst_margin(margins, "pga") == ("pga_idle", 60.0)
    for margins in ({"pga_column": 60.0, "pga_idle": 70.0}, {"pga_idle": 70.0, "pga_column": 60.0}):
        assert worst_margin(margins, "pga", ("pga_column", "pga_idle")) == ("pga_column", 60.0)
        assert worst_margin(margins, "pga") == ("pga_column", 60.0)


def test_worst_margin_keeps_to_its_members():
    margins = {"pga_column": 70.0, "pga_idle": 65.0, "pga_reset": 50.0}
    assert worst_margin(margins, "pga", ("pga_column", "pga_idle")) == ("pga_idle", 65.0)
    assert worst_margin(margins, "pga") == ("pga_reset", 50.0)
    with pytest.raises(MeasError, match="no loop named pga_track"):
        worst_margin(margins, "pga", ("pga_column", "pga_track"))
    with pytest.raises(MeasError, match="sha"):
        worst_margin(margins, "sha")


@pytest.mark.parametrize("low_first", [True, False])
def test_cli_worst_groups(run_folder, capsys, low_first):
    # The faster second pole gives the larger margin
    names = ("sha_amplify", "sha_track") if low_first else ("sha_track", "sha_amplify")
    low = write_two_pole(run_folder / f"loop_{names[0]}.txt", 1e7)
    high = write_two_pole(run_folder / f"loop_{names[1]}.txt", 4e7)
    write_two_pole(run_folder / "loop_cmfb_a.txt", 2e7)
    cmfb_low = write_two_pole(run_folder / "loop_cmfb_b.txt", 1.5e7)
    assert low < high - 10
    print(f"margins {low:.1f} and {high:.1f} deg")
    main([f"{name}=loop_{name}.txt" for name in reversed(names)]
         + ["cmfb_a=loop_cmfb_a.txt", "cmfb_b=loop_cmfb_b.txt", "--worst", "sha=sha_amplify,sha_track", "--worst", "cmfb"])
    output = capsys.readouterr().out
    found = figures(output)
    assert found["pm_sha_deg"] == pytest.approx(low, abs=1e-3)
    assert found[f"pm_{names[0]}_deg"] == pytest.approx(low, abs=1e-3)
    assert found["pm_cmfb_deg"] == pytest.approx(cmfb_low, abs=1e-3)
    assert f"worst of sha: {names[0]}" in output


def test_cli_worst_group_named_like_a_loop(run_folder):
    write_two_pole(run_folder / "loop_a.txt", 2e7)
    with pytest.raises(MeasError, match="second time"):
        main(["pga=loop_a.txt", "pga_idle=loop_a.txt", "--worst", "pga=pga,pga_idle"])
    with pytest.raises(MeasError, match="twice"):
        main(["pga_a=loop_a.txt", "pga_a=loop_a.txt"])


def test_cli_worst_garbled(tmp_path, meas_tool):
    write_two_pole(tmp_path / "loop_a.txt", 2e7)
    result = meas_tool("loopgain", "pga_a=loop_a.txt", "--worst", "pga=pga_a,", folder=tmp_path)
    assert result.returncode != 0 and "pm_pga_deg" not in result.stdout
