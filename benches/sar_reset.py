#!/usr/bin/env python3
"""Unknown outputs of rtl/trim_sar.sv in Icarus during and after a reset with unknown inputs."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_sar.sv"
TESTBENCH = ROOT / "benches" / "sar_reset_tb.sv"
OUTPUT_BITS = 8

SAMPLE_LINE = re.compile(r"^sample (\d+) ([01xz]) ([01xz]{2}) ([01xz]{5}) ([01xz]) (\d+)$", re.IGNORECASE)
TOTAL_LINE = re.compile(r"^unknown (\d+) (\d+)$")


def parse_log(text):
    """Unknown output bits and samples, recounted from the printed bits; anything unexpected raises."""
    samples = []
    total = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        match = SAMPLE_LINE.match(line)
        if match:
            if total is not None:
                raise ValueError(f"line {number}: a sample after the count")
            bits = "".join(match.group(3, 4, 5)).lower()
            recounted = bits.count("x") + bits.count("z")
            if recounted != int(match.group(6)):
                raise ValueError(f"line {number}: {bits} holds {recounted} unknown bits, "
                                 f"the testbench counted {match.group(6)}")
            samples.append(recounted)
            continue
        match = TOTAL_LINE.match(line)
        if match:
            if total is not None:
                raise ValueError(f"line {number}: a second count")
            total = (int(match.group(1)), int(match.group(2)))
            continue
        raise ValueError(f"line {number} cannot be read: {line!r}")
    if total is None:
        raise ValueError("the run printed no count")
    if not samples:
        raise ValueError("the run printed no sample")
    if total != (sum(samples), len(samples)):
        raise ValueError(f"the testbench counted {total[0]} unknown bits in {total[1]} samples, "
                         f"the lines hold {sum(samples)} in {len(samples)}")
    return sum(samples), len(samples)


def simulate(workdir, rtl):
    binary = workdir / "sar_reset.vvp"
    binary.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", "sar_reset_tb", "-o", str(binary), str(TESTBENCH), str(rtl)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (workdir / "sar_reset_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not binary.exists():
        raise RuntimeError(f"iverilog failed with {compiled.returncode}: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=workdir, capture_output=True, text=True)
    log = workdir / "sar_reset.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise RuntimeError(f"vvp failed with {result.returncode}, see {log}")
    return parse_log(result.stdout)


def main(argv=None):
    default_dir = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "sar")
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=default_dir)
    parser.add_argument("--rtl", default=str(RTL))
    args = parser.parse_args(argv)
    workdir = Path(args.dir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        unknown, samples = simulate(workdir, Path(args.rtl).resolve())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"sar_reset: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {unknown}")
    print(f"samples = {samples}")
    print(f"bit_samples = {samples * OUTPUT_BITS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
