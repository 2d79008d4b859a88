# Model bench: block runs, fitted parameters, model and transistor ramps

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import fit, icarus, params, schedule  # noqa: E402
from model.params import ModelError  # noqa: E402

INCLUDE = re.compile(r"^(\.include\s+)(ip/|benches/)(\S+)\s*$", re.IGNORECASE)
LEVELS = 4096
NOMINAL_GAIN = 2.0


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the bench runs under signoff")
    return value


def number(name):
    value = environment(name)
    try:
        return float(value)
    except ValueError:
        raise ModelError(f"{name} is not a number: {value!r}") from None


def prepare(deck, folder, header, netlist, settings=None):
    """Copy a deck into the run folder with signoff's header and cells, project paths made whole."""
    lines = (ROOT / deck).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            line = f"{match.group(1)}{ROOT}/{match.group(2)}{match.group(3)}"
        line = line.replace("$PDK_ROOT", pdk)
        for name, value in (settings or {}).items():
            if line.startswith(f".param {name}="):
                line = f".param {name}={value:.9g}"
        out.append(line)
    path = folder / Path(deck).name
    path.write_text("\n".join(out) + "\n")
    return path


def simulate(deck, folder):
    """Run one deck with ngspice in batch mode, one thread, and return its log."""
    name = deck.stem
    print(f"model: running {deck.name}", flush=True)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error|simulation\(s\) aborted|Timestep too small", log,
                                           re.IGNORECASE | re.MULTILINE):
        raise ModelError(f"{deck.name} failed (exit {result.returncode}), see {name}.log:\n{log[-1500:]}")
    print(f"model: {deck.name} done in {time.monotonic() - started:.0f} s", flush=True)
    return log


def figure(log, name):
    match = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise ModelError(f"the log prints no {name}")
    return float(match[-1])


RAMP_CURRENT = 0.1e-6            # photocurrent of the pixel whose held level gives the lag
SAMPLE_AT = 5e-6                  # its hold's bottom-plate switch opens here


def pixel_swing(values, read, current, following):
    """Pixel output swing of a read, by the model's own pixel and column equations."""
    signal_time, reference_time = schedule.integration_times(read)
    lag = values["tau_col"]
    dark = values["i_dark"]
    signal = fit.reset_charge(values, current) + (current + dark) * (signal_time - lag) * 1e12
    reference = fit.reset_charge(values, following) + (following + dark) * (reference_time - lag) * 1e12
    return float(fit.follower_level(values, fit.pixel_node(values, reference))
                 - fit.follower_level(values, fit.pixel_node(values, signal)))


def pixel_parameters(folder, header, netlist):
    """Follower, photodiode, reset drop, clamps and column lag from the pixel's own runs."""
    # A light that takes the node 0.8 V down in the 8 us after the release covers the ramp's range
    top_current = 0.5e-6
    deck = prepare("benches/model_pixel.sp", folder, header, netlist,
                   {"light_level": top_current / schedule.RESPONSIVITY,
                    "light_ramp": RAMP_CURRENT / schedule.RESPONSIVITY})
    log = simulate(deck, folder)
    values = {"responsivity": schedule.RESPONSIVITY, "v_clamp": figure(log, "v_clamp"),
              "v_reference_floor": figure(log, "v_reference_floor")}

    # Reset level and dark current of the dark pixel, then the lit pixel's discharge, both from the
    # release at 1 us
    release = 1.0005e-6
    transient = fit.read_table(folder / "pixel_tran.txt", 9)
    v_dark, drift = fit.dark_drift(transient[:, 0], transient[:, 3], release)
    values.update(fit.discharge(transient[:, 0], transient[:, 1], top_current, release, v_dark))
    values["i_dark"] = drift * 1e-12 / values["pd1"]

    sweep = fit.read_table(folder / "follower_dc.txt", 2)
    values.update(fit.follower(sweep[:, 0], sweep[:, 1], values["v_reset"] - 0.8, values["v_reset"] + 0.02))

    # Lag of the held level: the lit and dark holds open at 5 us and are read 300 ns later
    time = transient[:, 0]
    held = [float(np.interp(SAMPLE_AT + 300e-9, time, transient[:, column])) for column in (8, 7)]
    values["tau_col"] = fit.sample_lag(time, transient[:, 4], transient[:, 3], *held, values, SAMPLE_AT)
    return values


