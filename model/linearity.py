#!/usr/bin/env python3
# Model linearity ramp

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas.codes import code_error  # noqa: E402
from meas.data import MeasError  # noqa: E402
from meas.inl import endpoint_inl  # noqa: E402
from model import icarus, params  # noqa: E402
from model.params import ModelError  # noqa: E402
from tools.crossings import commit  # noqa: E402

BENCH = ROOT / "model" / "linearity_tb.sv"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
WORK = ROOT / "build" / "linearity" / "model"
FRAMES = 32
MINIMUM_FRAMES = 8
STEPS_PER_CODE = 4
GAIN_CODE = 3
FITTED = re.compile(r"^#\s*model parameters fitted by model\.bench at (\S+)")


def report(text):
    """Print one line whole, since the corners run in threads side by side."""
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def corner_argument(text):
    name, separator, path = text.partition("=")
    if not separator or not re.fullmatch(r"[A-Za-z0-9_]+", name) or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=PARAMS_FILE")
    return name, Path(path)


def fitted_corner(path):
    """Corner named by the model bench's header of a parameter file, or None."""
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FITTED.match(line.strip())
        if match:
            return match.group(1)
        if line.strip() and not line.lstrip().startswith("#"):
            return None
    return None


def header_lines(path):
    lines = []
    for line in Path(path).read_text(errors="replace").splitlines():
        if not line.lstrip().startswith("#"):
            break
        lines.append(line.lstrip("# ").rstrip())
    return lines


def read_reads(text):
    """Columns of the bench's read lines: row, column, step, light, code, out, swing, node_swing."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if parts[:1] != ["read"]:
            continue
        if len(parts) != 9:
            raise ModelError(f"a read line has {len(parts) - 1} fields, expected 8: {line!r}")
        try:
            rows.append([float(token) for token in parts[1:]])
        except ValueError:
            raise ModelError(f"a read line is not all numbers: {line!r}") from None
    if not rows:
        raise ModelError("the bench printed no reads")
    table = np.array(rows)
    names = ["row", "column", "step", "light", "code", "out", "swing", "node_swing"]
    return {name: table[:, index] for index, name in enumerate(names)}


def dnl(light, codes):
    """Return (largest |DNL| in LSB, steps per code, codes crossed) of codes along a light ramp.

    Each transition lies midway between the last read below a code and the first read at or
    above it, and each code's width is the light between its two transitions.
    """
    order = np.argsort(light, kind="stable")
    light, codes = light[order], codes[order].astype(int)
    if np.any(np.diff(codes) < 0):
        where = int(np.nonzero(np.diff(codes) < 0)[0][0])
        raise MeasError(f"codes fall along the ramp, from {codes[where]} to {codes[where + 1]} "
                        f"at {light[where + 1]:.6g} W/cm^2")

    # Place every transition inside the ramp
    first, last = codes[0], codes[-1]
    if last - first < 3:
        raise MeasError(f"the ramp crosses codes {first} to {last} only")
    transitions = {}
    for code in range(first + 1, last + 1):
        above = int(np.searchsorted(codes, code, side="left"))
        transitions[code] = 0.5 * (light[above - 1] + light[above])

    # Compare each code crossed on both sides with the mean width
    crossed = np.arange(first + 1, last)
    widths = np.array([transitions[code + 1] - transitions[code] for code in crossed])
    mean = (transitions[last] - transitions[first + 1]) / crossed.size
    if not mean > 0:
        raise MeasError("the codes crossed span no light")
    step = float(np.median(np.diff(np.unique(light))))
    return float(np.max(np.abs(widths / mean - 1.0))), mean / step, int(crossed.size)


def figures(reads, values, gain_code, top_swing):
    """INL %, DNL LSB, code error LSB and the ramp's steps per code of one corner."""
    gain = 0.5 * (gain_code + 1)
    inl = endpoint_inl(reads["node_swing"], reads["out"], reads["swing"], 0.0, top_swing)
    largest_dnl, per_code, crossed = dnl(reads["light"], reads["code"])
    error, _ = code_error(reads["out"], reads["swing"], gain, values["reft"], values["refb"])
    return {"inl_pct": inl, "dnl_lsb": largest_dnl, "code_error_lsb": error, "steps_per_code": per_code,
            "codes_crossed": crossed, "reads": int(reads["out"].size)}


