#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted cell.

Magic extracts every finger of a drawn transistor as a device of its own,
so the drawn OTA simulates 359 PSP devices where its schematic has 26. This
merges devices that share their terminals, model and length into one device
with the summed width and junction geometry and ng set to the number of
fingers, merges parallel MIM units of one size into one instance with m,
and drops devices whose terminals all sit on one net (shorted dummies).
Every wire capacitance is kept as extracted.
"""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """Read a SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def spice(value):
    return f"{value:.6g}"


def parse_device(line):
    """Split an X line into name, nets, model and parameters."""
    fields = line.split()
    params = {}
    while "=" in fields[-1]:
        key, _, value = fields.pop().partition("=")
        params[key] = value
    params = dict(reversed(list(params.items())))
    return fields[0], fields[1:-1], fields[-1], params


def merge(lines):
    """Return the merged lines of one .subckt body and (devices in, devices out)."""
    out, groups, order = [], {}, []
    devices_in = 0
    for line in lines:
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        devices_in += 1
        name, nets, model, params = parse_device(line)

        # Drop shorted dummies
        if len(set(nets)) == 1:
            continue

        if MOS.match(model):
            drain, gate, source, body = nets
            key = ("mos", model, gate, body, tuple(sorted((drain, source))), params["l"])
            swapped = (drain, source) != tuple(sorted((drain, source)))
            values = {k: number(params.get(k, "0")) for k in SUMMED}
            if swapped:
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            fingers = int(params.get("ng", "1"))
        elif model == "cap_cmim":
            key = ("mim", model, tuple(nets), params["w"], params["l"])
            values, fingers = {}, int(params.get("m", "1"))
        else:
            out.append(line)
            continue

        if key not in groups:
            groups[key] = {"name": name, "nets": nets, "model": model, "params": params,
                           "values": dict.fromkeys(values, 0.0), "count": 0}
            order.append(key)
        group = groups[key]
        for k, value in values.items():
            group["values"][k] += value
        group["count"] += fingers

    # Write one device a group, in the order first seen
    for key in order:
        group = groups[key]
        if key[0] == "mos":
            drain, source = key[4]
            fields = [group["name"], drain, key[2], source, key[3], group["model"]]
            fields += [f"{k}={spice(group['values'][k])}" for k in SUMMED]
            fields += [f"l={key[5]}", f"ng={group['count']}"]
            fields += [f"{k}={v}" for k, v in group["params"].items() if k not in SUMMED + ("l", "ng")]
        else:
            fields = [group["name"], *group["nets"], group["model"], f"w={key[3]}", f"l={key[4]}"]
            if group["count"] > 1:
                fields.append(f"m={group['count']}")
        out.append(" ".join(fields))
    return out, devices_in, len(order)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args()

    text = args.extracted.read_text().replace("\n+", " ")
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        sys.exit(f"merge_fingers: {args.extracted} must hold exactly one .subckt")

    body, devices_in, devices_out = merge(lines[starts[0] + 1:ends[0]])
    merged = lines[:starts[0] + 1] + body + lines[ends[0]:]
    if merged[0].startswith("*"):
        merged[0] = f"{merged[0]}, parallel fingers merged by tools/merge_fingers.py"
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text("\n".join(merged) + "\n")
    print(f"merge_fingers: {args.extracted.name}: {devices_in} devices into {devices_out}, wrote {args.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