# Points of the chain's block run after its first line: (gain code, column swing, reference shift)
CHAIN = [(0, 0.4, 0.0), (0, 1.5, 0.0), (1, 0.2, 0.0), (1, 0.75, 0.0), (2, 0.1333, 0.0), (2, 0.5, 0.0),
         (3, 0.1, 0.0), (3, 0.3, 0.0), (3, 0.47, 0.0), (3, 0.51, 0.0), (3, 0.2, -0.05)]
SETTLE_LINE = 9                   # the 0.47 V step at gain code 3, near full scale


def chain_parameters(folder, header, netlist, column_reference, span):
    """PGA gains, pedestal, offset and compression, SHA gain and offset, settling time constants."""
    points = [CHAIN[0]] + CHAIN
    write_chain_sources(folder, column_reference, points)
    deck = prepare("benches/model_chain.sp", folder, header, netlist, {"col_ref": column_reference})
    simulate(deck, folder)
    wave = fit.read_table(folder / "chain_wave.txt", 4)
    time = wave[:, 0]
    tick = schedule.TICK
    pga_end = [schedule.row_start(n) + (schedule.DUMP_TICKS + 19) * tick - 1e-9 for n in range(1, len(points))]
    samples = [instant + 5e-9 for instant in schedule.sample_instants(len(points))[1:]]
    pga = np.interp(pga_end, time, wave[:, 2])
    out = np.interp(samples, time, wave[:, 1])
    codes, swings, levels = map(np.array, zip(*CHAIN))
    with open(folder / "chain.csv", "w") as stream:
        stream.write("code swing level pga out\n")
        for row in zip(codes, swings, levels, pga, out):
            stream.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    values = fit.chain(codes, swings, pga, out, span, levels)

    # Settling of the step near full scale: P2 from tick 492 of its line, P1 from tick 505
    start = schedule.row_start(SETTLE_LINE + 1)
    p2 = start + (schedule.DUMP_TICKS + 7) * tick
    p1 = start + (schedule.DUMP_TICKS + schedule.PERIOD_TICKS) * tick
    values["tau_pga"] = fit.time_constant(time, wave[:, 2], p2, p2 + 12 * tick - 1.5e-9, 0.5e-3)
    values["tau_sha"] = fit.time_constant(time, wave[:, 3], p1, p1 + 6 * tick - 1.5e-9, 1e-3)
    return values


def phase_sources(events, lines):
    """Bench sources of the dump, PGA, SHA and pointer lines, 50 Ohm each."""
    def source(name, line, high, **options):
        text = schedule.pwl(*schedule.transitions(events, line), high, **options)
        lines.append(f"v{name} {name}_s 0 {text}")
        lines.append(f"r{name} {name}_s {name} 50")

    late = schedule.SAMPLE_LAG
    source("shs", "shs", "vdd", late=late)
    source("shr", "shr", "vdd", late=late)
    source("shb", "shb", "vdd")
    source("cbias", "cbias", "vdd")
    source("p1", "p1", "vdd")
    source("p1b", "p1", "vdd", invert=True)
    source("p1e", "p1", "vdd", early=1e-9)
    source("p1eb", "p1", "vdd", invert=True, early=1e-9)
    source("p2", "p2", "vdd")
    source("p2b", "p2", "vdd", invert=True)
    source("p2e", "p2", "vdd", early=1e-9)
    source("p2eb", "p2", "vdd", invert=True, early=1e-9)
    source("clk", "col_clk", "vddd")
    source("selin", "sel_in", "vddd")
    source("clrn", "col_clr", "vddd", invert=True)
    return source