def run_corner(name, path, values, vvp, options):
    """Run the bench at one corner and return its figures, or its failure."""
    folder = options.work / name
    folder.mkdir(parents=True, exist_ok=True)
    entry = {"corner": name, "parameters": str(path), "header": header_lines(path),
             "command": single_command(name, path, options), "date": time.strftime("%Y-%m-%d"),
             "commit": commit()}
    report(f"linearity: {name}: running the ramp with {path}")
    started = time.monotonic()
    try:
        arguments = [f"+frames={options.frames}", f"+gain_code={options.gain_code}",
                     f"+top_swing={options.top_swing:.9g}"]
        text = icarus.simulate(vvp, values, arguments, log=folder / "linearity.log")
        reads = read_reads(text)
        expected = 4 * 512 * options.frames
        if reads["out"].size != expected:
            raise ModelError(f"the bench printed {reads['out'].size} reads, expected {expected}")
        entry.update(figures(reads, values, options.gain_code, options.top_swing))
    except (ModelError, MeasError) as error:
        entry["failure"] = str(error).strip().splitlines()[0]
        report(f"linearity: {name}: FAILED: {error}")
    entry["seconds"] = time.monotonic() - started
    if "failure" not in entry:
        report(f"linearity: {name}: {entry['reads']} reads in {entry['seconds']:.0f} s, "
               f"{entry['steps_per_code']:.1f} steps a code")
        if entry["steps_per_code"] < STEPS_PER_CODE:
            report(f"linearity: {name}: note that the DNL is resolved to "
                   f"{1 / entry['steps_per_code']:.2f} LSB only")
    return entry


def single_command(name, path, options):
    extra = ""
    if options.frames != FRAMES:
        extra += f" --frames {options.frames}"
    if options.gain_code != GAIN_CODE:
        extra += f" --gain-code {options.gain_code}"
    if options.top_swing != default_swing(options.gain_code):
        extra += f" --top-swing {options.top_swing:g}"
    return f"python3 model/linearity.py{extra} {name}={path}"


def default_swing(gain_code):
    return 1.0 / (0.5 * (gain_code + 1))


