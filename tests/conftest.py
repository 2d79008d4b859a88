# Shared test helpers

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NGSPICE = "/usr/local/bin/ngspice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def figures(text):
    """Return {name: value} of the figure lines in a tool's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def meas_tool():
    """Run `python -m meas.TOOL` as signoff's post does, in the project root."""

    def run(tool, *args, folder=None, env=None):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        environment.update(env or {})
        return subprocess.run(
            [sys.executable, "-m", f"meas.{tool}", *args],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
        )

    return run


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck with ngspice in batch mode in a folder of its own."""
    assert Path(NGSPICE).is_file(), f"{NGSPICE} is missing, the ngspice tests cannot run"

    def run(deck_text, name="deck.sp"):
        folder = tmp_path / "ngspice"
        folder.mkdir(exist_ok=True)
        (folder / name).write_text(deck_text)
        result = subprocess.run(
            [NGSPICE, "-b", name], cwd=folder, capture_output=True, text=True, timeout=120,
        )
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        assert result.returncode == 0, log
        assert "error" not in log.lower(), log
        return folder

    return run


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    """A run folder named by SIGNOFF_DIR for tools called in-process."""
    folder = tmp_path / "run"
    folder.mkdir()
    for key in list(os.environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def copy_case(name, folder, target=None):
    shutil.copy(CASES / name, Path(folder) / (target or name))
