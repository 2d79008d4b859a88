# Model parameter files, fits and the Icarus run

import math

import numpy as np
import pytest

from model import fit, icarus, params, schedule
from model.params import ModelError
from tests.conftest import CASES, ROOT

LINEAR = CASES / "model_params_linear.txt"


# Parameter files
def test_reads_every_parameter():
    values = params.read(LINEAR)
    assert set(values) == set(params.NAMES)
    assert values["pga_gain3"] == 2.0 and values["pd1"] == -0.2


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        params.read(tmp_path / "none.txt")


@pytest.mark.parametrize("change, message", [
    (("sha_gain = 2", "sha_gain = two"), "not a number"),
    (("sha_gain = 2", "sha_gain 2"), "not a 'name = value' line"),
    (("sha_gain = 2", ""), "missing parameters: sha_gain"),
    (("sha_gain = 2", "sha_gain = 2\nsha_gain = 2"), "given twice"),
    (("sha_gain = 2", "sha_gain = 2\nshagain = 2"), "unknown parameter"),
    (("sha_gain = 2", "sha_gain = nan"), "not finite"),
])
def test_garbled_file_fails(tmp_path, change, message):
    path = tmp_path / "params.txt"
    path.write_text(LINEAR.read_text().replace(*change))
    with pytest.raises(ModelError, match=message):
        params.read(path)


def test_write_and_read_back(tmp_path):
    values = params.read(LINEAR)
    params.write(tmp_path / "again.txt", values, ["written by a test"])
    assert params.read(tmp_path / "again.txt") == values


# Fits on signals with known answers
def test_chain_fit_recovers_gains_in_any_order():
    gains = [0.499, 0.998, 1.497, 1.996]
    pedestal, offset, sha_gain, sha_offset, span = 1.5e-3, -0.8e-3, 1.997, 2e-3, 1.0
    rows = []
    for code, gain in enumerate(gains):
        for swing in (0.1, 0.4 / gain):
            pga = gain * (swing + pedestal) + offset
            out = sha_gain * pga - 0.5 * sha_gain * span + sha_offset
            rows.append((code, swing, pga, out))
    for order in (rows, rows[::-1]):
        codes, swings, pga, out = map(np.array, zip(*order))
        values = fit.chain(codes, swings, pga, out, span)
        for code, gain in enumerate(gains):
            assert values[f"pga_gain{code}"] == pytest.approx(gain, rel=1e-9)
        assert values["pedestal"] == pytest.approx(pedestal, abs=1e-9)
        assert values["pga_offset"] == pytest.approx(offset, abs=1e-9)
        assert values["sha_gain"] == pytest.approx(sha_gain, rel=1e-9)
        assert values["sha_offset"] == pytest.approx(sha_offset, abs=1e-9)


def test_chain_fit_takes_the_pedestal_against_the_reference_level():
    gains = [0.499, 0.998, 1.497, 1.996]
    pedestal, offset, slope = 1.0e-3, 0.5e-3, 0.009
    rows = []
    for code, gain in enumerate(gains):
        for swing, level in ((0.1, 0.0), (0.4 / gain, 0.0)) + (((0.2, -0.05), (0.2, -0.1)) if code == 3 else ()):
            pga = gain * (swing + pedestal + slope * level) + offset
            rows.append((code, swing, pga, 2 * pga - 1.0, level))
    for order in (rows, rows[::-1]):
        codes, swings, pga, out, levels = map(np.array, zip(*order))
        values = fit.chain(codes, swings, pga, out, 1.0, levels)
        assert values["pedestal_level"] == pytest.approx(slope, rel=1e-6)
        assert values["pedestal"] == pytest.approx(pedestal, abs=1e-9)
        assert values["pga_gain3"] == pytest.approx(1.996, rel=1e-9)


def test_reads_integrate_from_their_row_s_previous_reset():
    line = schedule.ROW_TICKS * schedule.TICK
    signal = [schedule.integration_times(k)[0] - schedule.SIGNAL_END + schedule.RESET_END for k in range(6)]
    assert signal == pytest.approx([line, 2 * line, 3 * line, 4 * line, 4 * line, 4 * line])
    resets = [(time, line_name) for time, line_name, level in schedule.events(3) if line_name.startswith("rst") and level]
    assert sorted(name for time, name in resets if time < schedule.row_start(1)) == ["rst0", "rst1", "rst2", "rst3"]
    assert [name for time, name in resets if time >= schedule.row_start(1)] == ["rst0", "rst1"]