def table(rows):
    """An RST simple table of rows of strings, the first row the header."""
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    for row in rows[1:]:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def render(results, options=None, invocation=None):
    """Text of the linearity page, with the table of `results` or a note that none is recorded."""
    frames = options.frames if options else FRAMES
    steps = 4 * 512 * frames
    lines = [
        "Model linearity", "===============", "",
        "The linearity of the readout chain is recorded on the slice's real-number model, driven by",
        "the sequencer over whole 512-column lines. A ramp fine enough for the DNL needs tens of",
        "thousands of reads, far more than a transistor run can take, so you make this record outside",
        "CI with ``make linearity`` and it is kept on this page.", "",
        "How the record is made", "----------------------", "",
        "For each corner, the model bench (``signoff sim signoff/readout.toml model --corner CORNER``)",
        "fits the model's parameters to the block runs of that corner. model/linearity.py then runs",
        "the testbench model/linearity_tb.sv in Icarus with those parameters. The sequencer, with",
        "COLUMNS = 512, drives the model through a 512-stage column pointer at gain code 3 (gain 2).",
        "",
        f"The light is set pixel by pixel at each reset of its row. Over {frames} frames of 512 columns",
        f"and 4 rows this makes a ramp of {steps:,} even steps from dark to full scale. The full-scale",
        "light gives a 0.5 V pixel output swing (+1 V at the output) after the integration of one",
        "frame, and it is found from the model's own pixel and follower transfers. A pixel steps down",
        "by one step from one exposure to the next, because the reference sample integrates the light",
        "of the next exposure. Every read then carries the same small offset from it, and the dark",
        "read none. The first read of rows 1 to 3 integrates from the sequencer's reset, not from a",
        "line, and is left out.",
        "",
        "At each STROBE the testbench prints the read's column, row, code and output, its pixel output",
        "swing as held on the column's capacitors (reference minus signal) and the pixel-node swing",
        "between the same two sample instants. The figures are taken from these reads.", "",
    ]
    lines += table([
        ["Figure", "Definition"],
        ["INL", "Endpoint INL of the output against the pixel-node swing, over the reads"],
        ["", "with a pixel output swing of 0 to 0.5 V, in % of 2 V"],
        ["DNL", "Largest magnitude of w / W - 1 in LSB, where w is the light between a code's"],
        ["", "two transitions and W its mean over every code whose both transitions lie on"],
        ["", "the ramp"],
        ["Code error", "Largest magnitude of code - 4096 G swing / (REFT - REFB), G = 2, with the"],
        ["", "code taken unclipped from the output and the swing held on the capacitors"],
    ])
    lines += [
        "", "A transition is placed midway between the last read below the code and the first read at",
        "or above it, so each width is known to within one step of light. A chain with no DNL can",
        "therefore show up to 1 / (steps per code) LSB, and the steps per code are given with each",
        "result. The widths are compared with their mean over the whole ramp, so the chain's smooth",
        "curvature adds to the DNL as well. Codes 0 and 4095 are never crossed on both sides and are",
        "left out.", "",
        "Results", "-------", "",
    ]
    if not results:
        lines += [
            "No run is recorded yet. Run ``make linearity`` to fit the parameters at every corner and",
            "write the table here.",
        ]
        return "\n".join(lines) + "\n"

    lines += ["Every figure below comes from the model with the parameters that the model bench fitted",
              "at that corner, not from a transistor run.", ""]
    rows = [["Corner", "INL (%)", "DNL (LSB)", "Code error (LSB)", "Steps per code", "Result"]]
    for entry in results:
        if "failure" in entry:
            rows.append([entry["corner"], "", "", "", "", "failed"])
        else:
            rows.append([entry["corner"], f"{entry['inl_pct']:.4f}", f"{entry['dnl_lsb']:.3f}",
                         f"{entry['code_error_lsb']:.2f}", f"{entry['steps_per_code']:.1f}", "ran"])
    lines += table(rows) + ["", "Runs", "~~~~", ""]
    if invocation:
        lines += [f"The table was written by ``{invocation}``.", ""]
    for entry in results:
        ran = f"{entry['seconds']:.0f} s wall" if entry["seconds"] is not None else "not run"
        lines += [f"- ``{entry['corner']}``: ``{entry['command']}`` ({ran}; "
                  f"commit {entry['commit']}, {entry['date']})."]
        source = "; ".join(entry["header"]) or "no header"
        lines += [f"  The parameters are {entry['parameters']} ({source})."]
        if "failure" in entry:
            lines += [f"  The run failed: {entry['failure'].rstrip('.')}."]
        lines += [""]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="model/linearity.py",
        description="INL, DNL and code error of the slice model on a fine light ramp, one run a corner.")
    parser.add_argument("corners", nargs="+", type=corner_argument, metavar="CORNER=PARAMS_FILE",
                        help="a corner and its parameter file, as model.bench writes it")
    parser.add_argument("--frames", type=int, default=FRAMES,
                        help=f"frames of 2048 reads on the ramp (default {FRAMES})")
    parser.add_argument("--gain-code", type=int, default=GAIN_CODE, choices=range(4),
                        help=f"PGA gain code (default {GAIN_CODE}, gain 2)")
    parser.add_argument("--top-swing", type=float,
                        help="pixel output swing of the ramp's top, V (default 1 / gain, 0.5 at gain 2)")
    parser.add_argument("--work", type=Path, default=WORK,
                        help=f"folder of the compiled bench and the logs (default {WORK.relative_to(ROOT)})")
    parser.add_argument("--doc", type=Path,
                        help="write the page here; every parameter file must come from the model bench")
    options = parser.parse_args(argv)
    if options.frames < 1:
        parser.error("--frames must be 1 or more")
    if options.top_swing is None:
        options.top_swing = default_swing(options.gain_code)
    names = [name for name, _ in options.corners]
    if len(set(names)) != len(names):
        parser.error("a corner is given twice")

    if options.doc and (options.gain_code != GAIN_CODE or options.top_swing != default_swing(GAIN_CODE)):
        parser.error("the page records gain code 3 up to a 0.5 V swing; leave --gain-code and --top-swing out")
    if options.doc and options.frames < MINIMUM_FRAMES:
        parser.error(f"the page needs --frames {MINIMUM_FRAMES} or more, for {STEPS_PER_CODE} steps a code")

    # Read every parameter file before any run
    values = {}
    unreadable = {}
    placeholders = []
    for name, path in options.corners:
        try:
            values[name] = params.read(path)
        except ModelError as error:
            unreadable[name] = str(error)
            print(f"linearity: {name}: {error}", file=sys.stderr)
            continue
        if options.doc and fitted_corner(path) != name:
            placeholders.append(name)
            print(f"linearity: {name}: {path} holds no parameters fitted by model.bench at {name}",
                  file=sys.stderr)

    # Stop before any run unless the page is to record the corners that cannot run
    if placeholders:
        print("linearity: the page records fitted parameters only, nothing was run", file=sys.stderr)
        return 1
    if unreadable and not options.doc:
        print(f"linearity: {len(unreadable)} parameter file(s) cannot be used, nothing was run", file=sys.stderr)
        return 1

    # Compile once and run the corners side by side
    options.work.mkdir(parents=True, exist_ok=True)
    try:
        vvp = icarus.compile_bench(BENCH, "linearity_tb", options.work / "linearity_tb.vvp", [SEQUENCER])
    except ModelError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    runnable = [corner for corner in options.corners if corner[0] in values]
    with ThreadPoolExecutor(max_workers=max(1, len(runnable))) as pool:
        done = {entry["corner"]: entry for entry in
                pool.map(lambda corner: run_corner(*corner, values[corner[0]], vvp, options), runnable)}
    results = []
    for name, path in options.corners:
        if name in done:
            results.append(done[name])
        else:
            results.append({"corner": name, "parameters": str(path), "header": [], "seconds": None,
                            "command": single_command(name, path, options), "date": time.strftime("%Y-%m-%d"),
                            "commit": commit(), "failure": unreadable[name]})

    # Print the figures of every corner
    failed = 0
    for entry in results:
        if "failure" in entry:
            failed += 1
            print(f"{entry['corner']}: failed: {entry['failure']}")
            continue
        print(f"{entry['corner']}: inl_pct = {entry['inl_pct']:.4f}, dnl_lsb = {entry['dnl_lsb']:.3f}, "
              f"code_error_lsb = {entry['code_error_lsb']:.2f}, steps_per_code = {entry['steps_per_code']:.1f}, "
              f"codes_crossed = {entry['codes_crossed']}, reads = {entry['reads']}, "
              f"seconds = {entry['seconds']:.0f}")

    if options.doc:
        invocation = "python3 model/linearity.py " + " ".join(
            ([f"--frames {options.frames}"] if options.frames != FRAMES else [])
            + [f"--doc {options.doc}"] + [f"{name}={path}" for name, path in options.corners])
        options.doc.write_text(render(results, options, invocation))
        print(f"linearity: wrote {options.doc}")
    if failed:
        print(f"linearity: {failed} of {len(results)} corner(s) failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
