#!/usr/bin/env python3
"""The 200-sample trim run of Loumir at two points, with every sample's code and CMRR and a histogram."""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POINTS = [("tt", "0"), ("ff_125_3v6", "1")]
FIGURES = ("trim_code", "cmrr_db", "cmrr_untrimmed_db")
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_sample(path):
    """The search's code and the trimmed and untrimmed CMRR from one sample's command log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if match and match.group(1) in FIGURES:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def residual_pct(cmrr_db):
    """Common-mode-to-differential gain left, in percent of the differential gain."""
    return 100 * 10 ** (-cmrr_db / 20)


def summary(samples):
    worst = min(samples, key=lambda sample: sample["cmrr_db"])
    residuals = [residual_pct(sample["cmrr_db"]) for sample in samples]
    untrimmed = [residual_pct(sample["cmrr_untrimmed_db"]) for sample in samples]
    rms = math.sqrt(sum(value ** 2 for value in residuals) / len(residuals))
    rms_untrimmed = math.sqrt(sum(value ** 2 for value in untrimmed) / len(untrimmed))
    return {"worst_cmrr_db": worst["cmrr_db"], "worst_sample": worst["sample"],
            "rms_residual_pct": rms, "rms_untrimmed_pct": rms_untrimmed,
            "codes": (min(s["trim_code"] for s in samples), max(s["trim_code"] for s in samples))}


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    bins = [40 + step for step in range(0, 41)]
    for (corner, hs), samples in results.items():
        label = f"{corner}, {'high speed' if hs == '1' else 'low power'}"
        axes.hist([min(sample["cmrr_db"], 80) for sample in samples], bins=bins, histtype="step", label=label)
    axes.axvline(40, color="black", linewidth=0.8)
    axes.set_xlabel("CMRR at 100 kHz with the held code (dB)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    results = {}
    for corner, hs in POINTS:
        out = ROOT / "build" / "mc" / f"{corner}_hs{hs}"
        command = ["signoff", "sim", "signoff/loumir.toml", "trim", "--corner", corner, "--samples",
                   str(args.samples), "--at", f"hs={hs}", "-j", str(args.jobs), "--out", str(out)]
        print(" ".join(command), file=sys.stderr)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            print(done.stdout + done.stderr, file=sys.stderr)
            return 1
        samples = []
        for number in range(1, args.samples + 1):
            folder = out / "spec" / "trim" / f"{corner}_hs_{float(hs)}_sample_{number}"
            samples.append({"sample": number, **read_sample(folder / "command.log")})
        results[(corner, hs)] = samples

    with open(ROOT / "doc" / "mc_samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "hs", "sample", *FIGURES])
        for (corner, hs), samples in results.items():
            for sample in samples:
                writer.writerow([corner, hs, sample["sample"], int(sample["trim_code"]),
                                 f"{sample['cmrr_db']:.2f}", f"{sample['cmrr_untrimmed_db']:.2f}"])
    plot(results, ROOT / "doc" / "cmrr_histogram.png")
    for (corner, hs), samples in results.items():
        print(f"{corner} hs={hs}: {summary(samples)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
