# ADC codes

import numpy as np
import pytest

from conftest import figures
from meas.codes import adc_code, code_error, expected_code, main
from meas.data import MeasError

REFT, REFB = 1.8, 0.8


def test_code_of_known_voltages():
    clipped, raw = adc_code([-1.0, -0.5, 0.0, 0.5, 0.999, 1.0], REFT, REFB)
    assert list(raw) == [0, 1024, 2048, 3072, 4093, 4096]
    assert list(clipped) == [0, 1024, 2048, 3072, 4093, 4095]


def test_code_below_range_keeps_sign():
    clipped, raw = adc_code([-1.01], REFT, REFB)
    assert raw[0] == -21 and clipped[0] == 0


def test_code_follows_reference_span():
    _, raw = adc_code([0.5], 2.3, 0.8)
    assert raw[0] == int(np.floor((0.5 + 1.5) / 3.0 * 4096))


def test_swapped_references_fail():
    with pytest.raises(MeasError):
        adc_code([0.0], REFB, REFT)


def test_expected_code():
    assert expected_code(0.25, 2.0, REFT, REFB) == pytest.approx(2048)
    assert expected_code(0.25, 1.0, REFT, REFB) == pytest.approx(1024)
    assert expected_code(0.25, 0.5, 2.3, 0.8) == pytest.approx(4096 * 0.5 * 0.25 / 1.5)


def test_code_error_picks_worst_in_both_orders():
    # Codes land 3 above and 7 below the expected ones
    swing = np.array([0.125, 0.25])
    vdiff = np.array([-0.5 + 3.5 / 2048, 0.0 - 6.5 / 2048])
    error, worst = code_error(vdiff, swing, 2.0, REFT, REFB)
    assert error == pytest.approx(7) and worst == 1
    error, worst = code_error(vdiff[::-1], swing[::-1], 2.0, REFT, REFB)
    assert error == pytest.approx(7) and worst == 0


def test_code_error_is_unclipped():
    error, _ = code_error([-1.01, -0.5], [0.0, 0.125], 2.0, REFT, REFB)
    assert error == pytest.approx(21)


def test_code_error_needs_samples():
    with pytest.raises(MeasError):
        code_error([], [], 2.0, REFT, REFB)
    with pytest.raises(MeasError):
        code_error([0.0, 0.1], [0.0], 2.0, REFT, REFB)


def test_cli(run_folder, capsys, monkeypatch):
    (run_folder / "codes.csv").write_text("vdiff,swing\n-1.01,0\n0.0,0.25\n")
    monkeypatch.setenv("SIGNOFF_REFT", "1.8")
    monkeypatch.setenv("SIGNOFF_REFB", "0.8")
    main(["--gain", "2"])
    assert figures(capsys.readouterr().out)["code_error_lsb"] == pytest.approx(21)


def test_cli_without_references_fails(run_folder):
    (run_folder / "codes.csv").write_text("vdiff,swing\n0.0,0.25\n")
    with pytest.raises(MeasError, match="SIGNOFF_REFT"):
        main(["--gain", "2"])


def test_cli_exit_code(tmp_path, meas_tool):
    (tmp_path / "codes.csv").write_text("vdiff,swing\n0.0,0.25\n0.1\n")
    result = meas_tool("codes", "--gain", "2", "--reft", "1.8", "--refb", "0.8", folder=tmp_path)
    assert result.returncode == 1 and "truncated" in result.stderr
    assert "code_error_lsb" not in result.stdout
