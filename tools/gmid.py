#!/usr/bin/env python3
"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos."""

import argparse
import os
import pathlib
import shutil
import signal
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NGSPICE_DIR = pathlib.Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = NGSPICE_DIR / "models" / "cornerMOShv.lib"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss_hot": ("mos_ss", 70.0),
    "ss_cold": ("mos_ss", -5.0),
    "ff_cold": ("mos_ff", -5.0),
}
LENGTHS = {"nmos": [0.45, 0.6, 1.0, 2.0, 4.0], "pmos": [0.4, 0.5, 1.0, 2.0, 4.0]}
VDS = [0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.5]
WIDTH_UM = 10.0
VGS_STEP = 0.01
VGS_MAX = 3.3
COLUMNS = ["L_um", "VDS", "VGS", "ID_W_A_um", "gm_ID", "gm_gds", "fT_Hz", "vth", "vdsat"]


def device_name(kind, i, j):
    return f"m{kind[0]}_{i}_{j}"


def deck(kind, corner, data_file):
    lib, temp = CORNERS[corner]
    sign = 1.0 if kind == "nmos" else -1.0
    lines = [f"* gm/ID sweep {kind} {corner}",
             f".lib {MODELS} {lib}",
             f".temp {temp}",
             f"vg g 0 0"]
    probes = []
    for i, length in enumerate(LENGTHS[kind]):
        for j, vds in enumerate(VDS):
            name = device_name(kind, i, j)
            lines.append(f"v{name} d{name} 0 {sign * vds}")
            lines.append(f"x{name} d{name} g 0 0 sg13_hv_{kind} w={WIDTH_UM}u l={length}u")
            inner = f"@n.x{name}.nsg13_hv_{kind}"
            probes += [f"{inner}[{p}]" for p in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss")]
    lines.append(".control")
    lines.append("save " + " ".join(probes))
    lines.append(f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    # write in chunks to keep ngspice's line length sane
    for start in range(0, len(probes), 32):
        chunk = " ".join(probes[start:start + 32])
        lines.append(f"wrdata {data_file}.{start // 32} {chunk}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", probes


def read_chunks(data_file, count):
    columns = {}
    for index in range(count):
        path = pathlib.Path(f"{data_file}.{index}")
        with path.open() as handle:
            header = handle.readline().split()
        values = np.loadtxt(path, skiprows=1, ndmin=2)
        for k, name in enumerate(header):
            columns[name] = values[:, k]
    return columns


def table(kind, corner, work):
    data_file = work / f"{kind}_{corner}.dat"
    text, probes = deck(kind, corner, data_file.name)
    deck_file = work / f"{kind}_{corner}.sp"
    deck_file.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=work,
                            capture_output=True, text=True)
    (work / f"{kind}_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed for {kind} {corner}, see {work}")
    chunks = (len(probes) + 31) // 32
    columns = read_chunks(data_file, chunks)
    scale = np.abs(next(v for k, v in columns.items() if not k.startswith("@")))

    rows = []
    for i, length in enumerate(LENGTHS[kind]):
        for j, vds in enumerate(VDS):
            inner = f"@n.x{device_name(kind, i, j)}.nsg13_hv_{kind}"
            ids = np.abs(columns[f"{inner}[ids]"])
            gm = np.abs(columns[f"{inner}[gm]"])
            gds = np.abs(columns[f"{inner}[gds]"])
            cgg = np.abs(columns[f"{inner}[cgg]"]) + np.abs(columns[f"{inner}[cgsol]"]) \
                + np.abs(columns[f"{inner}[cgdol]"])
            vth = np.abs(columns[f"{inner}[vth]"])
            vdsat = np.abs(columns[f"{inner}[vdss]"])
            keep = ids > 1e-12
            block = np.column_stack([
                np.full(keep.sum(), length), np.full(keep.sum(), vds), scale[keep],
                ids[keep] / WIDTH_UM, gm[keep] / ids[keep], gm[keep] / gds[keep],
                gm[keep] / (2 * np.pi * cgg[keep]), vth[keep], vdsat[keep]])
            rows.append(block)
    return np.vstack(rows)


def write_spiceinit(work):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {NGSPICE_DIR / 'osdi' / name}" for name in OSDI]
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")


def load(kind, corner, out=None):
    path = pathlib.Path(out or ROOT / "build" / "gmid") / f"{kind}_{corner}.csv"
    return np.genfromtxt(path, delimiter=",", names=True)


def lookup(kind, corner, length, vds, gm_id, current, out=None):
    """Width and small-signal figures for a device at gm/ID, on the strong side of the peak."""
    data = load(kind, corner, out)
    rows = data[(np.abs(data["L_um"] - length) < 1e-6) & (np.abs(data["VDS"] - vds) < 1e-6)]
    if rows.size == 0:
        raise ValueError(f"no table rows for {kind} L={length} VDS={vds} at {corner}")
    rows = rows[rows["VGS"] >= rows["VGS"][np.argmax(rows["gm_ID"])]]
    order = np.argsort(rows["gm_ID"])
    pick = lambda column: float(np.interp(gm_id, rows["gm_ID"][order], rows[column][order]))
    width = current / pick("ID_W_A_um")
    gm = gm_id * current
    return {"W_um": width, "VGS": pick("VGS"), "gm_mS": gm * 1e3, "gm_gds": pick("gm_gds"),
            "gds_uS": gm / pick("gm_gds") * 1e6, "fT_MHz": pick("fT_Hz") / 1e6,
            "Cgg_fF": gm / (2 * np.pi * pick("fT_Hz")) * 1e15, "vdsat": pick("vdsat")}


def density(kind, corner, length, vds, current_per_um, out=None):
    """gm/ID and VGS of a device of fixed width at another corner."""
    data = load(kind, corner, out)
    rows = data[(np.abs(data["L_um"] - length) < 1e-6) & (np.abs(data["VDS"] - vds) < 1e-6)]
    order = np.argsort(rows["ID_W_A_um"])
    pick = lambda column: float(np.interp(np.log(current_per_um), np.log(rows["ID_W_A_um"][order]),
                                          rows[column][order]))
    return {"gm_ID": pick("gm_ID"), "VGS": pick("VGS"), "gm_gds": pick("gm_gds"),
            "fT_MHz": pick("fT_Hz") / 1e6}


def size_command(argv):
    parser = argparse.ArgumentParser(prog="gmid.py size", description=lookup.__doc__)
    parser.add_argument("kind", choices=["nmos", "pmos"])
    parser.add_argument("length", type=float, help="L in um")
    parser.add_argument("vds", type=float)
    parser.add_argument("gm_id", type=float)
    parser.add_argument("current", type=float, help="drain current in A")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    args = parser.parse_args(argv)
    figures = lookup(args.kind, args.corner, args.length, args.vds, args.gm_id, args.current)
    print(f"{args.kind} L={args.length}u VDS={args.vds} gm/ID={args.gm_id} I={args.current:g} at {args.corner}:")
    print("  " + "  ".join(f"{key}={value:.4g}" for key, value in figures.items()))
    per_um = args.current / figures["W_um"]
    for corner in CORNERS:
        if corner != args.corner:
            other = density(args.kind, corner, args.length, args.vds, per_um)
            print(f"  same W at {corner}: " + "  ".join(f"{key}={value:.4g}" for key, value in other.items()))


def main():
    signal.signal(signal.SIGPIPE, signal.SIG_DFL)
    if len(sys.argv) > 1 and sys.argv[1] == "size":
        size_command(sys.argv[2:])
        return
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args()
    if shutil.which("ngspice") is None:
        sys.exit("gmid: ngspice not found on PATH")
    if not MODELS.exists():
        sys.exit(f"gmid: no model library at {MODELS}")

    out = pathlib.Path(args.out)
    work = out / "work"
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work)

    for corner in args.corner or list(CORNERS):
        for kind in ("nmos", "pmos"):
            print(f"gmid: {kind} at {corner} ...", flush=True)
            rows = table(kind, corner, work)
            path = out / f"{kind}_{corner}.csv"
            np.savetxt(path, rows, delimiter=",", header=",".join(COLUMNS), comments="",
                       fmt=["%.2f", "%.2f", "%.3f", "%.5e", "%.4f", "%.2f", "%.4e", "%.4f", "%.4f"])
            print(f"gmid: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}"
                  f" ({len(rows)} rows)", flush=True)


if __name__ == "__main__":
    main()
