#!/usr/bin/env python3
"""CMRR and common-mode current at one output against frequency, for the datasheet's plot.

Runs the rejection bench at tt on the extracted core in both ranges, on the
matched part and on one mismatch sample with its searched code, and draws
doc/rejection.png from the curves that each run writes.
"""

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/rejection.toml"
OUT = ROOT / "build" / "rejection"
RANGES = (("0", "low power"), ("1", "high speed"))
FIGURES = ("trim_code", "cmrr_100k_db", "cmrr_1meg_db", "cmrr_10meg_db", "second_pole_mhz")


def read_curve(path, code="searched"):
    """Frequency, CMRR and common-mode fraction at OUTA of one run, for the searched code or midscale."""
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["code", "held", "frequency_hz", "cmrr_db", "cm_outa"]:
            raise ValueError(f"{path}: unexpected columns {reader.fieldnames}")
        for row in reader:
            if row["code"] == code:
                rows.append((float(row["frequency_hz"]), float(row["cmrr_db"]), float(row["cm_outa"])))
    if len(rows) < 2:
        raise ValueError(f"{path}: no {code} curve")
    return rows


def read_figures(path):
    """The figures that the bench printed in its command log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            found[name] = float(value)
            if not math.isfinite(found[name]):
                raise ValueError(f"{path}: {name} is {value}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def simulate(out, samples, jobs):
    command = ["signoff", "sim", CONFIG, "rejection", "--corner", "tt", "--at", "hs=0,1",
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), file=sys.stderr)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        print(done.stdout + done.stderr, file=sys.stderr)
        raise RuntimeError("the rejection bench failed")


def folder(out, hs, sample=None):
    name = f"tt_hs_{float(hs)}" + (f"_sample_{sample}" if sample else "")
    return out / "spec" / "rejection" / name


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.6), dpi=100, sharex=True)
    for label, rows in curves.items():
        frequency = [row[0] for row in rows]
        upper.semilogx(frequency, [row[1] for row in rows], label=label)
        lower.semilogx(frequency, [row[2] for row in rows], label=label)
    upper.axhline(40, color="black", linewidth=0.8)
    upper.set_ylabel("CMRR (dB)")
    upper.legend(fontsize=7)
    lower.set_ylabel("common mode at OUTA")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sample", type=int, default=6, help="the mismatch sample to show")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report-only", action="store_true", help="read the last runs again")
    args = parser.parse_args(argv)
    matched = OUT / "matched"
    sampled = OUT / "samples"
    curves = {}
    try:
        if not args.report_only:
            simulate(matched, 0, args.jobs)
            simulate(sampled, args.sample, args.jobs)
        for hs, name in RANGES:
            for where, sample, label in ((matched, None, "matched part"),
                                         (sampled, args.sample, f"sample {args.sample}")):
                run = folder(where, hs, sample)
                found = read_figures(run / "command.log")
                curves[f"{label}, {name}, code {int(found['trim_code'])}"] = read_curve(run / "rejection.csv")
                print(f"{label}, {name}: " + ", ".join(f"{key} {found[key]:.4g}" for key in FIGURES))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"rejection: {error}", file=sys.stderr)
        return 1
    plot(curves, ROOT / "doc" / "rejection.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
