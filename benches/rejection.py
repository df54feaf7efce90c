#!/usr/bin/env python3
"""Held-code CMRR and common-mode current at one output against frequency.

The trim search of the trim bench finds the code, and the held code and
midscale are then swept from 10 kHz to 100 MHz, first with a differential
drive and then with a common-mode drive of one unit into each input. The
common-mode current at OUTA is read under the common-mode drive, as a
fraction of the current into one input, so it reaches 1 where the second
group no longer subtracts. The second group's pole is where that fraction
crosses 1/sqrt(2).
"""

import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

POINTS_PER_DECADE = 10
START = 10e3
STOP = 100e6
REPORTED = {"100k": 100e3, "1meg": 1e6, "10meg": 10e6}
CURVES = "rejection.csv"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SWEEP_LINE = re.compile(rf"^(differential|common) (\d+) ({NUMBER})" + rf" ({NUMBER})" * 4 + "$")


def sweep(kind, held):
    """AC from START to STOP, printed as kind, code, frequency, gain and the current into OUTA."""
    return f"""ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}
let gain = i(vsensea) - i(vsenseb)
let outa = i(vsensea)
let point = 0
while point lt length(frequency)
let f_now = real(frequency[point])
let gain_re = real(gain[point])
let gain_im = imag(gain[point])
let outa_re = real(outa[point])
let outa_im = imag(outa[point])
echo "{kind} {held} $&f_now $&gain_re $&gain_im $&outa_re $&outa_im"
let point = point + 1
end
"""


def parse(log):
    """The searched code and, for each held code, the sweep of both drives by frequency."""
    code = None
    readings = {}
    for line in log.splitlines():
        line = line.strip()
        match = trim.CODE_LINE.match(line)
        if match:
            code = int(match.group(1))
            continue
        match = SWEEP_LINE.match(line)
        if match:
            kind, held = match.group(1), int(match.group(2))
            f, gain_re, gain_im, outa_re, outa_im = (float(value) for value in match.groups()[2:])
            readings.setdefault((kind, held), {}).setdefault(f, []).append(
                (complex(gain_re, gain_im), complex(outa_re, outa_im)))
    if code is None:
        raise ValueError("no trim code in the ngspice output")
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} out of range")
    sweeps = {}
    for held in (code, trim.MIDSCALE):
        frequencies = None
        for kind in ("differential", "common"):
            if (kind, held) not in readings:
                raise ValueError(f"no {kind} sweep at code {held} in the ngspice output")
            points = {}
            for f, values in readings[(kind, held)].items():
                if len(values) != 1:
                    raise ValueError(f"{kind} sweep at code {held} read {len(values)} times at {f:g} Hz")
                points[f] = values[0]
            if frequencies is not None and sorted(points) != frequencies:
                raise ValueError(f"the sweeps at code {held} differ in frequency")
            frequencies = sorted(points)
            sweeps[(kind, held)] = points
        if len(frequencies) < 2 or frequencies[0] > START * 1.001 or frequencies[-1] < STOP * 0.999:
            raise ValueError(f"the sweep at code {held} does not span {START:g} to {STOP:g} Hz")
    return code, sweeps


def cmrr_db(differential, common):
    if common == 0:
        raise ValueError("common-mode-to-differential gain is exactly zero")
    return 20 * math.log10(abs(differential) / abs(common))


def curve(sweeps, held):
    """Rows of frequency, CMRR in dB and the common-mode fraction at OUTA.

    The differential gain turns past 90 degrees within the sweep, so only its
    first point is held to a positive real part, which a reversed path fails.
    """
    frequencies = sorted(sweeps[("differential", held)])
    first = sweeps[("differential", held)][frequencies[0]][0]
    if first.real <= 0:
        raise ValueError(f"differential gain {first} at {frequencies[0]:g} Hz is not positive")
    rows = []
    for f in frequencies:
        differential, _ = sweeps[("differential", held)][f]
        common, outa = sweeps[("common", held)][f]
        rows.append((f, cmrr_db(differential, common), abs(outa)))
    return rows


def at(rows, frequency, column):
    """Linear interpolation in log frequency; a frequency off the sweep fails."""
    for (f1, *low), (f2, *high) in zip(rows, rows[1:]):
        if f1 <= frequency <= f2:
            share = math.log(frequency / f1) / math.log(f2 / f1)
            return low[column] + share * (high[column] - low[column])
    raise ValueError(f"{frequency:g} Hz is outside the sweep")


def crossing(rows, level):
    """First frequency at which the common-mode fraction at OUTA rises through level."""
    for (f1, _, low), (f2, _, high) in zip(rows, rows[1:]):
        if low < level <= high:
            share = (level - low) / (high - low)
            return f1 * (f2 / f1) ** share
    raise ValueError(f"the common-mode current at OUTA never rises through {level:g} of the input")


def figures(log):
    code, sweeps = parse(log)
    result = {"trim_code": code}
    for name, held in (("", code), ("midscale_", trim.MIDSCALE)):
        rows = curve(sweeps, held)
        for label, frequency in REPORTED.items():
            result[f"{name}cmrr_{label}_db"] = at(rows, frequency, 0)
        result[f"{name}cm_outa_10meg"] = at(rows, REPORTED["10meg"], 1)
        result[f"{name}second_pole_mhz"] = crossing(rows, 1 / math.sqrt(2)) / 1e6
    return result, code, sweeps


def write_curves(path, code, sweeps):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "held", "frequency_hz", "cmrr_db", "cm_outa"])
        for label, held in (("searched", code), ("midscale", trim.MIDSCALE)):
            for f, cmrr, outa in curve(sweeps, held):
                writer.writerow([label, held, f"{f:.6g}", f"{cmrr:.4f}", f"{outa:.6g}"])


def run(args):
    workdir, header, netlist, top = trim.bench_files(args)
    log = trim.search_and_hold(workdir, header, netlist, top, (args.vdd, args.temp, args.hs), sweep)
    result, code, sweeps = figures(log)
    write_curves(workdir / CURVES, code, sweeps)
    return result


def main(argv=None):
    return trim.bench_main("rejection", __doc__.splitlines()[0], run, argv)


if __name__ == "__main__":
    sys.exit(main())