def test_light_goes_off_after_each_row_s_last_read():
    changes = schedule.light_changes([1e-7] * schedule.READS)
    last = {}
    for _, row, light in changes:
        last[row] = light
    assert last == {row: 0.0 for row in range(schedule.ROWS)}
    assert [time for time, _, _ in changes] == sorted(time for time, _, _ in changes)


def test_chain_fit_needs_two_swings_a_code():
    with pytest.raises(ModelError, match="gain code 3"):
        fit.chain([0, 0, 1, 1, 2, 2, 3], [0.1, 0.2] * 3 + [0.1], [0.0] * 7, [0.0] * 7, 1.0)


def test_time_constant_of_an_exponential():
    time = np.linspace(0, 150e-9, 3001)
    for tau, step in ((12e-9, 1.0), (6e-9, -0.5)):
        signal = step * (1 - np.exp(-time / tau))
        found = fit.time_constant(time, signal, 0.0, 150e-9, 0.5e-3)
        assert found == pytest.approx(tau, rel=0.02)


def test_discharge_fit_recovers_reset_drop_and_slope():
    time = np.linspace(0, 9e-6, 901)
    current, release, r_reset = 0.5e-6, 1e-6, 14e3
    # 7 mV of drop at 0.19 V/pC is a reset charge of 0.0368 pC
    q0 = r_reset * current / 0.19
    charge = q0 + np.clip(current * (time - release), 0, None) * 1e12
    v_pixel = 2.80 - 0.19 * charge + 0.004 * charge**2
    values = fit.discharge(time, v_pixel, current, release, 2.80)
    assert values["v_reset"] == 2.80
    assert values["pd1"] == pytest.approx(-0.19, rel=1e-6)
    assert values["pd2"] == pytest.approx(0.004, rel=1e-4)
    assert values["r_reset"] == pytest.approx(r_reset, rel=1e-4)
    with pytest.raises(ModelError, match="positive"):
        fit.discharge(time, v_pixel, 0.0, release, 2.80)
    with pytest.raises(ModelError, match="above the dark reset level"):
        fit.discharge(time, v_pixel, current, release, 2.70)


def test_chain_fit_recovers_compression():
    gains = [0.499, 0.998, 1.497, 1.996]
    pedestal, offset, e0, scale = 1.0e-3, 0.5e-3, 12e-3, 0.07
    rows = []
    for code, gain in enumerate(gains):
        swings = (0.1, 0.3, 0.42, 0.47, 0.51) if code == 3 else (0.2 / gain, 0.75 / gain)
        for swing in swings:
            linear = gain * (swing + pedestal) + offset
            pga = linear - e0 * np.exp((linear - 1.0) / scale)
            rows.append((code, swing, pga, 2 * pga - 1.0))
    codes, swings, pga, out = map(np.array, zip(*rows))
    values = fit.chain(codes, swings, pga, out, 1.0)
    assert values["pga_compress"] == pytest.approx(e0, rel=0.05)
    assert values["pga_compress_scale"] == pytest.approx(scale, rel=0.05)
    assert values["pga_gain3"] == pytest.approx(1.996, rel=2e-4)
    for swing in (0.2, 0.45, 0.5):
        linear = 1.996 * (swing + pedestal) + offset
        truth = linear - e0 * np.exp((linear - 1.0) / scale)
        fitted = values["pga_gain3"] * (swing + values["pedestal"]) + values["pga_offset"]
        fitted -= values["pga_compress"] * np.exp((fitted - 1.0) / values["pga_compress_scale"])
        assert fitted == pytest.approx(truth, abs=0.2e-3)


def test_column_lag_of_a_delayed_ramp():
    values = {"sf0": 1.4, "sf1": 0.8, "sf2": 0.0, "sf3": 0.0}
    time = np.linspace(0, 9e-6, 9001)
    v_pixel = 2.8 - 0.05e6 * time
    v_column = fit.follower_level(values, 2.8 - 0.05e6 * (time - 120e-9))
    assert fit.column_lag(time, v_pixel, v_column, values, 1e-6) == pytest.approx(120e-9, abs=1.5e-9)


def test_sample_lag_of_a_held_ramp():
    values = {"sf0": 1.4, "sf1": 0.8, "sf2": 0.0, "sf3": 0.0}
    time = np.linspace(0, 6e-6, 6001)
    lit = 2.8 - 0.02e6 * time
    dark = np.full_like(time, 2.8)
    dip = -3e-3
    held_lit = float(fit.follower_level(values, 2.8 - 0.02e6 * (5e-6 - 90e-9))) + dip
    held_dark = float(fit.follower_level(values, 2.8)) + dip
    found = fit.sample_lag(time, lit, dark, held_lit, held_dark, values, 5e-6)
    assert found == pytest.approx(90e-9, abs=0.5e-9)


