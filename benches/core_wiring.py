#!/usr/bin/env python3
"""Extracted wiring capacitance of the diode nodes DA and DB of the cmff core."""

import os
import re
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnum]?)f?$", re.IGNORECASE)


def farads(text):
    match = VALUE.match(text.strip())
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    number, prefix = match.groups()
    return float(number) * (1e6 if prefix.lower() == "meg" else SCALE[prefix.lower()])


def capacitors(text):
    """Every capacitor of a flat netlist as (node, node, farads)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"unreadable capacitor line {line!r}")
        value = fields[3].split("=", 1)[-1]
        found.append((fields[1].upper(), fields[2].upper(), farads(value)))
    return found


def wiring(found):
    """Total capacitance on DA and on DB, and the part between them, in fF."""
    if not found:
        raise ValueError("the netlist holds no capacitor, so it is no extraction")
    total = {"DA": 0.0, "DB": 0.0}
    between = 0.0
    for first, second, value in found:
        for node in total:
            if node in (first, second) and first != second:
                total[node] += value
        if {first, second} == {"DA", "DB"}:
            between += value
    return 1e15 * total["DA"], 1e15 * total["DB"], 1e15 * between


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        print(f"core_wiring: no netlist at {path}", file=sys.stderr)
        return 1
    try:
        da, db, between = wiring(capacitors(path.read_text()))
    except ValueError as error:
        print(f"core_wiring: {error}", file=sys.stderr)
        return 1
    print(f"da_wiring_ff = {da:.2f}")
    print(f"db_wiring_ff = {db:.2f}")
    print(f"wiring_ff = {max(da, db):.2f}")
    print(f"between_ff = {between:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
