#!/usr/bin/env python3
"""Crossing runs of the block benches.

Runs each block's shortest bench once at every crossing of the
specification's ranges (crossings/readout.toml) and writes
doc/crossings.rst with the command, the figures and the row verdicts of
each run, failures included.
"""

import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/readout.toml"
RESULTS = ROOT / "build" / "crossings"
BENCHES = ["settle", "loops", "gains", "noise", "startup", "hold"]
CORNERS = {
    "ss_cold": "slow and cold: ss, -5 C, 3.135 V, worst-case passives",
    "fast_hot_low": "fast and hot at the low supply: ff, 70 C, 3.135 V, best-case passives",
    "slow_best_passives": "ss MOS with best-case resistors and capacitors, 27 C, 3.3 V",
    "fast_worst_passives": "ff MOS with worst-case resistors and capacitors, 27 C, 3.3 V",
}


def commit():
    """The commit that a run simulates, with the tracked files that differ from it when it starts."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "no git commit"
    changed = subprocess.run(["git", "diff", "--name-only", "HEAD"], cwd=ROOT,
                             capture_output=True, text=True).stdout.split()
    if not changed:
        return head.stdout.strip()
    return f"{head.stdout.strip()} with uncommitted changes to {', '.join(changed)}"


def run_bench(bench, corners):
    """Run one bench at each corner in turn, because a bench's folder is emptied per run."""
    results = []
    for corner in corners:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
        print(f"crossings: {' '.join(command)}", flush=True)
        made = commit()
        start = time.monotonic()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        elapsed = time.monotonic() - start
        output = result.stdout + result.stderr
        figures = [line for line in output.splitlines() if line.startswith(f"{bench} {corner}")]
        rows = [line for line in output.splitlines() if line.startswith("row ")]
        results.append({"bench": bench, "corner": corner, "command": " ".join(command),
                        "commit": made, "date": time.strftime("%Y-%m-%d"),
                        "status": result.returncode, "figures": figures, "rows": rows,
                        "elapsed": elapsed, "tail": output.strip().splitlines()[-5:]})
        verdict = "ran" if result.returncode == 0 else f"exit {result.returncode}"
        print(f"crossings: {bench} at {corner} {verdict} in {elapsed:.0f} s", flush=True)
        RESULTS.mkdir(parents=True, exist_ok=True)
        (RESULTS / f"{bench}_{corner}.json").write_text(json.dumps(results[-1], indent=1))
    return results


def verdict(entry):
    if entry.get("missing"):
        return "not run"
    if entry["status"] != 0 or not entry["figures"]:
        return "did not run to its end"
    missed = [row for row in entry["rows"] if ", met " not in row]
    return "misses a row" if missed else "every row met"


def write(results, path):
    lines = ["Crossing runs", "=============", "",
             "Each block bench runs once at the crossings of the specification's ranges: slow and",
             "cold (the sign-off corner ss_cold) and three that the sign-off corners leave out. The",
             "corners are defined in crossings/readout.toml. This page is written by tools/crossings.py",
             f"(make crossings) from the runs kept in build/crossings, on {time.strftime('%Y-%m-%d')}.", "",
             "Corners", "-------", ""]
    for corner, about in CORNERS.items():
        lines.append(f"- ``{corner}``: {about}")
    lines += ["", "Results", "-------", ""]
    for entry in results:
        title = f"{entry['bench']} at {entry['corner']}: {verdict(entry)}"
        if entry.get("missing"):
            lines += [title, "~" * len(title), "", "This run is not in build/crossings yet.", ""]
            continue
        made = f"commit {entry['commit']}, {entry['date']}" if "commit" in entry else "commit not recorded"
        lines += [title, "~" * len(title), "", f"Command: ``{entry['command']}`` "
                  f"(exit {entry['status']}, {entry['elapsed']:.0f} s wall; {made})", "", "::", ""]
        body = entry["figures"] + entry["rows"]
        if entry["status"] != 0 or not entry["figures"]:
            body += entry["tail"]
        lines += [f"    {line}" for line in body] + [""]
    path.write_text("\n".join(lines))
    print(f"crossings: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--benches", default=",".join(BENCHES),
                        help="benches to run; an empty list writes the page from the runs kept")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--output", default=str(ROOT / "doc/crossings.rst"))
    args = parser.parse_args()
    benches = [bench for bench in args.benches.split(",") if bench]
    corners = args.corners.split(",")

    # Run the benches side by side, the corners of one bench in turn
    if benches:
        with ThreadPoolExecutor(max_workers=len(benches)) as pool:
            list(pool.map(lambda bench: run_bench(bench, corners), benches))

    # Write the page from every run kept in build/crossings, earlier ones included
    results = []
    for bench in BENCHES:
        for corner in CORNERS:
            path = RESULTS / f"{bench}_{corner}.json"
            if path.exists():
                results.append(json.loads(path.read_text()))
            else:
                print(f"crossings: {bench} at {corner} has not been run")
                results.append({"bench": bench, "corner": corner, "missing": True})
    write(results, Path(args.output))
    verdicts = [verdict(entry) for entry in results]
    print(f"crossings: {verdicts.count('every row met')} of {len(results)} runs met every row, "
          f"{verdicts.count('misses a row')} missed a row, {verdicts.count('did not run to its end')} "
          f"did not run to its end, {verdicts.count('not run')} not run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
