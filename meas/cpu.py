# Simulation CPU time

import argparse
import re

from meas.data import MeasError, emit, locate, run

# ngspice 45 prints "Total CPU time (seconds) = T" for `rusage all` and
# `rusage totalcputime`, or, as built on this machine, "Total elapsed
# time (seconds) = T". The latter is wall time: it counts a `shell sleep`
# in the deck, and it is close to CPU time only for a run on one thread
# on an idle core. Older releases print "Total CPU time: T seconds.".
# `rusage totcputime` is no keyword and prints nothing.
PATTERNS = [
    re.compile(r"^\s*Total (CPU|elapsed) time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$"),
    re.compile(r"^\s*Total (CPU|elapsed) time:\s*([0-9.eE+-]+)\s*seconds\.?\s*$"),
]


def cpu_seconds(text):
    """Return (seconds, kind) from the last total time line of an ngspice log.

    The total counts from the start of ngspice, so the last line is the
    whole run. kind is "CPU" or "elapsed".
    """
    found = None
    for line in text.splitlines():
        for pattern in PATTERNS:
            match = pattern.match(line)
            if match:
                try:
                    found = (float(match.group(2)), match.group(1))
                except ValueError:
                    raise MeasError(f"garbled time line: {line.strip()!r}") from None
    if found is None:
        raise MeasError("no total time line in the log; run `rusage all` or `rusage totalcputime` at the end of the deck")
    if not found[0] >= 0:
        raise MeasError(f"total time is {found[0]:g} s")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="meas.cpu",
        description="CPU time of an ngspice run from its log, against a budget in minutes.",
    )
    parser.add_argument("budget", type=float, help="budget in minutes")
    parser.add_argument("--log", default="run.log", help="ngspice log in the run folder (default run.log)")
    args = parser.parse_args(argv)
    if not args.budget > 0:
        raise MeasError(f"budget of {args.budget:g} min must be positive")

    path = locate(args.log)
    if not path.is_file():
        raise MeasError(f"{path}: file is missing")
    text = path.read_bytes().decode("ascii", errors="replace")
    if not text.strip():
        raise MeasError(f"{path}: file is empty")
    seconds, kind = cpu_seconds(text)

    emit("cpu_s", seconds)
    emit("cpu_budget_min", args.budget)
    if kind == "elapsed":
        print("ngspice reports wall time for the run, taken as its CPU time on one thread")
    used = seconds / 60.0
    if used > args.budget:
        print(f"over budget: {used:.2f} min against {args.budget:g} min")
    else:
        print(f"within budget: {used:.2f} min of {args.budget:g} min")


if __name__ == "__main__":
    run("meas.cpu", main)
