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
    with pytest.raises(MeasError, match="span"):
        gains_from_table([1, 1], [0.1, 0.3], [0.1, 0.3], "mid")


def test_full_scale_row_sets_the_full_span():
    # Rows out of order; code 1 compresses by 1 % at its full-scale point only
    codes = [1, 0, 1, 0, 1, 0]
    inputs = [1.0, 0.4, 0.1, 1.6, 0.4, 0.1]
    outputs = [0.1 + 0.99 * 0.9, 0.2, 0.1, 0.8, 0.4, 0.05]
    low = gains_from_table(codes, inputs, outputs, "low")
    full = gains_from_table(codes, inputs, outputs, "full")
    assert low == {0: pytest.approx(0.5), 1: pytest.approx(1.0)}
    assert full[0] == pytest.approx(0.5)
    assert full[1] == pytest.approx(0.99)


def test_unknown_code_fails():
    with pytest.raises(MeasError, match="nominal"):
        worst_ratio_error({0: 0.5, 7: 1.0})


def test_cli(run_folder, capsys):
    copy_case("gains.csv", run_folder)
    main([])
    found = figures(capsys.readouterr().out)
    assert found["ratio_error_pct"] == pytest.approx((1.003 / 0.998 - 1) * 100, rel=1e-6)
    assert found["gain_code0_full"] == pytest.approx(0.5005, rel=1e-5)
    assert found["gain_code3_full"] == pytest.approx(2.006, rel=1e-5)
    assert found["ratio_error_low_pct"] == pytest.approx(found["ratio_error_full_pct"], rel=1e-9)


def test_cli_needs_every_code(run_folder):
    (run_folder / "gains.csv").write_text("code,vin,vout\n0,0.1,0.05\n0,0.3,0.15\n1,0.1,0.1\n1,0.3,0.3\n")
    with pytest.raises(MeasError, match="expected 4"):
        main([])


def test_cli_garbled(tmp_path, meas_tool):
    (tmp_path / "gains.csv").write_text("code;vin;vout\n0;0.1;0.05\n")
    result = meas_tool("gains", folder=tmp_path)
    assert result.returncode == 1 and "ratio_error_pct" not in result.stdout


@pytest.mark.parametrize("compressed", [0, 3])
@pytest.mark.parametrize("point", ["full", "low"])
def test_cli_worse_span_wins(run_folder, capsys, compressed, point):
    # One code loses 1 % of its swing at one point; the span that holds it must set the figure
    nominal = {0: 0.5, 1: 1.0, 2: 1.5, 3: 2.0}
    full_scale = {0: 1.6, 1: 1.0, 2: 0.6667, 3: 0.5}
    lines = ["code vin vout"]
    for code in (3, 1, 0, 2):
        off = full_scale[code] if point == "full" else 0.4
        for vin in (full_scale[code], 0.1, 0.4):
            vout = 2 * nominal[code] * vin - 1
            if code == compressed and vin == off:
                vout -= 0.01 * 2 * nominal[code] * (vin - 0.1)
            lines.append(f"{code} {vin} {vout}")
    (run_folder / "gains.csv").write_text("\n".join(lines) + "\n")
    main([])
    output = capsys.readouterr().out
    found = figures(output)
    other = "low" if point == "full" else "full"
    print(f"{point} {found[f'ratio_error_{point}_pct']:.4f} %, {other} {found[f'ratio_error_{other}_pct']:.4f} %")
    assert found[f"ratio_error_{point}_pct"] == pytest.approx((1 / 0.99 - 1) * 100, rel=1e-5)
    assert found[f"ratio_error_{other}_pct"] < found[f"ratio_error_{point}_pct"] / 2
    assert found["ratio_error_pct"] == found[f"ratio_error_{point}_pct"]
    assert f"{point} range" in output
