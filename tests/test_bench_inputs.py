# Generated bench inputs: the light schedule and instants of the ramp, the columns of the fpn

import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import ramp_light  # noqa: E402

GENERATORS = [("tools/ramp_light.py", "benches/ramp_light.inc"),
              ("tools/fpn_columns.py", "benches/fpn_columns.inc")]


@pytest.mark.parametrize("generator,include", GENERATORS, ids=[include for _, include in GENERATORS])
def test_committed_include_is_current(generator, include, tmp_path):
    fresh = tmp_path / "fresh.inc"
    subprocess.run([sys.executable, str(ROOT / generator), str(fresh)], check=True, cwd=ROOT)
    assert fresh.read_text() == (ROOT / include).read_text()


def test_release_before_the_end_of_the_first_dump():
    dump_end = ramp_light.START + ramp_light.DUMP_TICKS * ramp_light.TICK
    assert ramp_light.cm_release() == pytest.approx(dump_end - 5 * ramp_light.TICK)
    assert ramp_light.cm_release() + 20e-9 < dump_end


def test_instants_in_order():
    instants = ramp_light.instants()
    assert instants["t_read"] < instants["t_cm_first"] < instants["t_end"] < instants["t_stop"]
    assert instants["t_stop"] >= ramp_light.stop_time()
    assert instants["t_stop"] - ramp_light.stop_time() < 10e-9
    # the first read line's periods follow its dump, and the instant falls in its last period
    last = ramp_light.row_start(ramp_light.FIRST_READ + 1) - ramp_light.PERIOD_TICKS * ramp_light.TICK
    assert last < instants["t_cm_first"] < ramp_light.row_start(ramp_light.FIRST_READ + 1)


def test_both_benches_release_at_the_same_instant():
    ramp = [line for line in (ROOT / "benches/ramp_light.inc").read_text().splitlines() if "cm_release=" in line]
    fpn = [line for line in (ROOT / "benches/fpn_columns.inc").read_text().splitlines() if "cm_release=" in line]
    release = ramp_light.cm_release()
    assert ramp == fpn == [f".param cm_release={release * 1e6:.4f}u cm_released={(release + 20e-9) * 1e6:.4f}u"]
