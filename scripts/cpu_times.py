#!/usr/bin/env python3
"""Run time of each bench in a signoff build folder, summed over its runs, and the total of them all.

Each ngspice run has one thread, so its wall time from the command file to the
last line of its log stands for its CPU time. A deck bench leaves run.log, and
a command bench (the trim search) leaves command.log, whose ngspice runs follow
one another.
"""

import sys
from collections import defaultdict
from pathlib import Path


def bench_times(build):
    totals = defaultdict(float)
    counts = defaultdict(int)
    commands = [*Path(build).glob("*/spec/*/*/run.log.cmd"), *Path(build).glob("*/spec/*/*/command.log.cmd")]
    for command in commands:
        log = command.with_name(command.name.removesuffix(".cmd"))
        if not log.exists():
            raise FileNotFoundError(f"{log} is missing")
        run = command.parent
        key = (run.parent.parent.parent.name, run.parent.name)
        totals[key] += max(0.0, log.stat().st_mtime - command.stat().st_mtime)
        counts[key] += 1
    return totals, counts


def main(argv):
    build = argv[1] if len(argv) > 1 else "build/signoff"
    totals, counts = bench_times(build)
    if not totals:
        print(f"cpu_times: no ngspice runs under {build}", file=sys.stderr)
        return 1
    print("== ngspice time per bench (seconds, summed over runs)")
    for (config, bench), seconds in sorted(totals.items()):
        print(f"{config:12s} {bench:12s} {counts[(config, bench)]:5d} runs {seconds:9.1f} s")
    print(f"{'total':25s} {sum(counts.values()):5d} runs {sum(totals.values()):9.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
