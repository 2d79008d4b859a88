# Gain ratio error

import pytest

from conftest import copy_case, figures
from meas.data import MeasError
from meas.gains import gains_from_table, main, two_point_gain, worst_ratio_error


def test_two_point_gain_sign():
    assert two_point_gain(0.1, 0.3, 0.4, 0.9) == pytest.approx(2.0)
    assert two_point_gain(0.4, 0.9, 0.1, 0.3) == pytest.approx(2.0)
    assert two_point_gain(0.1, 0.9, 0.4, 0.3) == pytest.approx(-2.0)
    with pytest.raises(MeasError):
        two_point_gain(0.2, 0.3, 0.2, 0.9)


def test_worst_pair_in_any_order():
    gains = {0: 0.5 * 1.001, 1: 1.0, 2: 1.5 * 0.998, 3: 2.0 * 1.003}
    expected = (1.003 / 0.998 - 1) * 100
    for order in ([0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]):
        error, pair = worst_ratio_error({code: gains[code] for code in order})
        assert error == pytest.approx(expected, rel=1e-9)
        assert pair == (3, 2)


def test_pair_taken_both_ways():
    # |r - 1| is 1.0 %, |1/r - 1| only 0.99 %
    error, pair = worst_ratio_error({0: 0.5 * 1.01, 1: 1.0})
    assert error == pytest.approx(1.0) and pair == (0, 1)
    error, pair = worst_ratio_error({0: 0.5, 1: 1.0 * 1.01})
    assert error == pytest.approx(1.0) and pair == (1, 0)


def test_inverted_code_is_caught():
    error, _ = worst_ratio_error({0: -0.5, 1: 1.0})
    assert error == pytest.approx(200.0)


def test_table_rows():
    gains = gains_from_table([1, 0, 1, 0], [0.1, 0.1, 0.3, 0.3], [0.2, 0.05, 0.4, 0.15])
    assert gains == {0: pytest.approx(0.5), 1: pytest.approx(1.0)}
    with pytest.raises(MeasError, match="1 row"):
        gains_from_table([1, 0, 0], [0.1, 0.1, 0.3], [0.2, 0.05, 0.15])


def test_unknown_code_fails():
    with pytest.raises(MeasError, match="nominal"):
        worst_ratio_error({0: 0.5, 7: 1.0})


def test_cli(run_folder, capsys):
    copy_case("gains.csv", run_folder)
    main([])
    found = figures(capsys.readouterr().out)
    assert found["ratio_error_pct"] == pytest.approx((1.003 / 0.998 - 1) * 100, rel=1e-6)
    assert found["gain_code0"] == pytest.approx(0.5005, rel=1e-5)
    assert found["gain_code3"] == pytest.approx(2.006, rel=1e-5)


def test_cli_needs_every_code(run_folder):
    (run_folder / "gains.csv").write_text("code,vin,vout\n0,0.1,0.05\n0,0.3,0.15\n1,0.1,0.1\n1,0.3,0.3\n")
    with pytest.raises(MeasError, match="expected 4"):
        main([])


def test_cli_garbled(tmp_path, meas_tool):
    (tmp_path / "gains.csv").write_text("code;vin;vout\n0;0.1;0.05\n")
    result = meas_tool("gains", folder=tmp_path)
    assert result.returncode == 1 and "ratio_error_pct" not in result.stdout
