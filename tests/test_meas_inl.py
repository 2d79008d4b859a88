# Endpoint INL

import numpy as np
import pytest

from conftest import copy_case, figures
from meas.data import MeasError, read_columns
from meas.inl import endpoint_inl, main, worst_inl


def test_bowed_case(cases):
    columns = read_columns(cases / "inl_bowed.csv", ["x", "y", "swing"])
    # A 10 mV bow at mid-window over 2 V
    assert endpoint_inl(columns["x"], columns["y"], columns["swing"]) == pytest.approx(0.5, abs=1e-6)


def test_window_is_taken_on_the_output_swing(cases):
    columns = read_columns(cases / "inl_bowed.csv", ["x", "y", "swing"])
    on_node = endpoint_inl(columns["x"], columns["y"])
    assert abs(on_node - 0.5) > 0.05


def test_order_of_points_does_not_matter(cases):
    columns = read_columns(cases / "inl_bowed.csv", ["x", "y", "swing"])
    order = np.argsort(columns["x"])[::-1]
    inl = endpoint_inl(columns["x"][order], columns["y"][order], columns["swing"][order])
    assert inl == pytest.approx(0.5, abs=1e-6)


def test_bow_of_either_sign():
    x = np.linspace(0, 0.5, 11)
    bow = 0.004 * 16 * x * (0.5 - x)
    assert endpoint_inl(x, 0.2 + 3 * x + bow) == pytest.approx(0.2)
    assert endpoint_inl(x, 0.2 + 3 * x - bow) == pytest.approx(0.2)


def test_straight_line_has_no_inl():
    x = np.linspace(0, 0.5, 6)
    assert endpoint_inl(x, -1 + 4 * x) == pytest.approx(0, abs=1e-12)


def test_worst_pixel_in_both_orders():
    x = np.linspace(0, 0.5, 11)
    small = (x, 4 * x + 0.002 * 16 * x * (0.5 - x), x)
    large = (x, 4 * x + 0.006 * 16 * x * (0.5 - x), x)
    assert worst_inl({"a": small, "b": large}) == (pytest.approx(0.3), "b")
    assert worst_inl({"b": large, "a": small}) == (pytest.approx(0.3), "b")
    assert worst_inl({"a": large, "b": small}) == (pytest.approx(0.3), "a")


def test_too_few_points_fail():
    with pytest.raises(MeasError, match="needs 3"):
        endpoint_inl([0.0, 0.5, 0.7], [0.0, 1.0, 1.2])


def test_cli(run_folder, capsys):
    copy_case("inl_bowed.csv", run_folder, "inl.csv")
    main([])
    assert figures(capsys.readouterr().out)["inl_pct"] == pytest.approx(0.5, abs=1e-5)


def test_cli_missing_file(run_folder):
    with pytest.raises(MeasError, match="missing"):
        main(["--file", "none.csv"])
