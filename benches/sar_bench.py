#!/usr/bin/env python3
"""Trim search by rtl/trim_sar.sv around the real-number model, against codes worked out from the model's equations."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_sar.sv"
MODEL = ROOT / "model" / "loumir.sv"
TESTBENCH = ROOT / "benches" / "sar_tb.sv"

BIAS = 62.5e-6
STEP = 0.2 * BIAS
LSB = 1 / 256
LSB_RESPONSE = 0.4 * BIAS / 256
CODES = range(32)
BITS = 5
TRIALS = 5
PHASES = 4
# 64 clocks (1.28 us) hold every phase for over 400 time constants of the 60 MHz diode pole
SETTLE_CYCLES = 64
TIMEOUT_CYCLES = 2 * TRIALS * PHASES * SETTLE_CYCLES

DESIGN = {
    "bias_a": (62.5e-6, 250e-6),
    "bias_b": (62.5e-6, 250e-6),
    "gain_a": (1.0, 1.0),
    "gain_b": (1.0, 1.0),
    "input_pole": (400e6, 1.5e9),
    "diode_pole": (60e6, 200e6),
    "second_pole": (5e6, 20e6),
    "input_resistance": (10.0, 3.0),
    "input_inductance": (7.5e-6, 1.0e-6),
    "input_voltage": (0.8, 0.8),
    "alpha_a": (1.0, 1.0),
    "alpha_b": (1.0, 1.0),
    "alpha_5": (0.5, 0.5),
    "alpha_6": (0.5, 0.5),
    "beta_a": (240 / 256, 240 / 256),
    "beta_b": (1.0, 1.0),
    "weight_0": (1.0, 1.0),
    "weight_1": (2.0, 2.0),
    "weight_2": (4.0, 4.0),
    "weight_3": (8.0, 8.0),
    "weight_4": (16.0, 16.0),
    "segment_pole_0": (1e12, 1e12),
    "segment_pole_1": (1e12, 1e12),
    "segment_pole_2": (1e12, 1e12),
    "segment_pole_3": (1e12, 1e12),
    "segment_pole_4": (1e12, 1e12),
}


# expected codes

def card(**changes):
    """Low-power values of a card, the design values where no change is given."""
    values = {name: low for name, (low, _) in DESIGN.items()}
    for name, value in changes.items():
        if name not in values:
            raise KeyError(f"no card parameter {name}")
        values[name] = value
    return values


def response(values, code, sources=(1.0, 1.0)):
    """Differential output at the +20 % step minus the one at -20 %, currents into the pins, in A."""
    first, second = sources
    weights = sum(values[f"weight_{bit}"] for bit in range(BITS) if code >> bit & 1)
    beta = values["beta_a"] + LSB * weights
    change_a = -values["gain_a"] * first * 2 * STEP
    change_b = -values["gain_b"] * second * 2 * STEP
    summed = values["alpha_5"] * change_a + values["alpha_6"] * change_b
    output_a = beta * summed - values["alpha_a"] * change_a
    output_b = values["beta_b"] * summed - values["alpha_b"] * change_b
    return output_a - output_b


def summed_response(values, code, sources=(1.0, 1.0), swap=True):
    """The tester's sum over both source orders when the sources are swapped."""
    total = response(values, code, sources)
    if swap:
        total += response(values, code, sources[::-1])
    return total


def threshold(swap=True):
    """-1/2 LSB of the expected response for each pair of step phases."""
    return -0.5 * LSB_RESPONSE * (2 if swap else 1)


def expected_code(values, sources=(1.0, 1.0), swap=True):
    """The largest code whose summed response exceeds the threshold, or 0 when none does."""
    responses = [summed_response(values, code, sources, swap) for code in CODES]
    if any(later >= earlier for earlier, later in zip(responses, responses[1:])):
        raise ValueError("the response does not fall with every code, so a binary search has no single answer")
    passing = [code for code in CODES if responses[code] > threshold(swap)]
    return max(passing, default=0)


def margin_lsb(values, sources=(1.0, 1.0), swap=True):
    """Distance of the closest code's summed response from the threshold, in LSB of one pair of phases."""
    pairs = 2 if swap else 1
    return min(abs(summed_response(values, code, sources, swap) - threshold(swap)) / (pairs * LSB_RESPONSE)
               for code in CODES)


# planted cases

@dataclass
class Case:
    name: str
    changes: dict = field(default_factory=dict)
    sources: tuple = (1.0, 1.0)

    def values(self):
        return card(**self.changes)

    def expected(self):
        return expected_code(self.values(), self.sources)


def balanced_at(point, **changes):
    """Changes that put the balance point of binary weights at a code, through beta_b."""
    changes["beta_b"] = 1.0 + (point - 16) * LSB
    return changes


