#!/usr/bin/env python3
"""Output compliance from the sweeps of benches/compliance.sp.

Each case's range is the span around VDD/2 in which both output currents stay
within 1 % of I_B of their values at VDD/2.
"""

import os
import sys
from pathlib import Path

CASES = ("1", "0", "-1")
BAND = 0.01


def read_sweep(path):
    """Rows of output voltage (the sweep scale), both output currents and I_B; every line must read."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ValueError(f"{path}: unreadable line '{line.strip()}'")
        rows.append(tuple(float(field) for field in fields))
    if len(rows) < 10:
        raise ValueError(f"{path}: {len(rows)} points")
    voltages = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise ValueError(f"{path}: the output voltage does not rise along the sweep")
    return rows


def span(rows, centre):
    """Lowest and highest output voltage of the contiguous range around centre."""
    if not rows[0][0] <= centre <= rows[-1][0]:
        raise ValueError(f"the sweep from {rows[0][0]} to {rows[-1][0]} V misses {centre} V")
    middle = min(range(len(rows)), key=lambda index: abs(rows[index][0] - centre))
    reference_a, reference_b, bias = rows[middle][1], rows[middle][2], rows[middle][3]
    if bias <= 0:
        raise ValueError(f"I_B of {bias} A is not positive")

    def inside(row):
        return abs(row[1] - reference_a) <= BAND * bias and abs(row[2] - reference_b) <= BAND * bias

    low = middle
    while low > 0 and inside(rows[low - 1]):
        low -= 1
    high = middle
    while high < len(rows) - 1 and inside(rows[high + 1]):
        high += 1
    return rows[low][0], rows[high][0]


def figures(folder, vdd):
    spans = [span(read_sweep(Path(folder) / f"compliance_{case}"), vdd / 2) for case in CASES]
    low = max(edge for edge, _ in spans)
    high = min(edge for _, edge in spans)
    return {"compliance_low_v": low, "compliance_high_v": high, "compliance_headroom_v": vdd - high}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        print("compliance: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    try:
        result = figures(folder, float(vdd))
    except (OSError, ValueError) as error:
        print(f"compliance: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
