# Known-answer cases

import subprocess
import sys

from conftest import CASES


def test_cases_match_their_script(tmp_path):
    result = subprocess.run(
        [sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stderr
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made
    for name in made:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), f"{name} differs from make_cases.py"