# Model runs with known answers
def first_read(tmp_path, values, light_line):
    """Run the model over one frame and a line with one light change; return the output and code
    of row 0's read in line 1."""
    count = schedule.ROWS + 1
    events = schedule.events(count)
    (tmp_path / "events.txt").write_text("".join(f"{t * 1e9:.4f} {line} {level}\n" for t, line, level in events))
    (tmp_path / "light.txt").write_text(light_line + "\n")
    vvp = icarus.compile_bench(ROOT / "model" / "ramp_tb.sv", "ramp_tb", tmp_path / "ramp.vvp")
    text = icarus.simulate(vvp, values, [f"+events={tmp_path / 'events.txt'}", f"+light={tmp_path / 'light.txt'}"])
    instant = round(schedule.sample_instants(count)[1] * 1e9, 1)
    samples = {round(float(parts[1]), 1): (float(parts[2]), int(parts[3]))
               for parts in (line.split() for line in text.splitlines()) if parts[:1] == ["sample"]}
    return samples[instant]


def test_model_ramp_gives_the_linear_answer(tmp_path):
    values = params.read(LINEAR)
    current = 2e-7
    light = current / values["responsivity"]
    change = schedule.row_start(0) + schedule.CHANGE
    output, _ = first_read(tmp_path, values, f"{change * 1e9:.4f} 0 {light:.9g}")

    # Row 0 read in line 1: signal from the reset of every row in line 0, reference from its own
    signal_time, reference_time = schedule.integration_times(0)
    swing = 0.8 * 0.2 * current * (signal_time - reference_time) * 1e12
    expected = 2 * (2 * swing) - 1.0
    assert output == pytest.approx(expected, abs=1e-6)


# An overexposed pixel under a beam held through the dump: its node reaches the clamp within the
# reference sample, so without the column clamp's floor the reference falls onto the signal
@pytest.mark.parametrize("floor, expected", [(1.0, 2 * (2 * (1.0 - (1.4 + 0.8 * (0.5 - 2.5)))) - 1.0),
                                             (-10.0, -1.0)])
def test_overexposed_reference_stays_at_the_floor(tmp_path, floor, expected):
    values = params.read(LINEAR)
    values.update(v_reference_floor=floor)
    light = 5e-6 / values["responsivity"]
    output, code = first_read(tmp_path, values, f"0.0000 0 {light:.9g}")
    assert output == pytest.approx(expected, abs=1e-6)
    assert code == (4095 if expected > 1.0 else 0)


def test_reset_drop_starts_the_node_lower():
    values = params.read(LINEAR)
    values.update(r_reset=10e3)
    # 0.2 uA through 10 kOhm is 2 mV, 0.01 pC at 0.2 V/pC
    assert fit.reset_charge(values, 0.2e-6) == pytest.approx(0.01)
    assert fit.pixel_node(values, fit.reset_charge(values, 0.2e-6)) == pytest.approx(2.798)


def test_currents_reach_the_target_swings():
    values = params.read(LINEAR)
    values.update(r_reset=10e3, tau_col=100e-9)

    def swing_of(read, current, following):
        signal_time, reference_time = schedule.integration_times(read)
        signal = fit.reset_charge(values, current) + current * (signal_time - 100e-9) * 1e12
        reference = fit.reset_charge(values, following) + following * (reference_time - 100e-9) * 1e12
        return 0.8 * 0.2 * (signal - reference)

    currents = schedule.currents(swing_of)
    assert currents[-1] == 0.0
    for k, wanted in enumerate(schedule.targets()):
        following = currents[k + schedule.ROWS] if k + schedule.ROWS < schedule.READS else 0.0
        assert swing_of(k, currents[k], following) == pytest.approx(wanted, abs=1e-9)


def test_model_without_a_parameter_fails(tmp_path):
    values = params.read(LINEAR)
    (tmp_path / "events.txt").write_text("2000.0 p1 1\n")
    (tmp_path / "light.txt").write_text("")
    vvp = icarus.compile_bench(ROOT / "model" / "ramp_tb.sv", "ramp_tb", tmp_path / "ramp.vvp")
    files = [f"+events={tmp_path / 'events.txt'}", f"+light={tmp_path / 'light.txt'}"]
    icarus.simulate(vvp, values, files)
    short = [argument for argument in params.plusargs(values) if not argument.startswith("+tau_sha=")]
    with pytest.raises(ModelError, match="tau_sha is missing"):
        icarus.simulate(vvp, None, short + files)
