# Bench breakpoints

import argparse
import sys
from pathlib import Path

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import breakpoints  # noqa: E402

INCLUDES = sorted((ROOT / "benches").glob("*_breaks.inc"))


def test_schedule_parses():
    assert breakpoints.schedule("4,0@5045,4@24983") == [(0, 4), (5045, 0), (24983, 4)]
    assert breakpoints.schedule("16") == [(0, 16)]


@pytest.mark.parametrize("text", ["4@10", "4,0", "4,0@1,1@2,2@3", "four"])
def test_garbled_schedule_fails(text):
    with pytest.raises((argparse.ArgumentTypeError, ValueError)):
        breakpoints.schedule(text)


def test_corners_follow_analog_lines_only():
    args = argparse.Namespace(supply_ns=10.0, supply_step=5.0, latch_window=(0.0, 0.0), latch_step=1.0,
                              reset_ns=100, driver_step=1.0, stop_ns=5000.0, overload=[])
    times = breakpoints.corners([(1000.0, "p2"), (3000.0, "strobe")], args)
    assert {1000.0, 1001.0, 1010.0, 1012.5, 1027.5, 1040.0} <= set(times)
    assert 1011.0 not in times and 1041.0 not in times
    # the Icarus event of either edge ends a step, but the strobe has no drive chain
    assert {980.0, 2980.0} <= set(times)
    assert not [time for time in times if 3000.0 <= time <= 3100.0]


@pytest.mark.parametrize("include", INCLUDES, ids=[path.name for path in INCLUDES])
def test_committed_include_is_current(include, tmp_path):
    lines = include.read_text().splitlines()
    assert lines[1].startswith("* command: python3 tools/breakpoints.py ")
    arguments = lines[1].split("tools/breakpoints.py ", 1)[1].split()
    assert arguments[0] == f"benches/{include.name}"
    fresh = tmp_path / include.name
    print(f"regenerating {include.name}")
    assert breakpoints.main([str(fresh)] + arguments[1:]) == 0
    assert fresh.read_text().splitlines()[2:] == lines[2:]


def test_overload_window_is_dense():
    args = argparse.Namespace(supply_ns=10.0, supply_step=5.0, latch_window=(0.0, 0.0), latch_step=1.0,
                              reset_ns=100, driver_step=1.0, stop_ns=5000.0, overload=[(2000.0, 2100.0)])
    times = set(breakpoints.corners([(1000.0, "p2")], args))
    assert {2000.0, 2001.0, 2050.0, 2100.0} <= times
    assert 2101.0 not in times
