#!/usr/bin/env python3
"""Breakpoints of a slice bench, from the sequencer's own Icarus run.

Runs rtl/sequencer.sv in Icarus with the bench's inputs (tools/sequencer_edges.sv),
takes every edge of an output that reaches an analog line, and writes an include
with one PWL source into a resistor, connected to nothing else, whose corners
follow each transition of the drive chain. ngspice shortens its step at every
corner, so no step spans a switching edge of the drive chain. The compiled PSP
model has no voltage limiting, and a Newton step across such an edge diverged
(Design notes, "Slice benches stopping with timestep too small").
"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# d_cosim delay of every sequencer output, benches/sequencer_io.spice
COSIM_DELAY = 20.0

# Output vector of the wrapper, most significant bit first
PINS = ["rst3", "rst2", "rst1", "rst0", "row3", "row2", "row1", "row0", "shs", "shr", "shb",
        "cbias", "col_clk", "col_clr", "sel_in", "p1", "p2", "gainq1", "gainq0", "strobe",
        "rowid1", "rowid0"] + [f"colid{bit}" for bit in range(9, -1, -1)]

# Lines that reach no analog device
DIGITAL_ONLY = {"strobe", "rowid1", "rowid0"} | {f"colid{bit}" for bit in range(10)}

# Corners after an edge, in ns: the kit buffer, level shifter and output stages up to DRIVER_END
DRIVER_END = 10.0

# Later transitions as (start, stop, step) in ns after the edge: the column's delayed bus
# switches close and open about 16 ns after the P2 line, the pointer stage follows COL_CLK and
# COL_CLR, and the slow first stage of the sample lines moves SHS, SHR and SHB about 30 ns after
# their edge
LATE = {
    "p2": [(10.0, 40.0, 2.5)],
    "col_clk": [(10.0, 25.0, 2.5)],
    "col_clr": [(10.0, 25.0, 2.5)],
    "shs": [(10.0, 45.0, 2.5)],
    "shr": [(10.0, 45.0, 2.5)],
    "shb": [(10.0, 45.0, 2.5)],
}


def comb(start, stop, step):
    """Corner offsets from start to stop, step apart."""
    count = int(round((stop - start) / step))
    return [start + step * k for k in range(count + 1)]


def sequencer_edges(args, build):
    """Return [(time ns, pin)] of every output edge, d_cosim delay included."""
    build.mkdir(parents=True, exist_ok=True)
    image = build / "sequencer_edges.vvp"
    sources = [ROOT / "rtl/sequencer.sv", ROOT / "benches/sequencer_cosim.sv", ROOT / "tools/sequencer_edges.sv"]
    print(f"breakpoints: compiling the sequencer into {image}")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "sequencer_edges", "-o", str(image)]
                   + [str(path) for path in sources], check=True)
    plusargs = [f"+reset_ns={args.reset_ns}", f"+gain={args.gain}", f"+stop_ns={int(args.stop_ns)}"]
    for index, (time, columns) in enumerate(args.columns):
        plusargs.append(f"+columns{index}={columns}")
        if index:
            plusargs.append(f"+switch{index}_ns={time}")
    print(f"breakpoints: running the sequencer with {' '.join(plusargs)}")
    result = subprocess.run(["vvp", "-n", str(image)] + plusargs, check=True, capture_output=True, text=True)

    edges = []
    previous = None
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) != 2 or len(fields[1]) != len(PINS):
            continue
        time, bits = int(fields[0]), fields[1]
        if "x" in bits or "z" in bits:
            raise SystemExit(f"breakpoints: unknown output at {time} ns: {bits}")
        if previous is not None:
            for index, pin in enumerate(PINS):
                if bits[index] != previous[index]:
                    edges.append((time + COSIM_DELAY, pin))
        previous = bits
    if not edges:
        raise SystemExit("breakpoints: the sequencer run gave no output edge")
    return edges


def window(text):
    """Parse START:STOP in ns."""
    start, _, stop = text.partition(":")
    return float(start), float(stop)


def schedule(text):
    """Parse COLUMNS[@NS],... into [(ns, columns)], the first at 0 ns."""
    entries = []
    for index, item in enumerate(text.split(",")):
        columns, _, time = item.partition("@")
        if (index == 0) != (time == ""):
            raise argparse.ArgumentTypeError(f"'{item}': only the first entry has no time, every later one has @NS")
        entries.append((int(time or 0), int(columns)))
    if not 1 <= len(entries) <= 3:
        raise argparse.ArgumentTypeError("give one to three entries")
    return entries


def corners(edges, args):
    """Return the sorted corner times in ns."""
    times = set()

    # Through the supply ramp and the reset release
    times.update(comb(0.0, args.supply_ns, args.supply_step))
    times.update(comb(args.reset_ns - 20.0, args.reset_ns + 20.0, args.supply_step))

    # Densely where the flip-flops and level shifters settle their power-up state, at no edge of
    # their own: a latch that resolved inside one 0.75 ns step stopped the ramp at ss_cold
    start, stop = args.latch_window
    times.update(comb(start, stop, args.latch_step))

    # End a step at each Icarus event, so that no output appears inside a step already taken
    times.update(time - COSIM_DELAY for time, _ in edges)

    # Densely where a read drives the PGA and SHA into their rails and back
    for start, stop in args.overload:
        times.update(comb(start, stop, args.latch_step))

    # Follow each analog line through its drive chain
    for time, pin in edges:
        if pin in DIGITAL_ONLY:
            continue
        offsets = comb(0.0, DRIVER_END, args.driver_step)
        for start, stop, step in LATE.get(pin, []):
            offsets += comb(start, stop, step)
        times.update(time + offset for offset in offsets)

    return sorted(round(time, 3) for time in times if 0.0 < time < args.stop_ns)


def write(path, times, args, edge_count, command):
    """Write the breakpoint source as a SPICE include."""
    points = [f"{time:g}n {0 if k % 2 == 0 else 1}m" for k, time in enumerate(times)]
    lines = ["* generated by tools/breakpoints.py, do not edit",
             f"* command: python3 tools/breakpoints.py {command}",
             f"* {len(times)} corners after {edge_count} sequencer edges, reset released at {args.reset_ns} ns,",
             "* COLUMNS " + ", ".join(f"{columns} from {time} ns" for time, columns in args.columns),
             "vbreak break 0 pwl(0 0"]
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    lines.append("+ )")
    lines.append("rbreak break 0 1meg")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="breakpoints", description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path, help="include to write, for example benches/ramp_breaks.inc")
    parser.add_argument("--reset-ns", type=int, required=True, help="RST_N release seen by the sequencer")
    parser.add_argument("--columns", required=True, type=schedule,
                        help="COLUMNS from t = 0 and up to two changes, as COLUMNS[@NS],..., for example 8,4@6007")
    parser.add_argument("--gain", type=int, default=3, help="GAIN code")
    parser.add_argument("--stop-ns", type=float, required=True, help="end of the transient")
    parser.add_argument("--supply-ns", type=float, default=1100.0, help="end of the supply ramp")
    parser.add_argument("--supply-step", type=float, default=5.0, help="corner spacing through the supply ramp, ns")
    parser.add_argument("--latch-window", type=window, default=(150.0, 900.0),
                        help="part of the supply ramp where the latches settle, START:STOP in ns")
    parser.add_argument("--latch-step", type=float, default=1.0, help="corner spacing through the latch window, ns")
    parser.add_argument("--driver-step", type=float, default=1.0, help="corner spacing through a driver chain, ns")
    parser.add_argument("--overload", type=window, action="append", default=[],
                        help="a period whose read overloads the PGA, START:STOP in ns, corners at the latch step")
    args = parser.parse_args(argv)

    edges = sequencer_edges(args, ROOT / "build" / "breakpoints")
    times = corners(edges, args)
    write(args.output, times, args, len(edges), " ".join(argv))
    print(f"breakpoints: wrote {args.output}: {len(times)} corners after {len(edges)} edges")
    return 0


if __name__ == "__main__":
    sys.exit(main())