def steps(values, at):
    """PWL text of a level that takes each value from its instant on, with 1 ns steps."""
    parts = [f"0 {values[0]:.9g}"]
    for index in range(1, len(values)):
        parts.append(f"{at[index] * 1e9:.4f}n {values[index - 1]:.9g}")
        parts.append(f"{(at[index] + 1e-9) * 1e9:.4f}n {values[index]:.9g}")
    return "pwl(" + " ".join(parts) + ")"


def write_chain_sources(folder, column_reference, points):
    """Phases, gain code and column input of the chain's block run, one point a line."""
    count = len(points)
    events = schedule.events(count)
    lines = ["* written by model.bench from model.schedule",
             f".csparam t_stop={schedule.stop_time(count):.9g}"]
    phase_sources(events, lines)

    # Column input: the swing from the line's start to 20 ns after SHS opens, the shift all line
    starts = [schedule.row_start(n) + 0.5 * schedule.TICK for n in range(count)]
    codes, swings, levels = zip(*points)
    lines.append(f"vswing swing 0 {steps(swings, starts)}")
    lines.append(f"vlevel level 0 {steps(levels, starts)}")
    window = ["0 0"]
    for start in starts:
        end = start + schedule.SIGNAL_END + 20e-9
        window += [f"{start * 1e9:.4f}n 0", f"{(start + 1e-9) * 1e9:.4f}n 1",
                   f"{end * 1e9:.4f}n 1", f"{(end + 1e-9) * 1e9:.4f}n 0"]
    lines.append(f"vshs_l shs_l 0 pwl({' '.join(window)})")

    # Gain code of each line, changed 100 ns into its dump while the PGA is in reset
    changes = [schedule.row_start(n) + 100e-9 for n in range(count)]
    for name, below in (("en1", 3), ("en2", 2), ("en6", 1)):
        on = [3.3 if code < below else 0.0 for code in codes]
        lines.append(f"v{name} {name} 0 {steps(on, changes)}")
        lines.append(f"v{name}b {name}b 0 {steps([3.3 - level for level in on], changes)}")
    (folder / "model_chain_sources.inc").write_text("\n".join(lines) + "\n")


def write_sources(folder, column_reference, currents):
    """Phases, pointer lines and lights of the transistor ramp, and the model's copies of them."""
    count = schedule.rows()
    events = schedule.events(count)
    lines = ["* written by model.bench from model.schedule",
             f".param col_ref={column_reference:.9g}",
             f".csparam t_stop={schedule.stop_time(count):.9g}"]
    source = phase_sources(events, lines)
    for row in range(schedule.ROWS):
        source(f"rstb{row}", f"rst{row}", "vdd", invert=True)
        source(f"row{row}", f"row{row}", "vdd")

    changes = schedule.light_changes(currents)
    for row in range(schedule.ROWS):
        points, level = ["0 0"], 0.0
        for when, light_row, light in changes:
            if light_row != row:
                continue
            points.append(f"{when * 1e9:.4f}n {level:.9g}")
            points.append(f"{(when + 1e-9) * 1e9:.4f}n {light:.9g}")
            level = light
        lines.append(f"vlight{row} light{row} 0 pwl({' '.join(points)})")
    (folder / "model_sources.inc").write_text("\n".join(lines) + "\n")

    (folder / "model_events.txt").write_text(
        "".join(f"{when * 1e9:.4f} {line} {level}\n" for when, line, level in events))
    (folder / "model_light.txt").write_text(
        "".join(f"{(when + 0.5e-9) * 1e9:.4f} {row} {light:.9g}\n" for when, row, light in changes))


