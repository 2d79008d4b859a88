# Finger merging of extracted cells

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402


def merged_lines(tmp_path):
    output = tmp_path / "pair_merged.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/merge_fingers.py"),
                    str(ROOT / "tests/cases/extracted_fingers.spice"), str(output)], check=True)
    return output.read_text().splitlines()


def test_parallel_fingers_merge_with_summed_geometry(tmp_path):
    devices = [line for line in merged_lines(tmp_path) if line.startswith("X")]
    pair = [line for line in devices if " inp tail tail sg13_hv_pmos" in line]
    assert len(pair) == 1
    fields = dict(field.split("=") for field in pair[0].split() if "=" in field)
    assert float(fields["w"]) == pytest.approx(20e-6)
    assert fields["ng"] == "2"
    # the second finger runs the other way, so its drain and source geometry swap
    assert float(fields["ad"]) + float(fields["as"]) == pytest.approx(5.5e-12)
    assert float(fields["pd"]) + float(fields["ps"]) == pytest.approx(11e-6)


def test_other_devices_and_wires_are_kept(tmp_path):
    lines = merged_lines(tmp_path)
    devices = [line for line in lines if line.startswith("X")]
    # a different length never merges, and the shorted dummies go
    assert any(" outp inp vssa vssa sg13_hv_nmos" in line or " vssa inp outp vssa sg13_hv_nmos" in line
               for line in devices)
    assert not any(line.split()[1:5] == ["tail"] * 4 for line in devices)
    assert any("cap_cmim" in line and "m=2" in line for line in devices)
    assert not any(line.split()[1:3] == ["vssa", "vssa"] for line in devices)
    assert any("rppd" in line for line in devices)
    assert [line for line in lines if line.startswith("Cw")] == ["Cw0 outp outn 1.5e-15", "Cw1 tail vssa 2e-15"]


def test_number_refuses_garbage():
    assert merge_fingers.number("2.5u") == pytest.approx(2.5e-6)
    with pytest.raises(ValueError):
        merge_fingers.number("2.5x")