CASES = [
    Case("design"),
    Case("bottom_end", {"alpha_a": 1.0 - 16 * LSB}),
    Case("below_range", {"alpha_a": 1.0 - 19 * LSB}),
    Case("code_1", balanced_at(1)),
    Case("code_7", balanced_at(7)),
    Case("code_10", {"alpha_b": 1.0 + 6 * LSB}),
    Case("code_15", balanced_at(15)),
    Case("code_21", {"alpha_a": 1.0 + 5 * LSB}),
    Case("code_24", balanced_at(24)),
    Case("code_30", balanced_at(30)),
    Case("top_end", balanced_at(31)),
    Case("above_range", balanced_at(36)),
    Case("beta_20_plus_0p4", balanced_at(20.4)),
    Case("beta_20_minus_0p4", balanced_at(19.6)),
    Case("beta_20_plus_0p6", balanced_at(20.6)),
    Case("beta_20_minus_0p6", balanced_at(19.4)),
    Case("alpha_16_plus_0p4", {"alpha_a": 1.0 + 0.4 * LSB}),
    Case("alpha_16_minus_0p4", {"alpha_a": 1.0 - 0.4 * LSB}),
    Case("alpha_16_plus_0p6", {"alpha_a": 1.0 + 0.6 * LSB}),
    Case("alpha_16_minus_0p6", {"alpha_a": 1.0 - 0.6 * LSB}),
    Case("half_mirrors_unequal", {"alpha_5": 0.53, "alpha_6": 0.47, "gain_a": 1.02, "gain_b": 0.98}),
    Case("half_mirrors_high", {"alpha_5": 0.52, "alpha_6": 0.50, "alpha_a": 1.025}),
    Case("weight_3_4_high", balanced_at(24, weight_3=8.3, weight_4=16.4)),
    Case("weight_4_low", balanced_at(15.4, weight_4=15.7)),
    Case("sources_2pct", balanced_at(12), sources=(1.01, 0.99)),
    Case("sources_2pct_reversed", {"gain_a": 0.99, "gain_b": 1.01, "alpha_b": 1.0 + 3 * LSB},
         sources=(0.99, 1.01)),
]


def card_text(values):
    """Card lines with the case's values in both ranges, because the search reads only the low-power one."""
    return "".join(f"{name} {values[name]!r} {values[name]!r}\n" for name in DESIGN)


# log

TRIAL_LINE = re.compile(r"^trial (\d+) ([-+]?\d\.\d+e[-+]\d+) ([01])$")
FOUND_LINE = re.compile(r"^found (\d+) ([01])$")
TIMEOUT_LINE = re.compile(r"^timeout (\d+)$")


def parse_log(text):
    """The code that the logic held when done rose, and its trials; anything unexpected raises."""
    trials = []
    found = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        match = TRIAL_LINE.match(line)
        if match:
            if found is not None:
                raise ValueError(f"line {number}: a trial after the result")
            trials.append((int(match.group(1)), float(match.group(2)), int(match.group(3))))
            continue
        match = FOUND_LINE.match(line)
        if match:
            if found is not None:
                raise ValueError(f"line {number}: a second result")
            if match.group(2) != "1":
                raise ValueError(f"line {number}: done fell again before the result was read")
            found = int(match.group(1))
            if found not in CODES:
                raise ValueError(f"line {number}: code {found} is out of range")
            continue
        match = TIMEOUT_LINE.match(line)
        if match:
            raise ValueError(f"done never rose within {match.group(1)} clocks")
        raise ValueError(f"line {number} cannot be read: {line!r}")
    if found is None:
        raise ValueError("the run printed no code")
    if len(trials) != TRIALS:
        raise ValueError(f"{len(trials)} trials instead of {TRIALS}")
    return found, trials


def count_failures(results):
    return sum(1 for _, expected, found in results if found != expected)


# runs

def simulate(workdir, case):
    path = workdir / f"sar_{case.name}.card"
    path.write_text(card_text(case.values()))
    binary = workdir / f"sar_{case.name}.vvp"
    binary.unlink(missing_ok=True)
    first, second = case.sources
    command = ["iverilog", "-g2012", "-s", "sar_tb", "-o", str(binary),
               f"-Psar_tb.CARD=\"{path}\"",
               f"-Psar_tb.SETTLE_CYCLES={SETTLE_CYCLES}",
               f"-Psar_tb.TIMEOUT_CYCLES={TIMEOUT_CYCLES}",
               f"-Psar_tb.SOURCE_1={first!r}",
               f"-Psar_tb.SOURCE_2={second!r}",
               str(TESTBENCH), str(RTL), str(MODEL)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (workdir / f"sar_{case.name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not binary.exists():
        raise RuntimeError(f"iverilog failed on {case.name} with {compiled.returncode}: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=workdir, capture_output=True, text=True)
    log = workdir / f"sar_{case.name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise RuntimeError(f"vvp failed on {case.name} with {result.returncode}, see {log}")
    try:
        found, _ = parse_log(result.stdout)
    except ValueError as error:
        raise ValueError(f"{case.name}: {error}") from error
    return found


def main(argv=None):
    default_dir = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "sar")
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=default_dir)
    args = parser.parse_args(argv)
    workdir = Path(args.dir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    results = []
    try:
        for case in CASES:
            expected = case.expected()
            found = simulate(workdir, case)
            results.append((case.name, expected, found))
            verdict = "pass" if found == expected else "FAIL"
            print(f"case {case.name}: expected {expected}, found {found}, {verdict}")
    except (RuntimeError, ValueError, OSError) as error:
        print(f"sar_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {count_failures(results)}")
    print(f"cases = {len(results)}")
    print(f"settle_cycles = {SETTLE_CYCLES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
