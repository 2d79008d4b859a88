# Icarus runs of the model

import shutil
import subprocess
from pathlib import Path

from model.params import ModelError, plusargs

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "readout_model_pkg.sv", ROOT / "model" / "readout_slice_model.sv"]


def compile_bench(bench, top, output, extra=()):
    """Compile the model with a bench into a vvp file."""
    if shutil.which("iverilog") is None:
        raise ModelError("iverilog is not on PATH")
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output),
               *map(str, SOURCES), *map(str, extra), str(bench)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {Path(bench).name}:\n{result.stdout}{result.stderr}")
    return Path(output)


def simulate(vvp, values, arguments=(), log=None):
    """Run a compiled bench with the parameters (None: only `arguments`) and return its output."""
    if shutil.which("vvp") is None:
        raise ModelError("vvp is not on PATH")
    command = ["vvp", "-n", str(vvp), *(plusargs(values) if values is not None else []), *arguments]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if log is not None:
        Path(log).write_text(text)
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise ModelError(f"{Path(vvp).name} failed (exit {result.returncode}):\n{text[-2000:]}")
    return text