def transistor_ramp(folder, header, netlist, column_reference, currents):
    """Differential output at each read's ADC sample, through the transistors."""
    write_sources(folder, column_reference, currents)
    deck = prepare("benches/model_ramp.sp", folder, header, netlist)
    simulate(deck, folder)
    wave = fit.read_table(folder / "ramp_wave.txt", 8)
    return np.interp(np.array(schedule.read_instants()) + 5e-9, wave[:, 0], wave[:, 1])


def model_ramp(folder, values):
    """Differential output and held column swing at each read's ADC sample, through the model."""
    vvp = icarus.compile_bench(ROOT / "model" / "ramp_tb.sv", "ramp_tb", folder / "ramp_tb.vvp")
    text = icarus.simulate(vvp, values, [f"+events={folder / 'model_events.txt'}",
                                         f"+light={folder / 'model_light.txt'}"], log=folder / "model_ramp.log")
    samples = {}
    held = []
    for line in text.splitlines():
        parts = line.split()
        if parts[:1] == ["sample"]:
            samples[round(float(parts[1]), 1)] = float(parts[2])
        elif parts[:1] == ["held"]:
            held.append(float(parts[2]))
    outputs = []
    for instant in schedule.read_instants():
        key = round(instant * 1e9, 1)
        if key not in samples:
            raise ModelError(f"the model gave no sample at {key} ns")
        outputs.append(samples[key])
    if len(held) != schedule.rows():
        raise ModelError(f"the model held {len(held)} column pairs, expected {schedule.rows()}")
    return np.array(outputs), np.array(held[1:])


def code_error(outputs, swings, span):
    """Largest |code - 4096 G swing / (REFT - REFB)| over the reads, unclipped codes."""
    codes = np.floor((outputs + span) / (2 * span) * LEVELS)
    expected = LEVELS * NOMINAL_GAIN * swings / span
    return float(np.max(np.abs(codes - expected)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.bench", description=__doc__)
    parser.parse_args(argv)
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    reft, refb = number("SIGNOFF_REFT"), number("SIGNOFF_REFB")
    span = reft - refb
    if not span > 0:
        raise ModelError(f"REFT - REFB is {span:g} V")

    # Fit the blocks
    values = pixel_parameters(folder, header, netlist)
    column_reference = float(fit.follower_level(values, values["v_reset"]))
    values.update(chain_parameters(folder, header, netlist, column_reference, span))
    values["reft"], values["refb"] = reft, refb
    params.write(folder / "params.txt", values, [
        f"model parameters fitted by model.bench at {os.environ.get('SIGNOFF_CORNER', '?')}",
        f"from the block runs in {folder}"])
    for name in params.NAMES:
        print(f"model: {name} = {values[name]:.6g}")

    # Run both ramps over the same lights and compare
    currents = schedule.currents(lambda read, current, following: pixel_swing(values, read, current, following))
    transistors = transistor_ramp(folder, header, netlist, column_reference, currents)
    model_out, swings = model_ramp(folder, values)
    error = model_out - transistors
    with open(folder / "agreement.csv", "w") as stream:
        stream.write("read transistor_v model_v error_mv swing_v\n")
        for index, (a, b, c, d) in enumerate(zip(transistors, model_out, error, swings)):
            stream.write(f"{index} {a:.6f} {b:.6f} {c * 1e3:.4f} {d:.6f}\n")
    worst = int(np.argmax(np.abs(error)))
    print(f"model: worst read {worst} of {len(error)}: transistors {transistors[worst]:.5f} V, "
          f"model {model_out[worst]:.5f} V")

    # Total CPU of the bench and its children, for the CPU report
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    seconds = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    (folder / "run.log").write_text(f"model bench: ngspice, Icarus and Python\nTotal CPU time (seconds) = {seconds:.3f}\n")

    print(f"sha_gain = {values['sha_gain']:.6f}")
    print(f"pga_gain_code3 = {values['pga_gain3']:.6f}")
    print(f"model_code_error_lsb = {code_error(model_out, swings, span):.3f}")
    print(f"max_error_mv = {float(np.max(np.abs(error))) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
