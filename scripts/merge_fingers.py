#!/usr/bin/env python3
# =============================================================================
# merge_fingers.py  parallel fingers of an extracted netlist as one device
# =============================================================================
# Magic writes each finger of the core as its own transistor, about 600 in
# all, and ngspice then needs over 1 GB for every copy of the core. Fingers
# with the same model, gate, bulk, length and finger width between the same
# two nets become one device with nf fingers. Fingers whose four terminals sit
# on one net are dummies and carry no current, so they are dropped. Every
# parasitic capacitor is kept as written.

import argparse
import re
import sys
from pathlib import Path


class MergeError(Exception):
    pass


DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$", re.IGNORECASE)
PARAMS = ("ad", "pd", "as", "ps", "w", "l")


def number(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([kKmMuUnN]?)", text)
    if not match:
        raise MergeError(f"{where}: can't read '{text}' as a number")
    scale = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9}[match.group(2).lower()]
    return float(match.group(1)) * scale


def parse_device(line, where):
    match = DEVICE.match(line)
    if not match:
        raise MergeError(f"{where}: not a transistor line of the kit: {line.strip()}")
    drain, gate, source, bulk, model, rest = match.groups()
    values = {}
    for token in rest.split():
        if "=" not in token:
            raise MergeError(f"{where}: stray token '{token}'")
        key, value = token.split("=", 1)
        values[key.lower()] = number(value, where)
    missing = [key for key in PARAMS if key not in values]
    if missing:
        raise MergeError(f"{where}: no {', '.join(missing)}")
    extra = sorted(set(values) - set(PARAMS))
    if extra:
        raise MergeError(f"{where}: unexpected parameters {', '.join(extra)}")
    return {"d": drain, "g": gate, "s": source, "b": bulk, "model": model.lower(), **values}


def merge(text):
    """Merged netlist text, and (fingers read, devices written, dummies dropped)."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MergeError("the netlist must hold exactly one subcircuit")

    groups, order, others = {}, [], []
    fingers = dummies = 0
    for number_, line in enumerate(lines[starts[0] + 1:ends[0]], start=starts[0] + 2):
        where = f"line {number_}"
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise MergeError(f"{where}: continuation lines are not expected")
        if line[0] in "Cc":
            if len(line.split()) != 4:
                raise MergeError(f"{where}: a capacitor needs two nets and a value")
            others.append(line)
            continue
        if line[0] not in "Xx":
            raise MergeError(f"{where}: unexpected element: {line.strip()}")
        device = parse_device(line, where)
        fingers += 1
        if len({device["d"], device["g"], device["s"], device["b"]}) == 1:
            dummies += 1
            continue
        ends_ = tuple(sorted((device["d"], device["s"])))
        key = (device["model"], ends_, device["g"], device["b"], round(device["l"], 6), round(device["w"], 6))
        if device["d"] != ends_[0]:
            device["ad"], device["as"] = device["as"], device["ad"]
            device["pd"], device["ps"] = device["ps"], device["pd"]
        if key not in groups:
            groups[key] = {"nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        group["nf"] += 1
        for name in ("ad", "as", "pd", "ps"):
            group[name] += device[name]

    if not groups:
        raise MergeError("no transistors in the subcircuit")
    out = lines[:starts[0] + 1]
    for index, key in enumerate(order):
        model, (drain, source), gate, bulk, length, width = key
        group = groups[key]
        out.append(f"X{index} {drain} {gate} {source} {bulk} {model} w={width * group['nf']:.6g} l={length:.6g} "
                   f"nf={group['nf']} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    out += others
    out += lines[ends[0]:]
    return "\n".join(out) + "\n", (fingers, len(order), dummies)


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    try:
        text, (fingers, devices, dummies) = merge(args.extracted.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"{args.output}: {fingers} fingers as {devices} devices, {dummies} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
