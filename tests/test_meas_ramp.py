# Illumination ramp

import pytest

from conftest import CASES, copy_case, figures
from meas.data import MeasError, read_wave
from meas.ramp import main, mean_power, ramp_figures, read_samples

# The overexposed sample reads 1.05 V (code 4198) against 4915.2
OVEREXPOSED_ERROR = 4915.2 - 4198
# Row 3 sits 10 mV low, so its dark code is -21
DARK_ERROR = 21.0
# Row 1 bows 6 mV over 2 V, which floors to 12 codes at a quarter of full scale
WORST_INL = 0.3
ROW1_ERROR = 12.0
# 5 mW for 100 ns, a 1 ns edge, 10 mW for 899 ns
MEAN_POWER_MW = (5 * 100 + 7.5 * 1 + 10 * 899) / 1000


@pytest.fixture
def ramp_run(run_folder, monkeypatch):
    copy_case("ramp.csv", run_folder)
    copy_case("power.txt", run_folder)
    monkeypatch.setenv("SIGNOFF_REFT", "1.8")
    monkeypatch.setenv("SIGNOFF_REFB", "0.8")
    return run_folder


def only_row(samples, row):
    keep = samples["row"] == row
    return {name: values[keep] for name, values in samples.items()}


def test_figures(cases):
    samples = read_samples(cases / "ramp.csv")
    error, worst, _, notes = ramp_figures(samples, 2.0, 1.8, 0.8)
    assert error == pytest.approx(OVEREXPOSED_ERROR, abs=1e-6)
    assert samples["row"][worst] == 0 and samples["col_signal"][worst] == pytest.approx(1.0)
    assert notes == []


def test_inl_of_one_bowed_pixel(cases):
    samples = only_row(read_samples(cases / "ramp.csv"), 1)
    error, _, inl, _ = ramp_figures(samples, 2.0, 1.8, 0.8)
    assert inl == pytest.approx(WORST_INL, abs=1e-6)
    assert error == pytest.approx(ROW1_ERROR, abs=1e-6)


def test_overexposed_left_out(cases):
    samples = read_samples(cases / "ramp.csv")
    error, worst, _, notes = ramp_figures(samples, 2.0, 1.8, 0.8, swing_max=0.55)
    assert error == pytest.approx(DARK_ERROR, abs=1e-6)
    assert samples["row"][worst] == 3 and samples["vdiff"][worst] == pytest.approx(-1.01)
    assert len(notes) == 1


def test_order_of_samples_does_not_matter(cases):
    samples = read_samples(cases / "ramp.csv")
    forward = ramp_figures(samples, 2.0, 1.8, 0.8, swing_max=0.55)
    reverse = ramp_figures({name: values[::-1] for name, values in samples.items()}, 2.0, 1.8, 0.8, swing_max=0.55)
    assert forward[0] == reverse[0] == pytest.approx(DARK_ERROR, abs=1e-6)
    assert forward[2] == pytest.approx(reverse[2], abs=1e-12)
    one = only_row(samples, 1)
    inl = ramp_figures({name: values[::-1] for name, values in one.items()}, 2.0, 1.8, 0.8)[2]
    assert inl == pytest.approx(WORST_INL, abs=1e-6)


def test_gain_is_used(cases):
    samples = read_samples(cases / "ramp.csv")
    error, _, _, _ = ramp_figures(samples, 1.0, 1.8, 0.8, swing_max=0.55)
    assert error > 1000


def test_power_is_time_weighted(cases):
    t, vectors = read_wave(cases / "power.txt", count=2)
    assert mean_power(t, vectors) * 1e3 == pytest.approx(MEAN_POWER_MW, rel=1e-6)
    assert mean_power(t, vectors, 0, 100e-9) * 1e3 == pytest.approx(5.0, rel=1e-6)
    assert mean_power(t, vectors, 500e-9, 1000e-9) * 1e3 == pytest.approx(10.0, rel=1e-6)


def test_negative_power_fails(cases):
    t, vectors = read_wave(cases / "power.txt")
    with pytest.raises(MeasError, match="positive"):
        mean_power(t, [-v for v in vectors])


def test_cli(ramp_run, capsys):
    lines = (ramp_run / "ramp.csv").read_text().splitlines()
    (ramp_run / "ramp.csv").write_text("\n".join([lines[0]] + [line for line in lines[1:] if line.startswith("1,")]) + "\n")
    main(["--gain", "2", "--swing-max", "0.55"])
    found = figures(capsys.readouterr().out)
    assert found == {
        "code_error_lsb": pytest.approx(ROW1_ERROR, abs=1e-4),
        "inl_pct": pytest.approx(WORST_INL, abs=1e-5),
        "power_mw": pytest.approx(MEAN_POWER_MW, rel=1e-5),
    }


def test_cli_missing_power(ramp_run):
    (ramp_run / "power.txt").unlink()
    with pytest.raises(MeasError, match="missing"):
        main(["--gain", "2"])


def test_cli_missing_column(ramp_run):
    text = (ramp_run / "ramp.csv").read_text().replace("pix_signal", "pixel")
    (ramp_run / "ramp.csv").write_text(text)
    with pytest.raises(MeasError, match="pix_signal"):
        main(["--gain", "2"])


def test_cli_too_few_points_fails(ramp_run):
    lines = (ramp_run / "ramp.csv").read_text().splitlines()
    (ramp_run / "ramp.csv").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(MeasError, match="an INL needs 3"):
        main(["--gain", "2"])


def test_cli_truncated_samples(tmp_path, meas_tool):
    copy_case("power.txt", tmp_path)
    text = (CASES / "ramp.csv").read_text()
    (tmp_path / "ramp.csv").write_text(text[: len(text) - 20])
    result = meas_tool("ramp", "--gain", "2", "--reft", "1.8", "--refb", "0.8", folder=tmp_path)
    assert result.returncode == 1 and "truncated" in result.stderr
    assert "power_mw" not in result.stdout
