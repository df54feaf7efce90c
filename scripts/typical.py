#!/usr/bin/env python3
"""Runs the main benches of Loumir at one corner in both ranges and prints the rows as a table."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["ac", "impedance", "loop", "well", "idd", "tran", "startup", "trim"]
RANGES = ("0", "1")
PRINTED = re.compile(r"^(\w+) (\S+) hs=([01])(?:\.0)?: (.*)$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        return "reported"
    text = f"{' and '.join(parts)} {row.get('unit', '')}".strip()
    return text + (" (stretch)" if row.get("stretch") else "")


def read_figures(text, bench):
    """Figures that signoff sim printed for one bench, as (bench.name, hs) -> value."""
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        for item in match.group(4).split(", "):
            name, _, value = item.partition("=")
            if NUMBER.match(value):
                figures[(f"{bench}.{name}", match.group(3))] = float(value)
    if not all(any(hs == found for _, found in figures) for hs in RANGES):
        raise ValueError(f"signoff sim printed no figures of {bench} for both ranges")
    return figures


def ranges(row):
    hs = row.get("at", {}).get("hs", [0, 1])
    return [str(value) for value in (hs if isinstance(hs, list) else [hs])]


def table(rows, figures, view):
    lines = ["| Row | Limit | Low power | High speed | View |", "|---|---|---|---|---|"]
    for row in rows:
        cells = [f"{figures[(row['figure'], hs)]:.4g}" if (row["figure"], hs) in figures and hs in ranges(row)
                 else "" for hs in RANGES]
        if any(cells):
            lines.append(f"| {row['name']} | {limit_text(row)} | {cells[0]} | {cells[1]} | {view} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    rows = tomllib.loads((ROOT / "signoff" / "loumir.limits.toml").read_text())["spec"]
    figures = {}
    for bench in BENCHES:
        # the sweep over both ranges reports rows of one range as missed in the other, so
        # the exit status is not read and every figure must be printed instead
        command = ["signoff", "sim", "signoff/loumir.toml", bench, "--corner", args.corner,
                   "--samples", "0", "--at", "hs=0,1"]
        print(" ".join(command), file=sys.stderr)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        try:
            figures.update(read_figures(done.stdout, bench))
        except ValueError as error:
            print(done.stdout + done.stderr, file=sys.stderr)
            print(f"typical: {error}", file=sys.stderr)
            return 1
    print(f"Loumir at {args.corner}, no mismatch, extracted core with the other blocks as schematics")
    print(table(rows, figures, "extracted core"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
